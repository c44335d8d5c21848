// =============================================================================
// pfd.sv    Three-state phase detector with pulse-width check
// =============================================================================

`timescale 1fs/1fs

module pfd (
  input  logic ref_clk,
  input  logic div_clk,
  input  real  offset_s,
  input  real  reset_s,
  output logic up,
  output logic dn,
  output logic phase_ok,
  output int   failures
);
  import lapvane_model_pkg::*;

  localparam real LATE_S      = 500e-12;
  localparam real CLOCK_Q_S   = 30e-12;
  localparam real OVERLAP_S   = 20e-12;

  real up_rise_s, dn_rise_s, both_since_s;
  logic late;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    phase_ok = 1'b0;
    late = 1'b0;
    failures = 0;
    up_rise_s = 0.0;
    dn_rise_s = 0.0;
    both_since_s = 0.0;
  end

  // The static offset is a delay on one input: the loop then settles with the
  // reference leading by offset_s, as the transistor detector and pump do.
  always @(posedge ref_clk) fork
    begin
      #((offset_s > 0.0 ? offset_s : 0.0) / FS);
      if (!up) begin
        up = 1'b1;
        up_rise_s = $realtime * FS;
      end
    end
  join_none

  always @(posedge div_clk) fork
    begin
      #((offset_s < 0.0 ? -offset_s : 0.0) / FS);
      if (!dn) begin
        dn = 1'b1;
        dn_rise_s = $realtime * FS;
      end
    end
  join_none

  // reset after both edges
  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      both_since_s = $realtime * FS;
      if (both_since_s - up_rise_s > LATE_S || both_since_s - dn_rise_s > LATE_S) late = 1'b1;
      fork
        begin
          #(reset_s / FS);
          up = 1'b0;
          dn = 1'b0;
        end
      join_none
    end
  end

  always @(negedge up or negedge dn) begin
    if ($realtime * FS - both_since_s > reset_s + OVERLAP_S && both_since_s > 0.0) begin
      failures++;
      $display("model assertion: UP and DN both high for %0.1f ps at %0.3f us",
               ($realtime * FS - both_since_s) * 1e12, $realtime * FS * 1e6);
    end
  end

  // Pulse-width check, retimed to the reference. A leading div_clk is seen at
  // the reset that follows this edge, so only a reference pulse still open from
  // the cycle before is counted here.
  always @(posedge ref_clk) begin
    real now_s;
    logic miss;
    now_s = $realtime * FS;
    miss = late || (up && !dn && now_s - up_rise_s > LATE_S);
    late = 1'b0;
    fork
      begin
        #(CLOCK_Q_S / FS);
        phase_ok = !miss;
      end
    join_none
  end

endmodule
