// =============================================================================
// reference.sv    Reference clock with offset, phase jump and stop
// =============================================================================

`timescale 1fs/1fs

module reference (
  input  logic run,
  input  real  period_s,
  input  real  first_s,
  input  real  jump_at_s,
  input  real  jump_s,
  input  real  stop_s,
  input  real  scale_at_s,
  input  real  scale,
  input  logic stop_level,
  output logic ref_clk
);
  import lapvane_model_pkg::*;

  // Edges are placed on an absolute grid so that no rounding builds up:
  //   t_k = first + k T, plus the jump once t_k passes jump_at.
  // From the first edge at or after scale_at the period is T / scale.
  initial begin
    real rise_s, scaled_from_s;
    longint edge_count, scaled_count;
    ref_clk = 1'b0;
    wait (run);
    edge_count = 0;
    scaled_count = -1;
    forever begin
      if (scaled_count < 0) begin
        rise_s = first_s + edge_count * period_s;
        if (scale != 1.0 && rise_s >= scale_at_s) begin
          scaled_count = 0;
          scaled_from_s = rise_s;
        end
      end
      if (scaled_count >= 0) rise_s = scaled_from_s + scaled_count * period_s / scale;
      if (jump_at_s > 0.0 && rise_s >= jump_at_s) rise_s += jump_s;
      if (stop_s > 0.0 && rise_s >= stop_s) break;
      #(rise_s / FS - $realtime);
      ref_clk = 1'b1;
      #(0.5 * period_s / FS);
      ref_clk = 1'b0;
      edge_count++;
      if (scaled_count >= 0) scaled_count++;
    end
    ref_clk = stop_level;
  end

endmodule
