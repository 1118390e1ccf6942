`timescale 1ps / 1fs

// Runs the detector's gates on the edges of a transistor run: each line of the event file gives a
// time in ps, an input (0 d2, 1 ref, 2 fb, 3 rst_b) and the level it takes there.
module lockdet_replay_tb;

  logic d2 = 1'b0;
  logic ref_in = 1'b0;
  logic fb = 1'b0;
  logic rst_b = 1'b0;
  wire lock;

  lockdet dut (.d2, .ref_in, .fb, .rst_b, .lock);

  always @(lock) $display("lock %b at %.3f ps", lock, $realtime);

  initial begin
    string path;
    int file, count, input_index, value, events;
    real at;
    if (!$value$plusargs("events=%s", path)) $fatal(1, "+events=FILE is needed");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no event file %s", path);
    events = 0;
    forever begin
      count = $fscanf(file, "%f %d %d\n", at, input_index, value);
      if (count != 3) break;
      if (at < $realtime) $fatal(1, "event at %.3f ps is before %.3f ps", at, $realtime);
      #(at - $realtime);
      case (input_index)
        0: d2 = value[0];
        1: ref_in = value[0];
        2: fb = value[0];
        3: rst_b = value[0];
        default: $fatal(1, "unknown input %0d", input_index);
      endcase
      events++;
    end
    if (!$feof(file)) $fatal(1, "unreadable event after %0d events", events);
    #1000;
    $display("events %0d end %.3f ps", events, $realtime);
    $finish;
  end

endmodule
