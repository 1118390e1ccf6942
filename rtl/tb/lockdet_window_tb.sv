`timescale 1ps / 1ps

// One reference edge every 64 d2 cycles, each at a larger error from its divider edge. The divider
// edge follows a rising edge of d2 by +delay VCO periods, and d2 is high for +high of them.
module lockdet_window_tb;

  localparam real PERIOD = 1600.0;
  localparam int EDGES = 300;
  localparam real FIRST = -3.0 + 0.001;
  localparam real STEP = 0.02;

  real high, delay;
  logic d2 = 0, ref_in = 0, fb = 0, rst_b = 0;
  logic lock;
  int good = 0, bad = 0;

  lockdet dut (.*);

  // the run takes its verdict at the edge that its clock gate lets through
  always @(posedge d2)
    if (dut.run_enable) begin
      if (dut.period_good) good++;
      else bad++;
    end

  function automatic real error_of(int index);
    return FIRST + STEP * index;
  endfunction

  function automatic real divider_edge(int index);
    return (100.0 + 64.0 * index) * 2 * PERIOD + delay * PERIOD;
  endfunction

  initial begin
    if (!$value$plusargs("high=%f", high) || !$value$plusargs("delay=%f", delay))
      $fatal(1, "+high and +delay are needed");
    fork
      forever begin
        #(high * PERIOD) d2 = 0;
        #((2.0 - high) * PERIOD) d2 = 1;
      end
    join_none

    fork
      #(40 * PERIOD) rst_b = 1;

      for (int i = 0; i < EDGES; i++) begin
        #(divider_edge(i) - $realtime) fb = 1;
        #(20 * PERIOD) fb = 0;
      end

      for (int i = 0; i < EDGES; i++) begin
        #(divider_edge(i) + error_of(i) * PERIOD - $realtime) ref_in = 1;
        #(20 * PERIOD) ref_in = 0;
        #(30 * PERIOD);
        $display("edge %.3f good %0d bad %0d", error_of(i), good, bad);
        good = 0;
        bad = 0;
      end
    join
    $finish;
  end

endmodule
