`timescale 1ps / 1fs

// Each reference edge is paired with the nearest divider edge and judged by the size of its error in
// VCO periods of 640 MHz: good up to good_limit, bad beyond bad_limit, and left to the detector in
// between.

module lockdet_tb;

  localparam real VCO_PERIOD = 1.0 / 640e6;
  localparam real REF_PERIOD = 100e-9;
  localparam int LOCK_COUNT = 16;
  localparam int HISTORY = 64;
  localparam real MARGIN = 0.1;

  // The detector takes its first pair of edges once it arms, four to five d2 cycles after its reset
  // rises (at most 15.6 ns at 640 MHz), so an edge in that time after the release is not counted.
  localparam real RELEASE_SETTLE = 16e-9;

  typedef enum int { GOOD, UNSURE, BAD } judgement;

  logic en;
  logic ref_enable = 1;
  real ref_delay = 0.0;
  logic ref_clk, d2, fb, up, dn, pre, rst_b, rst_div_b, bias_ok;
  real vctrl, vc1;
  logic lock;

  pll_model loop (.*);
  // The testbench can hold the detector alone in reset while the loop stays locked, so that every
  // edge after its release is good and the count is seen exactly.
  logic detector_hold = 0;
  logic detector_rst_b;
  assign detector_rst_b = rst_div_b & ~detector_hold;

  lockdet detector (.d2(d2), .ref_in(ref_clk), .fb(fb), .rst_b(detector_rst_b), .lock(lock));

  real good_limit, bad_limit;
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
    if (size >= -good_limit && size <= good_limit) verdict = GOOD;
    else if (size < -bad_limit || size > bad_limit) verdict = BAD;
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

  // The reference edge that releases the dividers finds the detector in reset and is never judged,
  // so it is not paired either.
  always @(posedge ref_clk) begin
    check_lock();
    last_ref = now_s();
    pending_ref = -1.0;
    if (detector_rst_b && released_at >= 0.0 && last_ref - released_at >= RELEASE_SETTLE) begin
      if (last_fb >= 0.0 && last_ref - last_fb < REF_PERIOD / 2) judge(last_ref - last_fb);
      else pending_ref = last_ref;
    end
  end

  always @(posedge detector_rst_b) begin
    released_at = now_s();
    judged = 0;
  end

  always @(negedge detector_rst_b) released_at = -1.0;

  always @(lock) $display("lock %0d at %.4f us", lock, now_s() * 1e6);

  // at each reference edge the detector has had a period to act on the edges before it
  task automatic check_lock();
    int clean;
    bit bad_seen;
    if (!detector_rst_b) begin
      if (lock) fail("lock high in reset");
      return;
    end
    bad_seen = 0;
    for (int i = 0; i < LOCK_COUNT && i < judged; i++) if (history[i] == BAD) bad_seen = 1;
    if (lock && bad_seen) fail("lock high with a bad edge among the last 16");
    if (lock && judged < LOCK_COUNT) fail("lock high before 16 edges since release");
    clean = 0;
    while (clean < judged && clean < HISTORY && history[clean] == GOOD) clean++;
    if (!lock && clean >= LOCK_COUNT) fail("lock low after 16 good edges");
  endtask

  // The reference stops: the next divider edge holds the error pulse high, so lock must fall at the
  // end of that period. The ring slows towards its floor meanwhile, so the bound is taken at 100 MHz.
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

  // A phase step of the reference in VCO periods. The model takes a new delay from the second
  // reference edge on, so the step is judged 400 ns after it is set. Lock must hold through a good
  // step, fall after a bad one, and be back 4 us after any step.
  task automatic step(input real size);
    string what;
    ref_delay += size * VCO_PERIOD;
    what = $sformatf("a step of %.2f vco periods", size);
    #(400e-9 * 1e12);
    $display("lock %0d 400 ns after %s", lock, what);
    if (!lock && size >= -good_limit && size <= good_limit) fail({"lock lost after ", what});
    if (lock && (size < -bad_limit || size > bad_limit)) fail({"lock kept after ", what});
    #(4e-6 * 1e12);
    expect_lock({"4 us after ", what});
  endtask

  // a step out and back at each size, so that both signs are taken
  task automatic step_and_back(input real size);
    step(size);
    step(-size);
  endtask

  initial begin
    if (!$value$plusargs("good_limit=%f", good_limit) || !$value$plusargs("bad_limit=%f", bad_limit))
      $fatal(1, "+good_limit and +bad_limit are needed");
    if (!(good_limit > 2 * MARGIN && bad_limit > good_limit + 2 * MARGIN))
      $fatal(1, "limits %.3f and %.3f leave no room for the phase steps", good_limit, bad_limit);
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

        // detector alone reset and released between reference edges
        detector_hold = 1;
        #(250e-9 * 1e12) detector_hold = 0;
        #(2.5e-6 * 1e12);
        expect_lock("2.5 us after the detector alone was released");

        // phase steps either side of each limit
        step_and_back(good_limit - MARGIN);
        step_and_back(good_limit + MARGIN);
        step_and_back(bad_limit - MARGIN);
        step_and_back(bad_limit + MARGIN);

        // one bad edge
        ref_delay = (bad_limit + MARGIN) * VCO_PERIOD;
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
