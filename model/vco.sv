// =============================================================================
// vco.sv    Banded oscillator from a measured table, exact phase
// =============================================================================

`timescale 1fs/1fs

module vco (
  input  logic [3:0] band,
  input  logic       bias_en,
  input  real        start_s,
  input  real        r1_ohm,
  input  real        c1_f,
  input  real        c2_f,
  input  real        vmid_v,
  input  real        segment_start_s,
  input  real        segment_v1,
  input  real        segment_v2,
  input  real        segment_a,
  input  logic       segment_held,
  input  int         segment_count,
  input  real        target_cycles,
  output int         crossings,
  output logic       running,
  output real        fmin_hz,
  output real        fmax_hz,
  output int         failures
);
  import lapvane_model_pkg::*;

  localparam int BANDS        = 16;
  localparam int MAX_POINTS   = 64;
  localparam int NEWTON_STEPS = 40;

  real table_v [BANDS][MAX_POINTS];
  real table_hz[BANDS][MAX_POINTS];
  int  points  [BANDS];

  // the interval of vctrl that the phase is integrated along
  real seg_start_s, seg_v1, seg_v2, seg_a;
  bit  seg_held;

  logic [3:0] band_now;
  real phase_cycles, phase_time_s;
  int  generation;

  initial begin
    crossings = 0;
    running = 1'b0;
    phase_cycles = 0.0;
    phase_time_s = 0.0;
    generation = 0;
    failures = 0;
    band_now = 4'd0;
    fmin_hz = 0.0;
    fmax_hz = 0.0;
    seg_start_s = 0.0;
    seg_v1 = 0.0;
    seg_v2 = 0.0;
    seg_a = 0.0;
    seg_held = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Table
  // ---------------------------------------------------------------------------

  // Lines "band vctrl_v freq_hz", vctrl rising within each band. Returns 0 or
  // prints the fault and returns 1.
  task automatic load(input string path, output int status);
    int  fd, fields, line_number, b;
    real volts, hertz;
    string line, first;
    status = 1;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model: cannot read the oscillator table %s", path);
      return;
    end
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      fields = $sscanf(line, "%s", first);
      if (fields < 1 || first.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%d %f %f", b, volts, hertz);
      if (fields != 3 || $sscanf(line, "%s %s %s %s", first, first, first, first) == 4
          || b < 0 || b >= BANDS || hertz <= 0.0) begin
        $display("model: %s line %0d is not 'band vctrl_v freq_hz'", path, line_number);
        $fclose(fd);
        return;
      end
      if (points[b] >= MAX_POINTS
          || (points[b] > 0 && volts <= table_v[b][points[b] - 1])) begin
        $display("model: %s line %0d, band %0d needs rising vctrl and at most %0d points",
                 path, line_number, b, MAX_POINTS);
        $fclose(fd);
        return;
      end
      table_v[b][points[b]]  = volts;
      table_hz[b][points[b]] = hertz;
      points[b]++;
    end
    $fclose(fd);
    for (int k = 0; k < BANDS; k++)
      if (points[k] < 3) begin
        $display("model: %s has %0d points for band %0d, at least 3 are needed", path, points[k], k);
        return;
      end
    fmin_hz = table_hz[0][0];
    fmax_hz = table_hz[0][0];
    for (int k = 0; k < BANDS; k++)
      for (int j = 0; j < points[k]; j++) begin
        if (table_hz[k][j] < fmin_hz) fmin_hz = table_hz[k][j];
        if (table_hz[k][j] > fmax_hz) fmax_hz = table_hz[k][j];
      end
    status = 0;
  endtask

  // linear in vctrl, clamped at the ends
  function automatic real tank_hz(input logic [3:0] b, input real volts);
    int last;
    last = points[b] - 1;
    if (volts <= table_v[b][0]) return table_hz[b][0];
    for (int k = 1; k <= last; k++)
      if (volts <= table_v[b][k])
        return table_hz[b][k - 1] + (table_hz[b][k] - table_hz[b][k - 1])
               * (volts - table_v[b][k - 1]) / (table_v[b][k] - table_v[b][k - 1]);
    return table_hz[b][last];
  endfunction

  // ---------------------------------------------------------------------------
  // Phase
  // ---------------------------------------------------------------------------
  //
  // On table segment k the frequency is the line f = f_k + K_k (v - v_k), so
  // over an interval on that segment
  //   phase gain = f_k dt + K_k (integral of vctrl over dt - v_k dt),
  // which is exact because the integral of vctrl is. An interval in which
  // vctrl crosses a table point is split there, the point found by bisection.

  localparam int CROSSINGS  = 8;
  localparam int BISECTIONS = 60;

  function automatic real vctrl_at(input real time_s);
    real v1, v2;
    filter_state(r1_ohm, c1_f, c2_f, vmid_v, seg_held, seg_v1, seg_v2, seg_a,
                 time_s - seg_start_s, v1, v2);
    return v2;
  endfunction

  function automatic real vctrl_integral(input real from_s, input real to_s);
    return filter_integral(r1_ohm, c1_f, c2_f, vmid_v, seg_held, seg_v1, seg_v2, seg_a,
                           to_s - seg_start_s)
         - filter_integral(r1_ohm, c1_f, c2_f, vmid_v, seg_held, seg_v1, seg_v2, seg_a,
                           from_s - seg_start_s);
  endfunction

  // 0 below the table, points[b] above it, else k with v_(k-1) < v <= v_k
  function automatic int segment_of(input logic [3:0] b, input real volts);
    for (int k = 0; k < points[b]; k++)
      if (volts <= table_v[b][k]) return k;
    return points[b];
  endfunction

  function automatic real line_gain(input logic [3:0] b, input int k,
                                    input real from_s, input real to_s);
    int last;
    real slope, dt;
    last = points[b] - 1;
    dt = to_s - from_s;
    if (k == 0) return table_hz[b][0] * dt;
    if (k > last) return table_hz[b][last] * dt;
    slope = (table_hz[b][k] - table_hz[b][k - 1]) / (table_v[b][k] - table_v[b][k - 1]);
    return table_hz[b][k - 1] * dt
         + slope * (vctrl_integral(from_s, to_s) - table_v[b][k - 1] * dt);
  endfunction

  function automatic real phase_gain(input real from_s, input real to_s);
    real gain, start_s, low_s, high_s, middle_s;
    int k;
    gain = 0.0;
    start_s = from_s;
    for (int crossing = 0; crossing < CROSSINGS; crossing++) begin
      if (to_s <= start_s) return gain;
      k = segment_of(band_now, vctrl_at(start_s + 1e-9 * (to_s - start_s)));
      middle_s = 0.5 * (start_s + to_s);
      if (segment_of(band_now, vctrl_at(middle_s)) != k) high_s = middle_s;
      else if (segment_of(band_now, vctrl_at(to_s)) != k) high_s = to_s;
      else return gain + line_gain(band_now, k, start_s, to_s);
      low_s = start_s;
      for (int step = 0; step < BISECTIONS; step++) begin
        middle_s = 0.5 * (low_s + high_s);
        if (segment_of(band_now, vctrl_at(middle_s)) == k) low_s = middle_s;
        else high_s = middle_s;
      end
      gain += line_gain(band_now, k, start_s, high_s);
      start_s = high_s;
    end
    return gain + line_gain(band_now, segment_of(band_now, vctrl_at(to_s)), start_s, to_s);
  endfunction

  task automatic advance(input real now_s);
    if (running && now_s > phase_time_s) phase_cycles += phase_gain(phase_time_s, now_s);
    phase_time_s = now_s;
  endtask

  // time after now at which the phase reaches target_cycles
  function automatic real time_to_target(input real now_s);
    real dt, error, rate, step;
    dt = (target_cycles - phase_cycles) / tank_hz(band_now, vctrl_at(now_s));
    for (int k = 0; k < NEWTON_STEPS; k++) begin
      error = phase_cycles + phase_gain(now_s, now_s + dt) - target_cycles;
      rate = tank_hz(band_now, vctrl_at(now_s + dt));
      step = error / rate;
      dt -= step;
      if (dt < 0.0) dt = 0.0;
      if (step < 1e-19 && step > -1e-19) break;
    end
    return dt;
  endfunction

  // A locked loop must sit where the table was measured, because the clamp
  // beyond its ends is no measurement. The harness calls this once a cycle in
  // lock, since acquisition and a phase jump may pass through the clamp.
  task automatic check_table(input real volts, input logic [3:0] b, input real when_s);
    int last;
    last = points[b] - 1;
    if (volts < table_v[b][0] || volts > table_v[b][last]) begin
      failures++;
      if (failures <= 10)
        $display("model assertion: vctrl %0.3f V beyond the table of band %0d at %0.3f us",
                 volts, b, when_s * 1e6);
    end
  endtask

  // Every change restarts the prediction of the next target crossing. An older
  // prediction still waiting sees a newer generation and does nothing.
  task automatic predict();
    real now_s, wait_s;
    int mine;
    now_s = $realtime * FS;
    generation++;
    mine = generation;
    if (!running) return;
    if (target_cycles <= phase_cycles) begin
      failures++;
      $display("model assertion: divider target %0.3f behind the phase %0.3f at %0.3f us",
               target_cycles, phase_cycles, now_s * 1e6);
      return;
    end
    wait_s = time_to_target(now_s);
    fork
      begin
        #(wait_s / FS);
        if (mine == generation) crossings++;
      end
    join_none
  endtask

  // ---------------------------------------------------------------------------
  // Events
  // ---------------------------------------------------------------------------

  // the tank starts start_s after the bias
  int starts = 0;
  int starts_seen = 0;

  always @(posedge bias_en) begin
    #(start_s / FS);
    if (bias_en) starts++;
  end

  // One block takes every change, so that the phase is advanced under the old
  // interval, band and state before the new ones are taken. It is also the
  // only caller of the phase integration, which Verilator inlines.
  always @(segment_count, band, target_cycles, bias_en, starts) begin
    advance($realtime * FS);
    seg_start_s = segment_start_s;
    seg_v1 = segment_v1;
    seg_v2 = segment_v2;
    seg_a = segment_a;
    seg_held = segment_held;
    band_now = band;
    if (!bias_en) running = 1'b0;
    else if (!running && starts != starts_seen) begin
      running = 1'b1;
      phase_time_s = $realtime * FS;
    end
    starts_seen = starts;
    predict();
  end

endmodule
