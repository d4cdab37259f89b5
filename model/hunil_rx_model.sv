// Chip-level model of the Hunil receiver, in real numbers.
// The ring's phase against the injected tone follows the general injection-locking equation, integrated in
// time with a fixed step, so slips, relocking after a tone change and loss of lock at low input come out of
// it. The tone's and the ring's edges drive the phase detector's state machine with its clears, two RC
// sections filter its outputs, and a comparator with offset and noise decides at each sampling edge. Both
// noises are estimates from .noise runs, not transient noise.
`timescale 1ns / 1ps

module hunil_rx_model;

  localparam real TwoPi = 6.283185307179586;
  localparam int  MaxPoints = 16;
  localparam int  MaxEvents = 32;

  // event kinds, in the order they are handled when two fall on the same instant
  localparam int RefFall  = 0;
  localparam int VcoFall  = 1;
  localparam int RefRise  = 2;
  localparam int VcoRise  = 3;
  localparam int ResetUp  = 4;
  localparam int ResetDn  = 5;
  localparam int Open     = 6;
  localparam int Sample   = 7;
  localparam int Close    = 8;

  // block parameters, times in ns and frequencies in GHz
  real    vdd;
  real    ring_freq [0:31];
  bit     ring_known [0:31];
  real    coupling_above, coupling_below, coupling;
  int     points;
  real    point_above_mv [0:MaxPoints-1];
  real    point_above [0:MaxPoints-1];
  real    point_below_mv [0:MaxPoints-1];
  real    point_below [0:MaxPoints-1];
  bit     above;
  real    point_offset [0:MaxPoints-1];
  real    ref_duty;
  real    vco_duty;
  real    pd_level;
  real    pd_reset;
  real    pd_skew_above, pd_skew_below, pd_skew;
  real    tau;
  real    comparator_offset;
  real    comparator_noise;
  real    noise_sigma;
  real    noise_hold;
  real    ratio_low;
  real    ratio_high;
  real    phase_sign;

  // receiver state
  int     code;
  real    now;
  real    ring;
  real    tone;
  real    edge_phase;
  real    tone_freq;
  real    tone_start;
  real    tone_offset;
  real    amplitude_mv;
  real    k_now;
  real    offset_now;
  real    jitter;
  real    next_noise;
  int     seed;
  bit     tone_on;
  bit     up, dn;
  int     resets_pending;
  real    up_f, dn_f;
  bit     window_open;
  real    window_sum;
  real    sampled;
  bit     decided;

  // detector inputs and outputs over the window, for comparison with the transistors
  real    last_ref_rise;
  real    window_up, window_dn;
  real    delay_sum;
  int     delay_count;
  real    window_delay;

  // next crossing levels of the tone and ring phases
  real    ref_rise_at, ref_fall_at, vco_rise_at, vco_fall_at;
  real    step_decay, step_size;

  // pending events
  real    earliest;
  int     event_count;
  real    event_time [0:MaxEvents-1];
  int     event_kind [0:MaxEvents-1];

  // parameter file

  task fail(input string message);
    $display("model error: %s", message);
    $fatal(1);
  endtask

  task load(input string path);
    int    fd, n, index;
    string key, line;
    real   a, b, c, d, e;
    for (int i = 0; i < 32; i++) ring_known[i] = 0;
    points = 0;
    vdd = -1; coupling_above = -1; coupling_below = -1; ref_duty = -1; vco_duty = -1; pd_level = -1; pd_reset = -1; pd_skew_above = 1e9; pd_skew_below = 1e9; tau = -1;
    comparator_offset = 1e9; comparator_noise = -1; noise_sigma = -1; noise_hold = -1;
    ratio_low = -1; ratio_high = -1; phase_sign = 0;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"no parameter file ", path});
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s", key);
      if (n != 1) break;
      if (key.substr(0, 0) == "#")
        n = $fgets(line, fd);
      else if (key == "vdd")
        n = $fscanf(fd, "%f\n", vdd);
      else if (key == "ring_freq") begin
          n = $fscanf(fd, "%d %f\n", index, a);
          if (n != 2 || index < 0 || index > 31) fail("bad ring_freq line");
          ring_freq[index] = a * 1e-9;
          ring_known[index] = 1;
        end
      else if (key == "lock_coupling") begin
          n = $fscanf(fd, "%f %f\n", a, b);
          if (n != 2) fail("bad lock_coupling line");
          coupling_above = a * 1e-9;
          coupling_below = b * 1e-9;
        end
      else if (key == "injection") begin
          n = $fscanf(fd, "%f %f %f %f %f\n", a, b, c, d, e);
          if (n != 5 || points == MaxPoints) fail("bad injection line");
          if (a <= 0 || c <= 0) fail("injection amplitudes must be positive");
          if (points > 0 && (a <= point_above_mv[points-1] || c <= point_below_mv[points-1]))
            fail("injection amplitudes must rise");
          if (b <= -1 || b >= 1 || d <= -1 || d >= 1) fail("injection strength outside -1 to 1");
          point_above_mv[points] = a;
          point_above[points] = b;
          point_below_mv[points] = c;
          point_below[points] = d;
          point_offset[points] = e * 1e9;
          points++;
        end
      else if (key == "ref_duty")
        n = $fscanf(fd, "%f\n", ref_duty);
      else if (key == "vco_duty")
        n = $fscanf(fd, "%f\n", vco_duty);
      else if (key == "pd_level")
        n = $fscanf(fd, "%f\n", pd_level);
      else if (key == "pd_reset") begin n = $fscanf(fd, "%f\n", a); pd_reset = a * 1e9; end
      else if (key == "pd_skew") begin
          n = $fscanf(fd, "%f %f\n", a, b);
          if (n != 2) fail("bad pd_skew line");
          pd_skew_above = a * 1e9;
          pd_skew_below = b * 1e9;
        end
      else if (key == "filter_tau") begin n = $fscanf(fd, "%f\n", a); tau = a * 1e9; end
      else if (key == "comparator_offset")
        n = $fscanf(fd, "%f\n", comparator_offset);
      else if (key == "comparator_noise")
        n = $fscanf(fd, "%f\n", comparator_noise);
      else if (key == "input_noise") begin n = $fscanf(fd, "%f %f\n", a, b); noise_hold = b * 1e9; noise_sigma = a; end
      else if (key == "tone_ratio")
        n = $fscanf(fd, "%f %f\n", ratio_low, ratio_high);
      else if (key == "phase_sign")
        n = $fscanf(fd, "%f\n", phase_sign);
      else
        fail({"unknown parameter ", key});
      if (n < 1) fail({"no value for ", key});
    end
    $fclose(fd);

    for (int i = 0; i < 32; i++) if (!ring_known[i]) fail("ring_freq missing for a code");
    if (points < 2) fail("fewer than two injection points");
    for (int i = 0; i < points; i++)
      if (point_above[i] * coupling_above < 0 || point_below[i] * coupling_below < 0)
        fail("injection strength and coupling of opposite signs");
    if (vdd <= 0 || coupling_above == 0 || coupling_below == 0 || ref_duty <= 0 || vco_duty <= 0 || pd_level <= 0 || pd_reset < 0 ||
        pd_skew_above > 1e8 || pd_skew_below > 1e8 || pd_reset + pd_skew_above < 0 || pd_reset + pd_skew_below < 0 ||
        tau <= 0 || comparator_offset > 1 || comparator_noise < 0 || noise_sigma < 0 || noise_hold <= 0 ||
        ratio_low <= 0 || ratio_high <= 0 || (phase_sign != 1 && phase_sign != -1))
      fail("a parameter is missing or out of range");

    // trrandom-style noise: each value held for noise_hold, sigma set for the density at 60 MHz
    noise_sigma = noise_sigma / $sqrt(2 * noise_hold * 1e-9)
                * (3.14159265 * 0.06 * noise_hold) / $sin(3.14159265 * 0.06 * noise_hold);
  endtask

  // injection strength on the present tone's side of f0 and edge offset, against the tone's amplitude at the pin
  // Each side's points sit at the pin levels its own segments saw. Below the lowest point the limiter is
  // linear, so K falls in proportion to the amplitude.
  task strength(input real mv, output real k, output real offset);
    real x, low_mv, high_mv;
    if (mv <= 0) begin
      k = 0;
      offset = point_offset[0];
      return;
    end
    low_mv = above ? point_above_mv[0] : point_below_mv[0];
    high_mv = above ? point_above_mv[points-1] : point_below_mv[points-1];
    if (mv < low_mv) begin
      k = (above ? point_above[0] : point_below[0]) * mv / low_mv;
      offset = point_offset[0];
    end else if (mv >= high_mv) begin
      k = above ? point_above[points-1] : point_below[points-1];
      offset = point_offset[points-1];
    end else begin
      for (int i = 1; i < points; i++) begin
        low_mv = above ? point_above_mv[i-1] : point_below_mv[i-1];
        high_mv = above ? point_above_mv[i] : point_below_mv[i];
        if (mv < high_mv) begin
          x = $ln(mv / low_mv) / $ln(high_mv / low_mv);
          k = above ? point_above[i-1] + x * (point_above[i] - point_above[i-1])
                    : point_below[i-1] + x * (point_below[i] - point_below[i-1]);
          offset = point_offset[i-1] + x * (point_offset[i] - point_offset[i-1]);
          break;
        end
      end
    end
  endtask

  function real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ring phase rate in cycles per ns
  function real ring_rate(input real theta);
    real angle;
    angle = TwoPi * theta;
    ring_rate = ring_freq[code] - coupling * k_now * $sin(angle) / (1 + k_now * $cos(angle));
  endfunction

  // events

  task post(input real time_ns, input int kind);
    if (event_count == MaxEvents) fail("event queue full");
    event_time[event_count] = time_ns < now ? now : time_ns;
    event_kind[event_count] = kind;
    if (event_count == 0 || event_time[event_count] < earliest) earliest = event_time[event_count];
    event_count++;
  endtask

  task filter_to(input real time_ns);
    real span, decay, up_target, dn_target, up_area, dn_area;
    span = time_ns - now;
    if (span <= 0) return;
    decay = span == step_size ? step_decay : $exp(-span / tau);
    up_target = up ? pd_level : 0;
    dn_target = dn ? pd_level : 0;
    if (window_open) begin
      if (up) window_up = window_up + span;
      if (dn) window_dn = window_dn + span;
      up_area = up_target * span + (up_f - up_target) * tau * (1 - decay);
      dn_area = dn_target * span + (dn_f - dn_target) * tau * (1 - decay);
      window_sum = window_sum + up_area - dn_area;
    end
    up_f = up_target + (up_f - up_target) * decay;
    dn_f = dn_target + (dn_f - dn_target) * decay;
    now = time_ns;
  endtask

  task handle(input int kind);
    case (kind)
      RefRise: begin
        up = 1;
        last_ref_rise = now;
      end
      RefFall: up = 0;
      VcoRise: begin
        dn = 1;
        if (window_open) begin
          delay_sum = delay_sum + now - last_ref_rise
                    - (now - last_ref_rise > 0.5 / tone_freq ? 1 / tone_freq : 0);
          delay_count++;
        end
      end
      VcoFall: dn = 0;
      ResetUp: begin
        up = 0;
        resets_pending--;
      end
      ResetDn: begin
        dn = 0;
        resets_pending--;
      end
      Open: begin
        window_open = 1;
        window_sum = 0;
        window_up = 0;
        window_dn = 0;
        delay_sum = 0;
        delay_count = 0;
      end
      Sample: begin
        sampled = up_f - dn_f;
        decided = sampled + comparator_offset + comparator_noise * gaussian() > 0;
      end
      Close: begin
        window_open = 0;
        window_delay = delay_count > 0 ? delay_sum / delay_count : 0;
      end
      default: ;
    endcase
    // The AND resets both flops, but the up pulse ends pd_skew later than the dn pulse. The skew is the
    // detector's own offset, from its averages at a lead and a lag, so it holds the filter's area too. It
    // differs with the input that leads, which is ref above f0 and the ring below.
    if (up && dn && resets_pending == 0) begin
      resets_pending = 2;
      post(now + pd_reset, ResetDn);
      post(now + pd_reset + pd_skew, ResetUp);
    end
  endtask

  // every pending event up to time_ns, earliest first
  task run_events(input real time_ns);
    int pick, kind;
    while (event_count > 0 && earliest <= time_ns) begin
      pick = 0;
      for (int i = 1; i < event_count; i++)
        if (event_time[i] < event_time[pick] ||
            (event_time[i] == event_time[pick] && event_kind[i] < event_kind[pick]))
          pick = i;
      filter_to(event_time[pick]);
      kind = event_kind[pick];
      event_count--;
      event_time[pick] = event_time[event_count];
      event_kind[pick] = event_kind[event_count];
      earliest = 1e30;
      for (int i = 0; i < event_count; i++)
        if (event_time[i] < earliest) earliest = event_time[i];
      handle(kind);
    end
    filter_to(time_ns);
  endtask

  // edge levels just above a phase
  task align_edges();
    ref_rise_at = $floor(tone) + 1;
    ref_fall_at = $floor(tone - ref_duty) + 1 + ref_duty;
    vco_rise_at = $floor(edge_phase) + 1;
    vco_fall_at = $floor(edge_phase - vco_duty) + 1 + vco_duty;
  endtask

  // noise at the pin, as a phase and amplitude of the tone
  task draw_noise();
    real in_phase, quadrature, volts;
    volts = amplitude_mv * 1e-3;
    in_phase = noise_sigma * gaussian();
    quadrature = noise_sigma * gaussian();
    jitter = $atan2(quadrature, volts + in_phase) / TwoPi;
    strength($sqrt((volts + in_phase) ** 2 + quadrature ** 2) * 1e3, k_now, offset_now);
    next_noise = next_noise + noise_hold;
  endtask

  // advance by one step of the phase equation (classical Runge-Kutta)
  // The noise moves each ref edge by its own phase instead of shifting the tone, so that a new noise
  // value can neither drop an edge nor add one.
  task advance(input real span);
    real tone_to, theta, k1, k2, k3, k4, ring_to, edge_to, ref_delay, vco_delay, step_start;
    tone_to = tone + tone_freq * span;
    theta = ring - tone - jitter;
    k1 = ring_rate(theta);
    k2 = ring_rate(theta + span / 2 * (k1 - tone_freq));
    k3 = ring_rate(theta + span / 2 * (k2 - tone_freq));
    k4 = ring_rate(theta + span * (k3 - tone_freq));
    ring_to = ring + span / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
    edge_to = tone_on ? tone_to + jitter + phase_sign * (ring_to - tone_to - jitter) : ring_to;

    if (tone_on) begin
      ref_delay = (offset_now < 0 ? -offset_now : 0) - jitter / tone_freq;
      if (tone_to >= ref_rise_at) begin
        post(now + span * (ref_rise_at - tone) / (tone_to - tone) + ref_delay, RefRise);
        ref_rise_at = ref_rise_at + 1;
      end
      if (tone_to >= ref_fall_at) begin
        post(now + span * (ref_fall_at - tone) / (tone_to - tone) + ref_delay, RefFall);
        ref_fall_at = ref_fall_at + 1;
      end
    end
    vco_delay = offset_now > 0 ? offset_now : 0;
    if (edge_to >= vco_rise_at) begin
      post(now + span * (vco_rise_at - edge_phase) / (edge_to - edge_phase) + vco_delay, VcoRise);
      vco_rise_at = vco_rise_at + 1;
    end
    if (edge_to >= vco_fall_at) begin
      post(now + span * (vco_fall_at - edge_phase) / (edge_to - edge_phase) + vco_delay, VcoFall);
      vco_fall_at = vco_fall_at + 1;
    end

    step_start = now;
    tone = tone_to;
    ring = ring_to;
    edge_phase = edge_to;
    if (event_count > 0 && earliest <= step_start + span) run_events(step_start + span);
    else filter_to(step_start + span);
  endtask

  // public tasks

  task start(input int trim_code, input int noise_seed);
    code = trim_code;
    seed = noise_seed;
    now = 0;
    ring = 0;
    tone = 0;
    edge_phase = 0;
    tone_freq = 0;
    tone_on = 0;
    amplitude_mv = 0;
    jitter = 0;
    k_now = 0;
    offset_now = point_offset[0];
    next_noise = 0;
    up = 0; dn = 0; resets_pending = 0;
    last_ref_rise = 0;
    window_up = 0; window_dn = 0; delay_sum = 0; delay_count = 0; window_delay = 0;
    up_f = 0; dn_f = 0;
    window_open = 0;
    window_sum = 0;
    event_count = 0;
    earliest = 1e30;
    step_size = -1;
    align_edges();
  endtask

  task use_step(input real step_ns);
    if (step_ns != step_size) begin
      step_size = step_ns;
      step_decay = $exp(-step_ns / tau);
    end
  endtask

  // free-running ring up to time_ns, no tone
  task idle(input real time_ns, input real step_ns);
    use_step(step_ns);
    while (now + step_ns <= time_ns + 1e-9) advance(step_ns);
  endtask

  // one bit of continuous-phase BFSK; both tones start a bit on a whole cycle
  task receive_bit(input bit value, input real vin_mv, input real bit_ns, input real sample_ns,
                             input real phase60_deg, input real low_ghz, input real high_ghz,
                             input real step_ns, output bit read, output real centre_mv,
                             output real edge_mv);
    real bit_end, jumped;
    bit_end = now + bit_ns;
    tone_freq = value ? high_ghz : low_ghz;
    jumped = $floor(tone + 0.5) + (value ? phase60_deg / 360.0 : 0);
    // the ring responds differently to tones above and below its own frequency
    above = tone_freq > ring_freq[code];
    coupling = above ? coupling_above : coupling_below;
    pd_skew = above ? pd_skew_above : pd_skew_below;
    amplitude_mv = vin_mv * (value ? ratio_high : ratio_low);
    strength(amplitude_mv, k_now, offset_now);
    use_step(step_ns);
    if (!tone_on) begin
      tone = jumped;
      tone_on = 1;
      edge_phase = tone + phase_sign * (ring - tone);
      align_edges();
    end else begin
      // a phase step at the boundary makes its ref edges at once
      while (jumped >= ref_rise_at || jumped >= ref_fall_at) begin
        if (ref_rise_at <= ref_fall_at) begin
          post(now + (offset_now < 0 ? -offset_now : 0), RefRise);
          ref_rise_at = ref_rise_at + 1;
        end else begin
          post(now + (offset_now < 0 ? -offset_now : 0), RefFall);
          ref_fall_at = ref_fall_at + 1;
        end
      end
      tone = jumped;
    end
    post(now + sample_ns - 25, Open);
    post(now + sample_ns, Sample);
    post(now + sample_ns + 25, Close);
    while (now + step_ns <= bit_end + 1e-9) begin
      if (now >= next_noise - 1e-9) draw_noise();
      advance(step_ns);
    end
    read = decided;
    centre_mv = window_sum / 50 * 1e3;
    edge_mv = sampled * 1e3;
  endtask

endmodule
