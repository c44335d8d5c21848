// =============================================================================
// loop_filter.sv    Second-order passive filter, exact between pump events
// =============================================================================

`timescale 1fs/1fs

module loop_filter (
  input  real  current_a,
  input  logic hold,
  input  real  r1_ohm,
  input  real  c1_f,
  input  real  c2_f,
  input  real  vmid_v,
  input  real  vdd_v,
  output real  start_s,
  output real  v1_v,
  output real  v2_v,
  output real  segment_a,
  output logic segment_held,
  output int   segment_count,
  output int   failures
);
  import lapvane_model_pkg::*;

  // The state is published as one interval of constant pump current: its start,
  // both capacitor voltages there, the current and the hold switch. The
  // oscillator integrates vctrl over the same interval.

  int generation = 0;

  initial begin
    start_s = 0.0;
    v1_v = 0.0;
    v2_v = 0.0;
    segment_a = 0.0;
    segment_held = 1'b0;
    segment_count = 0;
    failures = 0;
  end

  task automatic preset(input real volts);
    start_s = $realtime * FS;
    v1_v = volts;
    v2_v = volts;
    segment_count++;
    generation++;
  endtask

  function automatic real vctrl_at(input real time_s);
    real v1, v2;
    filter_state(r1_ohm, c1_f, c2_f, vmid_v, segment_held, v1_v, v2_v, segment_a,
                 time_s - start_s, v1, v2);
    return v2;
  endfunction

  // ---------------------------------------------------------------------------
  // Pump compliance
  // ---------------------------------------------------------------------------
  //
  // A pump source stops delivering when vctrl comes within COMPLIANCE_V of its
  // own rail. Without this a long detector pulse drives vctrl through the rails,
  // because Icp R1 alone is several volts.

  localparam real COMPLIANCE_V = 0.15;
  localparam int  SCAN_STEPS   = 64;
  localparam int  BISECTIONS   = 60;

  function automatic bit pushing_out(input real volts, input real current);
    return (current > 0.0 && volts >= vdd_v - COMPLIANCE_V)
        || (current < 0.0 && volts <= COMPLIANCE_V);
  endfunction

  // Time within the present interval at which vctrl reaches the limit, or -1.
  // The scan covers eight time constants, after which vctrl rises linearly and
  // the asymptote bounds the search.
  function automatic real time_to_limit();
    real limit, step, early, late, middle, csum, v1, v2;
    if (segment_held || segment_a == 0.0) return -1.0;
    limit = segment_a > 0.0 ? vdd_v - COMPLIANCE_V : COMPLIANCE_V;
    step = filter_tau(r1_ohm, c1_f, c2_f) / 8.0;
    early = 0.0;
    late = -1.0;
    for (int k = 1; k <= SCAN_STEPS; k++) begin
      filter_state(r1_ohm, c1_f, c2_f, vmid_v, 1'b0, v1_v, v2_v, segment_a, k * step, v1, v2);
      if (segment_a > 0.0 ? v2 >= limit : v2 <= limit) begin
        late = k * step;
        break;
      end
      early = k * step;
    end
    if (late < 0.0) begin
      csum = c1_f + c2_f;
      late = (limit * csum - c1_f * v1_v - c2_f * v2_v
              - segment_a * r1_ohm * c1_f * c1_f / csum) / segment_a + 8.0 * step;
      if (late <= early) return -1.0;
      filter_state(r1_ohm, c1_f, c2_f, vmid_v, 1'b0, v1_v, v2_v, segment_a, late, v1, v2);
      if (segment_a > 0.0 ? v2 < limit : v2 > limit) return -1.0;
    end
    for (int k = 0; k < BISECTIONS; k++) begin
      middle = 0.5 * (early + late);
      filter_state(r1_ohm, c1_f, c2_f, vmid_v, 1'b0, v1_v, v2_v, segment_a, middle, v1, v2);
      if (segment_a > 0.0 ? v2 >= limit : v2 <= limit) late = middle;
      else early = middle;
    end
    return late;
  endfunction

  // ---------------------------------------------------------------------------
  // Intervals
  // ---------------------------------------------------------------------------

  task automatic begin_interval(input real current, input bit held);
    real now_s, v1, v2, limit_s;
    int mine;
    now_s = $realtime * FS;
    filter_state(r1_ohm, c1_f, c2_f, vmid_v, segment_held, v1_v, v2_v, segment_a,
                 now_s - start_s, v1, v2);
    start_s = now_s;
    v1_v = v1;
    v2_v = v2;
    segment_a = pushing_out(v2, current) ? 0.0 : current;
    segment_held = held;
    segment_count++;
    generation++;
    mine = generation;

    if (v2 < 0.0 || v2 > vdd_v) begin
      failures++;
      if (failures <= 10)
        $display("model assertion: vctrl %0.3f V outside the rails at %0.3f us", v2, now_s * 1e6);
    end

    limit_s = time_to_limit();
    if (limit_s >= 0.0)
      fork
        begin
          #(limit_s / FS);
          if (mine == generation) begin_interval(0.0, segment_held);
        end
      join_none
  endtask

  always @(current_a, hold) begin_interval(current_a, hold);

endmodule
