// =============================================================================
// cp.sv    Charge pump with enable and hold
// =============================================================================

`timescale 1fs/1fs

module cp (
  input  logic up,
  input  logic dn,
  input  logic en,
  input  logic hold,
  input  real  icp_up_a,
  input  real  icp_dn_a,
  output real  current_a
);

  assign current_a = (en && !hold) ? (up ? icp_up_a : 0.0) - (dn ? icp_dn_a : 0.0) : 0.0;

endmodule
