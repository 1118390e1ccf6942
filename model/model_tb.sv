`timescale 1ps / 1fs

module model_tb;

  logic en;
  logic ref_enable = 1;
  real ref_delay = 0.0;
  logic ref_clk, d2, fb, up, dn, pre, rst_b, rst_div_b, bias_ok;
  real vctrl, vc1;

  pll_model loop (.*);

  initial begin
    real enable_at, stop, start;

    // times are the model's own, which begins at +start
    if (!$value$plusargs("start=%f", start)) start = 0.0;
    if (!$value$plusargs("enable=%f", enable_at)) enable_at = start;
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "+stop=SECONDS is needed");
    if (enable_at > start) begin
      en = 0;
      #((enable_at - start) * 1e12) en = 1;
      #((stop - enable_at) * 1e12);
    end else begin
      en = 1;
      #((stop - start) * 1e12);
    end
    $display("stop %.9e vctrl %.6f vc1 %.6f", start + $realtime * 1e-12, vctrl, vc1);
    $finish;
  end

endmodule
