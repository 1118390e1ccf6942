`timescale 1ps / 1fs

// Real-number model of the loop, advanced in fixed steps of step seconds. Within a step the VCO runs
// at the frequency of the control voltage at the step's start, and every edge (reference, prescaler,
// divider, detector reset) is placed at its own time inside the step. Between two edges the pump
// current is constant and the filter is integrated exactly.

module pll_model (
    input  logic en,
    input  logic ref_enable,
    input  real  ref_delay,
    output logic ref_clk,
    output logic d2,
    output logic fb,
    output logic up,
    output logic dn,
    output logic pre,
    output logic rst_b,
    output logic rst_div_b,
    output logic bias_ok,
    output real  vctrl,
    output real  vc1
);

  localparam int TABLE = 64;
  localparam int QUEUE = 32;
  localparam int DIVIDE_D2 = 32;
  localparam real REF_PERIOD = 100e-9;

  typedef enum int {
    D2_RISE, D2_FALL, FB_RISE, FB_FALL, REF_RISE, REF_FALL, PFD_RESET, BIAS_READY
  } event_kind;

  // block parameters, from the characterisation at one corner
  int  vco_points, pump_points;
  real vco_control[TABLE], vco_frequency[TABLE];
  real pump_control[TABLE], pump_up[TABLE], pump_down[TABLE];
  real pfd_reset, prescaler_delay, divider_delay, bias_delay;
  int  divider_first;
  real precharge_control, precharge_tau, precharge_start;
  real precharge_c1, precharge_c1_tau, precharge_c1_start;
  real filter_r, filter_c1, filter_c2;

  // run settings
  real step, start_time, ref_first;
  int  released_start;
  real start_vctrl, start_vc1, start_phase;
  int  start_count;
  int  log_file;

  // state
  real now, pre_time;
  longint steps;
  real phase;
  bit  enabled, running;
  int  divider_count, ref_count, ref_index;
  real queue_time[QUEUE];
  event_kind queue_kind[QUEUE];
  bit  queue_used[QUEUE];

  function automatic real interpolate(input real x, input int points, input real xs[TABLE], input real ys[TABLE]);
    if (x <= xs[0]) return ys[0];
    for (int i = 1; i < points; i++)
      if (x <= xs[i]) return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1]);
    return ys[points - 1];
  endfunction

  function automatic real frequency_at(input real control);
    return interpolate(control, vco_points, vco_control, vco_frequency);
  endfunction

  function automatic real pump_current();
    real current = 0.0;
    if (up) current += interpolate(vctrl, pump_points, pump_control, pump_up);
    if (dn) current -= interpolate(vctrl, pump_points, pump_control, pump_down);
    return current;
  endfunction

  // parameter file: a name, then its value, or for a table its length and values; # starts a comment
  task automatic read_table(input int fd, output int count, output real values[TABLE]);
    int n;
    n = $fscanf(fd, "%d", count);
    if (n != 1 || count < 2 || count > TABLE) $fatal(1, "bad table length");
    for (int i = 0; i < count; i++) begin
      n = $fscanf(fd, "%f", values[i]);
      if (n != 1) $fatal(1, "table ends early");
    end
  endtask

  task automatic read_parameters(input string path);
    int fd, n, count, seen;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "no parameter file %s", path);
    seen = 0;
    forever begin
      n = $fscanf(fd, "%s", name);
      if (n != 1) break;
      if (name.substr(0, 0) == "#") begin
        n = $fgets(name, fd);
        continue;
      end
      seen++;
      case (name)
        "vco_control": read_table(fd, vco_points, vco_control);
        "vco_frequency": read_table(fd, count, vco_frequency);
        "pump_control": read_table(fd, pump_points, pump_control);
        "pump_up": read_table(fd, count, pump_up);
        "pump_down": read_table(fd, count, pump_down);
        default: begin
          n = $fscanf(fd, "%f", value);
          if (n != 1) $fatal(1, "no value for %s", name);
          case (name)
            "pfd_reset": pfd_reset = value;
            "prescaler_delay": prescaler_delay = value;
            "divider_delay": divider_delay = value;
            "divider_first": divider_first = int'(value);
            "bias_ok": bias_delay = value;
            "precharge_control": precharge_control = value;
            "precharge_c1": precharge_c1 = value;
            "precharge_tau": precharge_tau = value;
            "precharge_start": precharge_start = value;
            "precharge_c1_tau": precharge_c1_tau = value;
            "precharge_c1_start": precharge_c1_start = value;
            "filter_r": filter_r = value;
            "filter_c1": filter_c1 = value;
            "filter_c2": filter_c2 = value;
            default: $fatal(1, "unknown parameter %s", name);
          endcase
        end
      endcase
    end
    $fclose(fd);
    if (seen != 19) $fatal(1, "%0d parameters read, 19 expected", seen);
  endtask

  // event queue, small and unordered
  task automatic schedule(input real time_at, input event_kind kind);
    for (int i = 0; i < QUEUE; i++)
      if (!queue_used[i]) begin
        queue_used[i] = 1;
        queue_time[i] = time_at;
        queue_kind[i] = kind;
        return;
      end
    $fatal(1, "event queue full");
  endtask

  function automatic int earliest(input real limit);
    int found = -1;
    for (int i = 0; i < QUEUE; i++)
      if (queue_used[i] && queue_time[i] < limit && (found < 0 || queue_time[i] < queue_time[found])) found = i;
    return found;
  endfunction

  task automatic drop_loop_events();
    for (int i = 0; i < QUEUE; i++)
      if (queue_kind[i] != REF_RISE && queue_kind[i] != REF_FALL) queue_used[i] = 0;
  endtask

  // The precharge follows the exponential fitted to the tail of the replica's approach, from 0 V at its
  // start. A start before pre rises, where the replica's early slew outruns its tail, is a step at the rise.
  function automatic real precharge_level(input real final_value, input real tau, input real start, input real elapsed);
    if (elapsed <= start) return 0.0;
    return final_value * (1.0 - $exp(-(elapsed - start) / tau));
  endfunction

  // filter over an interval of constant pump current: the charge on C1 + C2 grows by I h, and the
  // voltage across R relaxes to I R C1 / (C1 + C2) with the time constant R C1 C2 / (C1 + C2)
  task automatic integrate(input real h);
    real total, across, settled, tau, charge, current;
    if (h <= 0.0) return;
    if (pre) begin
      vctrl = precharge_level(precharge_control, precharge_tau, precharge_start, now + h - pre_time);
      vc1 = precharge_level(precharge_c1, precharge_c1_tau, precharge_c1_start, now + h - pre_time);
      return;
    end
    current = pump_current();
    total = filter_c1 + filter_c2;
    tau = filter_r * filter_c1 * filter_c2 / total;
    settled = current * filter_r * filter_c1 / total;
    charge = filter_c1 * vc1 + filter_c2 * vctrl + current * h;
    across = settled + (vctrl - vc1 - settled) * $exp(-h / tau);
    vc1 = (charge - filter_c2 * across) / total;
    vctrl = vc1 + across;
  endtask

  task automatic detector_edge();
    if (up && dn) schedule(now + pfd_reset, PFD_RESET);
  endtask

  task automatic apply(input event_kind kind);
    case (kind)
      D2_RISE: begin
        d2 = 1;
        if (rst_div_b) begin
          divider_count = (divider_count + 1) % DIVIDE_D2;
          if (divider_count == 0) schedule(now + divider_delay, FB_RISE);
          if (divider_count == DIVIDE_D2 / 2) schedule(now + divider_delay, FB_FALL);
        end
      end
      D2_FALL: d2 = 0;
      FB_RISE: begin
        fb = 1;
        if (log_file != 0) $fwrite(log_file, "f %.15e\n", now);
        if (rst_b && !dn) begin
          dn = 1;
          detector_edge();
        end
      end
      FB_FALL: fb = 0;
      REF_RISE: begin
        ref_index++;
        schedule(ref_first + (ref_index + 1) * REF_PERIOD + ref_delay, REF_RISE);
        if (ref_enable) begin
          ref_clk = 1;
          schedule(now + REF_PERIOD / 2, REF_FALL);
          if (log_file != 0) $fwrite(log_file, "r %.15e %.9f %.9f\n", now, vctrl, vc1);
          if (rst_b && !up) begin
            up = 1;
            detector_edge();
          end
          if (en && bias_ok) sequence_rise();
        end
      end
      REF_FALL: begin
        ref_clk = 0;
        if (en && bias_ok && ref_count == 5) rst_b = 1;
      end
      PFD_RESET: begin
        up = 0;
        dn = 0;
      end
      BIAS_READY: begin
        bias_ok = 1;
        running = 1;
      end
    endcase
  endtask

  // sequencer: pre for four reference periods from the first rising edge after bias_ok, the detector
  // released on the falling edge after the fifth, the dividers on the sixth rising edge
  task automatic sequence_rise();
    if (ref_count < 6) ref_count++;
    if (ref_count == 1) begin
      pre = 1;
      pre_time = now;
      vctrl = precharge_level(precharge_control, precharge_tau, precharge_start, 0.0);
      vc1 = precharge_level(precharge_c1, precharge_c1_tau, precharge_c1_start, 0.0);
    end
    if (ref_count == 5) pre = 0;
    if (ref_count == 6 && rst_b && !rst_div_b) begin
      rst_div_b = 1;
      divider_count = (DIVIDE_D2 - divider_first) % DIVIDE_D2;
    end
  endtask

  task automatic power_down();
    enabled = 0;
    running = 0;
    bias_ok = 0;
    pre = 0;
    rst_b = 0;
    rst_div_b = 0;
    up = 0;
    dn = 0;
    d2 = 0;
    fb = 0;
    ref_count = 0;
    drop_loop_events();

    // the discharge switches are taken as instant against a reference period
    vctrl = 0.0;
    vc1 = 0.0;
  endtask

  task automatic power_up();
    enabled = 1;
    phase = 0.0;
    schedule(now + bias_delay, BIAS_READY);
  endtask

  // one step: VCO edges from the phase, then every edge in time order with the filter between them
  task automatic advance();
    real stop, frequency, next_phase, crossing;
    int index;
    stop = start_time + (steps + 1) * step;
    if (!en && enabled) power_down();
    if (en && !enabled) power_up();

    if (running) begin
      frequency = frequency_at(vctrl);
      next_phase = phase + frequency * step;
      for (longint n = longint'($floor(phase)) + 1; n <= next_phase; n++) begin
        crossing = now + (n - phase) / frequency;
        if (log_file != 0) $fwrite(log_file, "v %.15e\n", crossing);
        schedule(crossing + prescaler_delay, (n % 2 == 0) ? D2_RISE : D2_FALL);
      end
      phase = next_phase;
    end

    forever begin
      index = earliest(stop);
      if (index < 0) break;
      integrate(queue_time[index] - now);
      now = queue_time[index];
      queue_used[index] = 0;
      apply(queue_kind[index]);
    end
    integrate(stop - now);
    now = stop;
    steps++;
  endtask

  initial begin
    string path, log_path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "+parameters=FILE is needed");
    read_parameters(path);
    if (!$value$plusargs("step=%f", step)) step = 5e-12;
    if (!$value$plusargs("start=%f", start_time)) start_time = 0.0;
    if (!$value$plusargs("ref_first=%f", ref_first)) ref_first = 95.1e-9;
    if (!$value$plusargs("released=%d", released_start)) released_start = 0;
    log_file = 0;
    if ($value$plusargs("log=%s", log_path)) log_file = $fopen(log_path, "w");

    now = start_time;
    steps = 0;
    ref_clk = 0;
    divider_count = 0;
    phase = 0.0;
    for (int i = 0; i < QUEUE; i++) queue_used[i] = 0;
    power_down();

    // reference edges from ref_first on, counted from the first one after the start
    ref_index = 0;
    while (ref_first + ref_index * REF_PERIOD < start_time) ref_index++;
    ref_index--;
    schedule(ref_first + (ref_index + 1) * REF_PERIOD, REF_RISE);

    // a run started in lock: sequencer done, filter and VCO phase from the transistor run, and the
    // divider one d2 edge before its terminal count
    if (released_start != 0) begin
      if (!$value$plusargs("vctrl=%f", start_vctrl) || !$value$plusargs("vc1=%f", start_vc1) ||
          !$value$plusargs("phase=%f", start_phase) || !$value$plusargs("count=%d", start_count))
        $fatal(1, "a released start needs +vctrl, +vc1, +phase and +count");
      enabled = 1;
      running = 1;
      {bias_ok, rst_b, rst_div_b} = '1;
      ref_count = 6;
      vctrl = start_vctrl;
      vc1 = start_vc1;
      phase = start_phase;
      divider_count = start_count;
    end

    forever begin
      #(step * 1e12);
      advance();
    end
  end

endmodule
