// =============================================================================
// divider.sv    Divide-by-N chain emitting div_clk edges
// =============================================================================

`timescale 1fs/1fs

module divider (
  input  int   crossings,
  input  logic running,
  input  int   ratio,
  input  real  fmin_hz,
  input  real  fmax_hz,
  output logic div_clk,
  output real  target_cycles,
  output int   failures
);
  import lapvane_model_pkg::*;

  // div_clk is high for 0.5 ns, as the first TSPC cell's modout
  localparam real PULSE_S = 0.5e-9;
  localparam real SLACK   = 1e-3;

  real last_rise_s;
  longint edges;
  int  seen;

  initial begin
    div_clk = 1'b0;
    target_cycles = 0.0;
    last_rise_s = 0.0;
    edges = 0;
    failures = 0;
    seen = 0;
  end

  // the first edge after ratio tank cycles
  task automatic align();
    target_cycles = ratio;
    edges = 0;
  endtask

  // a stopped tank starts a fresh period count
  always @(negedge running) edges = 0;

  always @(crossings) if (crossings != seen) begin
    real now_s, period_s;
    seen = crossings;
    now_s = $realtime * FS;
    period_s = now_s - last_rise_s;
    if (edges > 0 && (period_s < ratio / fmax_hz * (1.0 - SLACK)
                      || period_s > ratio / fmin_hz * (1.0 + SLACK))) begin
      failures++;
      if (failures <= 10)
        $display("model assertion: divided period %0.4f ns is not %0d table cycles at %0.3f us",
                 period_s * 1e9, ratio, now_s * 1e6);
    end
    last_rise_s = now_s;
    edges++;
    div_clk = 1'b1;
    target_cycles += ratio;
    fork
      begin
        #(PULSE_S / FS);
        div_clk = 1'b0;
      end
    join_none
  end

endmodule
