`timescale 1ps / 1ps

module lockdet (
    input  logic d2,
    input  logic ref_in,
    input  logic fb,
    input  logic rst_b,
    output logic lock
);

  // reset release
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge d2 or negedge rst_b)
    if (!rst_b) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Skew pulse, high from the first rising edge of ref_in and fb to the second, as in a phase
  // detector. Only these two registers see the reference and divider edges, so the d2 domain does not
  // have to watch both inputs at all times. They are held clear until the detector is armed, so the
  // first pulse that it takes is a whole one.
  logic ref_hit;
  logic fb_hit;
  logic armed;
  logic resync;
  logic pair_clear_n;
  logic skew;

  assign pair_clear_n = ~(ref_hit & fb_hit) & armed & ~resync;
  assign skew = ref_hit | fb_hit;

  always_ff @(posedge ref_in or negedge pair_clear_n)
    if (!pair_clear_n) ref_hit <= 1'b0;
    else ref_hit <= 1'b1;

  always_ff @(posedge fb or negedge pair_clear_n)
    if (!pair_clear_n) fb_hit <= 1'b0;
    else fb_hit <= 1'b1;

  // The pulse is also taken by a latch that closes on the falling edge of d2, and a rising-edge
  // register picks the latch up half a cycle later. A falling-edge register would leave that half
  // cycle as the whole budget of a register-to-register path, which the slow corner cannot meet.
  logic skew_fall_latch;

  // A latch in Verilator runs as combinational logic ahead of the registers that read it, and the
  // rising-edge register would take the open latch. That simulator takes the falling-edge sample in a
  // register, which holds the same value when the rising-edge register reads it.
`ifdef VERILATOR
  always_ff @(negedge d2) skew_fall_latch <= skew;
`else
  always_latch
    if (d2) skew_fall_latch <= skew;
`endif

  // Two stages for each sample. Every pair of consecutive samples holds one falling-edge sample,
  // which is paired with the rising-edge samples before and after it, and skew_long registers the
  // pair. resync clears the samples with the pulse registers, so that none of them carries a cleared
  // pulse into the next period.
  logic [1:0] skew_rise;
  logic [1:0] skew_fall;
  logic skew_rise_last;
  logic skew_long;

  always_ff @(posedge d2)
    if (resync) begin
      skew_rise      <= '0;
      skew_fall      <= '0;
      skew_rise_last <= 1'b0;
      skew_long      <= 1'b0;
    end else begin
      skew_rise      <= {skew_rise[0], skew};
      skew_fall      <= {skew_fall[0], skew_fall_latch};
      skew_rise_last <= skew_rise[1];
      skew_long      <= skew_fall[1] & (skew_rise[1] | skew_rise_last);
    end

  // A period is judged at the falling edge of fb, half a reference period from the skew pulses, so
  // each judgement holds exactly one pulse. fb's synchroniser reads high in reset, so the detector
  // arms only on fb seen low after reset, and its first judgement covers a whole period.
  logic [2:0] fb_sync;
  logic period_end;
  logic bad;
  logic judged;
  logic run_enable;
  logic period_good;

  // The last stage holds low until armed, so that the end of a period is one gate from registers.
  always_ff @(posedge d2)
    if (!reset_n) fb_sync <= '1;
    else fb_sync <= {fb_sync[1] & armed, fb_sync[0], fb};

  assign period_end = fb_sync[2] & ~fb_sync[1];

  // A bad period also clears the pulse registers, so that a reference edge missed in reset or a
  // stopped reference cannot leave them paired with the wrong edges. bad restarts at the edge where
  // period_good takes it, and drops the pair registered just before, which may still hold the pulse
  // that resync clears.
  always_ff @(posedge d2) begin
    armed      <= reset_n & (armed | ~fb_sync[1]);
    bad        <= armed & ~judged & (bad | skew_long);
    judged     <= period_end;
    run_enable <= judged;
    resync     <= period_end & bad;
    if (judged) period_good <= ~bad;
  end

  // The run is clocked once after each judgement, so it costs no clock power in between. It takes
  // period_good, which holds for a whole reference period, and it is reset asynchronously, so no
  // input of the gated registers changes near their clock edge. Each step from the end of a period
  // to the run is one gate deep.
  logic run_clock;

  clock_gate run_gate (.clock(d2), .enable(run_enable), .gated(run_clock));

  // Lock run as an eight-stage Johnson counter of sixteen states, so that each bit is one gate deep.
  // State 15 is the only one with the top bit set and the one below clear.
  logic [7:0] run;

  always_ff @(posedge run_clock or negedge reset_n)
    if (!reset_n) run <= '0;
    else if (!period_good) run <= '0;
    else run <= {run[6:0], ~run[7]};

  always_ff @(posedge run_clock or negedge reset_n)
    if (!reset_n) lock <= 1'b0;
    else lock <= period_good & (lock | run[7] & ~run[6]);

endmodule

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic enable_held;

  // the same falling-edge register in place of the latch under Verilator as above
`ifdef VERILATOR
  always_ff @(negedge clock) enable_held <= enable;
`else
  always_latch
    if (!clock) enable_held <= enable;
`endif

  assign gated = clock & enable_held;
`endif

endmodule
