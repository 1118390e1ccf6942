`timescale 1ps / 1ps

module lockdet_reset_tb;

  localparam int HALF_PS = 1562;
  localparam int REF_CYCLES = 32;
  localparam int PERIODS = 24;

  logic d2 = 1'b0;
  logic ref_in = 1'bx;
  logic fb = 1'bx;
  logic rst_b = 1'bx;
  logic lock;
  logic running = 1'b0;
  int samples = 0;
  int unknowns = 0;
  int rises = 0;

  lockdet dut (.d2, .ref_in, .fb, .rst_b, .lock);

  always #HALF_PS d2 = ~d2;

  // divider and reference edges a few hundred picoseconds apart
  always begin
    wait (running);
    repeat (REF_CYCLES / 2) @(posedge d2);
    fb <= #900 1'b1;
    ref_in <= #1200 1'b1;
    repeat (REF_CYCLES / 2) @(posedge d2);
    fb <= #900 1'b0;
    ref_in <= #1200 1'b0;
  end

  // every edge of d2 from the first reset on
  always @(d2) begin
    samples++;
    if ($isunknown(lock)) unknowns++;
  end

  always @(posedge lock) rises++;

  task automatic hold_reset(input logic level, input int cycles);
    running = 1'b0;
    rst_b = 1'b0;
    ref_in = level;
    fb = level;
    repeat (cycles) @(posedge d2);
  endtask

  task automatic release_reset(input int offset_ps, input int periods);
    ref_in = 1'b0;
    fb = 1'b0;
    running = 1'b1;
    #(offset_ps) rst_b = 1'b1;
    repeat (periods * REF_CYCLES) @(posedge d2);
  endtask

  initial begin
    #100;
    hold_reset(1'bx, 20);
    release_reset(700, PERIODS);
    hold_reset(1'bz, 10);
    release_reset(1562, PERIODS);
    hold_reset(1'b1, 10);
    release_reset(2900, 4);

    // both inputs stop for the last periods, as with the dividers held in reset
    ref_in = 1'b0;
    running = 1'b0;
    repeat (3 * REF_CYCLES) @(posedge d2);
    $display("lockdet_reset: %0d samples, %0d unknown, %0d rises of lock", samples, unknowns, rises);
    $finish;
  end

endmodule
