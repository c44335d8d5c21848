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
  input  logic stop_level,
  output logic ref_clk
);
  import lapvane_model_pkg::*;

  // Edges are placed on an absolute grid so that no rounding builds up:
  //   t_k = first + k T, plus the jump once t_k passes jump_at.
  initial begin
    real rise_s;
    longint edge_count;
    ref_clk = 1'b0;
    wait (run);
    edge_count = 0;
    forever begin
      rise_s = first_s + edge_count * period_s;
      if (jump_at_s > 0.0 && rise_s >= jump_at_s) rise_s += jump_s;
      if (stop_s > 0.0 && rise_s >= stop_s) break;
      #(rise_s / FS - $realtime);
      ref_clk = 1'b1;
      #(0.5 * period_s / FS);
      ref_clk = 1'b0;
      edge_count++;
    end
    ref_clk = stop_level;
  end

endmodule
