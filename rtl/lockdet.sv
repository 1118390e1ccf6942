`timescale 1ps / 1ps

module lockdet (
    input  logic d2,
    input  logic ref_in,
    input  logic fb,
    input  logic rst_b,
    output logic lock
);

  localparam int LOCK_COUNT = 16;
  localparam int LOWER = LOCK_COUNT / 2;
  localparam int UPPER = LOCK_COUNT - LOWER;

  logic [LOCK_COUNT-2:0] good_run;

  // reset release
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge d2 or negedge rst_b)
    if (!rst_b) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Each input is also taken by a latch that closes on the falling edge of d2, and a rising-edge
  // register picks the latch up half a cycle later. A falling-edge register would leave that half
  // cycle as the whole budget of a register-to-register path, which the slow corner cannot meet.
  logic ref_fall_latch;
  logic fb_fall_latch;

  // A latch in Verilator runs as combinational logic ahead of the registers that read it, and the
  // rising-edge register would take the open latch. That simulator takes the falling-edge sample in a
  // register, which holds the same value when the rising-edge register reads it.
`ifdef VERILATOR
  always_ff @(negedge d2) begin
    ref_fall_latch <= ref_in;
    fb_fall_latch  <= fb;
  end
`else
  always_latch
    if (d2) begin
      ref_fall_latch <= ref_in;
      fb_fall_latch  <= fb;
    end
`endif

  // Two stages for each of the four samples. They reset high, so that an input that is already
  // high at release is not taken for a rising edge.
  logic [1:0] ref_rise_sync;
  logic [1:0] fb_rise_sync;
  logic [1:0] ref_fall_sync;
  logic [1:0] fb_fall_sync;

  always_ff @(posedge d2 or negedge reset_n)
    if (!reset_n) begin
      ref_rise_sync <= '1;
      fb_rise_sync  <= '1;
      ref_fall_sync <= '1;
      fb_fall_sync  <= '1;
    end else begin
      ref_rise_sync <= {ref_rise_sync[0], ref_in};
      fb_rise_sync  <= {fb_rise_sync[0], fb};
      ref_fall_sync <= {ref_fall_sync[0], ref_fall_latch};
      fb_fall_sync  <= {fb_fall_sync[0], fb_fall_latch};
    end

  // Half-cycle sample windows, newest in bit 0, so bit 1 is the falling-edge sample half a cycle
  // before bit 0. The reference needs slots 0 to 4, the divider output slots 0 to 5.
  logic [2:0] ref_history;
  logic [3:0] fb_history;
  logic [4:0] ref_window;
  logic [5:0] fb_window;

  assign ref_window = {ref_history, ref_fall_sync[1], ref_rise_sync[1]};
  assign fb_window  = {fb_history, fb_fall_sync[1], fb_rise_sync[1]};

  always_ff @(posedge d2 or negedge reset_n)
    if (!reset_n) begin
      ref_history <= '1;
      fb_history  <= '1;
    end else begin
      ref_history <= ref_window[2:0];
      fb_history  <= fb_window[3:0];
    end

  // A reference edge is judged once, when its first high sample is in slot 2 or 3, against a
  // divider edge whose first high sample is at most one slot away. Samples two slots apart are one
  // d2 cycle apart, so no edge two VCO periods or more away can pass, whatever the divider delay or
  // the duty cycle of d2. Both inputs hold each level far longer than the window, so a rise across
  // slots 2 to 4 shows as slot 2 high and slot 5 low.
  //
  // From here on only lock has an asynchronous reset, so that the other registers map to plain flops,
  // whose shorter clock to output the slow corner needs. While reset_n is low the windows read all
  // high, the controls clear and ref_seen holds the watchdog clear. reset_n stays low for two cycles
  // after rst_b rises, so the pipeline is clear before lock leaves reset even if d2 stopped meanwhile.
  logic ref_edge_late;
  logic ref_edge_early;
  logic fb_near_late;
  logic fb_near_early;

  always_ff @(posedge d2) begin
    ref_edge_late  <= ref_window[3] & ~ref_window[4];
    ref_edge_early <= ref_window[2] & ~ref_window[3];
    fb_near_late   <= fb_window[2] & ~fb_window[5];
    fb_near_early  <= fb_window[1] & ~fb_window[4];
  end

  // verdict on the reference edge
  logic ref_seen;
  logic edge_good;
  logic edge_bad;

  always_ff @(posedge d2) begin
    ref_seen  <= ref_edge_late | ref_edge_early | ~reset_n;
    edge_good <= ref_edge_late & fb_near_late | ref_edge_early & fb_near_early;
    edge_bad  <= ref_edge_late & ~fb_near_late | ref_edge_early & ~fb_near_early;
  end

  // The run keeps its count unless this period is bad or the watchdog has fired. A starved watchdog
  // clears the run one cycle after it fires, which is harmless for a sticky flag. Each half of the
  // run has its own pair of controls, to halve their load. The upper pair is also gated by the top
  // of the lower half, which leaves it logically free while the upper half is empty and keeps
  // synthesis from merging the pairs.
  logic [1:0] period_good;
  logic [1:0] run_keep;
  logic starved;
  logic keep_next;

  assign keep_next = ~(edge_bad | starved);

  always_ff @(posedge d2)
    if (!reset_n) begin
      period_good <= '0;
      run_keep    <= '0;
    end else begin
      period_good <= {edge_good & good_run[LOWER-1], edge_good};
      run_keep    <= {keep_next | ~good_run[LOWER-1], keep_next};
    end

  // Watchdog of two Johnson counters of eight states each. They restart at every reference edge,
  // and starved is set 64 cycles after the last one.
  logic [3:0] idle_low;
  logic [3:0] idle_high;
  logic idle_low_last;

  always_ff @(posedge d2)
    if (ref_seen) begin
      idle_low      <= '0;
      idle_high     <= '0;
      idle_low_last <= 1'b0;
      starved       <= 1'b0;
    end else begin
      idle_low      <= {idle_low[2:0], ~idle_low[3]};
      idle_low_last <= idle_low[2] & ~idle_low[1];
      if (idle_low_last) idle_high <= {idle_high[2:0], ~idle_high[3]};
      if (idle_low_last && idle_high[3] && !idle_high[2]) starved <= 1'b1;
    end

  // Lock run as a thermometer with lock on top, so that each bit is one gate deep. A good period
  // never comes with a bad one, and the run is already clear when the first good period after a
  // starved spell arrives. Reference edges are at least five cycles apart, so the upper controls,
  // set from the lower half a cycle early, still see it as it is.
  logic [LOCK_COUNT-1:0] run;
  logic [LOCK_COUNT-1:0] run_next;

  assign run = {lock, good_run};
  assign run_next[LOWER-1:0] = {LOWER{run_keep[0]}} & run[LOWER-1:0]
                             | {LOWER{period_good[0]}} & {run[LOWER-2:0], 1'b1};
  assign run_next[LOCK_COUNT-1:LOWER] = {UPPER{run_keep[1]}} & run[LOCK_COUNT-1:LOWER]
                                      | {UPPER{period_good[1]}} & run[LOCK_COUNT-2:LOWER-1];

  always_ff @(posedge d2) good_run <= run_next[LOCK_COUNT-2:0];

  always_ff @(posedge d2 or negedge reset_n)
    if (!reset_n) lock <= 1'b0;
    else lock <= run_next[LOCK_COUNT-1];

endmodule
