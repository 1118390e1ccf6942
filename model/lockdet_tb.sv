`timescale 1ps / 1fs

// Self-checking testbench of the lock detector around the loop model. Each reference edge is paired
// with the nearest divider edge and judged by its error in VCO periods against the detector's window
// from window_low to window_high: good when inside it by more than guard, bad when outside it by
// more than guard, and left to the detector in between, where its sampling aperture decides.

module lockdet_tb;

  localparam real VCO_PERIOD = 1.0 / 640e6;
  localparam real REF_PERIOD = 100e-9;
  localparam int LOCK_COUNT = 16;
  localparam int HISTORY = 64;
  localparam real UNDER = 1.9;
  localparam real PAST = 0.2;

  typedef enum int { GOOD, UNSURE, BAD } judgement;

  logic en;
  logic ref_enable = 1;
  real ref_delay = 0.0;
  logic ref_clk, d2, fb, up, dn, pre, rst_b, rst_div_b, bias_ok;
  real vctrl, vc1;
  logic lock;

  pll_model loop (.*);
  lockdet detector (.d2(d2), .ref_in(ref_clk), .fb(fb), .rst_b(rst_div_b), .lock(lock));

  real window_low, window_high, guard;
  int failures = 0;
  int judged = 0;
  judgement history[HISTORY];
  real last_fb = -1.0, pending_ref = -1.0, last_ref = -1.0, released_at = -1.0;
  string scenario;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("failure at %.3f us: %s", now_s() * 1e6, what);
  endtask

  task automatic judge(input real error);
    real size;
    judgement verdict;
    size = error / VCO_PERIOD;
    if (size > window_low + guard && size < window_high - guard) verdict = GOOD;
    else if (size < window_low - guard || size > window_high + guard) verdict = BAD;
    else verdict = UNSURE;
    for (int i = HISTORY - 1; i > 0; i--) history[i] = history[i - 1];
    history[0] = verdict;
    judged++;
    $display("edge %.4f us error %.3f vco periods %s", now_s() * 1e6, error / VCO_PERIOD, verdict.name());
  endtask

  // pair each reference edge with the divider edge nearest to it
  always @(posedge fb) begin
    last_fb = now_s();
    if (pending_ref >= 0.0 && last_fb - pending_ref < REF_PERIOD / 2) judge(pending_ref - last_fb);
    pending_ref = -1.0;
  end

  always @(posedge ref_clk) begin
    check_lock();
    last_ref = now_s();
    if (last_fb >= 0.0 && last_ref - last_fb < REF_PERIOD / 2 && rst_div_b) judge(last_ref - last_fb);
    else pending_ref = last_ref;
  end

  always @(posedge rst_div_b) begin
    released_at = now_s();
    judged = 0;
  end

  always @(lock) $display("lock %0d at %.4f us", lock, now_s() * 1e6);

  // at each reference edge the detector has had a period to act on the edges before it
  task automatic check_lock();
    int clean;
    bit bad_seen;
    if (!rst_div_b) begin
      if (lock) fail("lock high in reset");
      return;
    end
    bad_seen = 0;
    for (int i = 0; i < LOCK_COUNT && i < judged; i++) if (history[i] == BAD) bad_seen = 1;
    if (lock && bad_seen) fail("lock high with a bad edge among the last 16");
    if (lock && judged < LOCK_COUNT) fail("lock high before 16 edges since release");
    clean = 0;
    while (clean < judged && clean < HISTORY && history[clean] == GOOD) clean++;
    if (!lock && clean > LOCK_COUNT) fail("lock low after 17 good edges");
  endtask

  // the reference stops: lock must fall within the watchdog's 64 d2 cycles, and the ring slows
  // towards its floor meanwhile, so the bound is taken at 100 MHz
  task automatic stop_reference(input real length);
    real stopped;
    ref_enable = 0;
    stopped = now_s();
    #(2e-6 * 1e12);
    if (lock) fail("lock still high 2 us after the reference stopped");
    #((length - 2e-6) * 1e12);
    ref_enable = 1;
    judged = 0;
    pending_ref = -1.0;
    last_fb = -1.0;
  endtask

  task automatic expect_lock(input string what);
    if (!lock) fail({"no lock ", what});
  endtask

  // a phase step under the window holds lock, and so does the step back
  task automatic step_under(input real size, input string which);
    ref_delay = size * VCO_PERIOD;
    #(3e-6 * 1e12);
    if (!lock) fail({"lock lost after a ", which, " step under the window"});
    ref_delay = 0.0;
    #(3e-6 * 1e12);
    if (!lock) fail({"lock lost after the step back from a ", which, " step under the window"});
  endtask

  // a phase step over the window drops lock, which returns once the loop has pulled the phase in
  task automatic step_over(input real size, input string which);
    ref_delay += size * VCO_PERIOD;
    #(200e-9 * 1e12);
    if (lock) fail({"lock kept after a ", which, " step over the window"});
    #(4e-6 * 1e12);
    expect_lock({"4 us after a ", which, " step over the window"});
  endtask

  initial begin
    if (!$value$plusargs("window_low=%f", window_low) || !$value$plusargs("window_high=%f", window_high) ||
        !$value$plusargs("guard=%f", guard))
      $fatal(1, "+window_low, +window_high and +guard are needed");
    if (!(window_low < -UNDER && window_high > UNDER && guard > 0.0 && guard < PAST))
      $fatal(1, "window %.3f to %.3f with guard %.3f does not suit the phase steps", window_low, window_high, guard);
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "+scenario=NAME is needed");
    en = 0;
    #(50e-9 * 1e12) en = 1;

    case (scenario)
      "acquire": begin
        #(5.85e-6 * 1e12);
        expect_lock("4 us and 16 reference periods after enable");
      end

      "enable_toggle": begin
        #(1.45e-6 * 1e12) en = 0;
        #(100e-9 * 1e12) en = 1;
        #(5.85e-6 * 1e12);
        expect_lock("after en was low for one reference period");
      end

      "events": begin
        #(7e-6 * 1e12);
        expect_lock("before the phase steps");

        // steps of the reference phase under the window
        step_under(UNDER, "positive");
        step_under(-UNDER, "negative");

        // steps over it, the second from where the first left the phase, then back to zero, which
        // is less than one VCO period
        step_over(window_high + PAST, "positive");
        step_over(window_low - PAST, "negative");
        ref_delay = 0.0;
        #(3e-6 * 1e12);
        if (!lock) fail("lock lost after the phase returned to zero");

        // one bad edge
        ref_delay = (window_high + PAST) * VCO_PERIOD;
        #(REF_PERIOD * 1e12);
        ref_delay = 0.0;
        #(200e-9 * 1e12);
        if (lock) fail("lock kept after a bad edge");
        #(4e-6 * 1e12);
        expect_lock("4 us after a bad edge");

        // reference stops for 3 us and returns
        stop_reference(3e-6);
        #(6e-6 * 1e12);
        expect_lock("6 us after the reference returned");
      end

      default: $fatal(1, "unknown scenario %s", scenario);
    endcase

    $display("failures %0d", failures);
    $finish;
  end

endmodule
