// =============================================================================
// ctrl_reset_tb.sv    Outputs of lapvane_ctrl after reset, in Icarus
// =============================================================================

`timescale 1ps/1ps

module ctrl_reset_tb;

  logic        ref_clk, div_clk, rst_n, bus_write, phase_ok;
  logic [1:0]  bus_addr;
  logic [15:0] bus_wdata;
  wire  [15:0] bus_rdata;
  wire  [3:0]  band;
  wire         hold, cp_en, bias_en;
  wire  [2:0]  flags;
  int          unknowns;

  lapvane_ctrl dut (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_write(bus_write), .bus_rdata(bus_rdata), .band(band),
    .hold(hold), .cp_en(cp_en), .bias_en(bias_en), .phase_ok(phase_ok), .flags(flags));

  // 125 MHz reference, divided clock slightly off
  initial begin
    ref_clk = 1'b0;
    forever #4000 ref_clk = !ref_clk;
  end

  initial begin
    div_clk = 1'b0;
    #1300;
    forever #4010 div_clk = !div_clk;
  end

  task automatic count_unknowns(input string when);
    int found;
    found = 0;
    if ($isunknown(bus_rdata)) found++;
    if ($isunknown(band))      found++;
    if ($isunknown(hold))      found++;
    if ($isunknown(cp_en))     found++;
    if ($isunknown(bias_en))   found++;
    if ($isunknown(flags))     found++;
    if (found > 0)
      $display("unknown outputs %s: rdata=%b band=%b hold=%b cp_en=%b bias_en=%b flags=%b",
               when, bus_rdata, band, hold, cp_en, bias_en, flags);
    unknowns += found;
  endtask

  // Inputs other than the clocks stay unknown through reset, so nothing but
  // rst_n can set the outputs.
  initial begin
    unknowns = 0;
    rst_n = 1'b0;
    bus_write = 1'bx;
    bus_addr = 2'bxx;
    bus_wdata = 16'hxxxx;
    phase_ok = 1'bx;
    #100;
    count_unknowns("while reset is asserted");
    #20000;
    bus_write = 1'b0;
    bus_addr = 2'd2;
    bus_wdata = 16'h0000;
    phase_ok = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #100;
    count_unknowns("after reset");
    repeat (600) @(posedge ref_clk);
    count_unknowns("in band search");
    $display("logic.unknowns = %0d", unknowns);
    $finish;
  end

endmodule
