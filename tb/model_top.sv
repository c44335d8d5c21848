// =============================================================================
// model_top.sv    Real-number Lapvane loop around lapvane_ctrl
// =============================================================================

`timescale 1fs/1fs

module model_top;
  import lapvane_model_pkg::*;

  localparam int MAX_EDGES = 200000;

  // ---------------------------------------------------------------------------
  // Plusargs and parameters
  // ---------------------------------------------------------------------------

  string param_names[13] = '{"ref_hz", "n", "icp_up_a", "icp_dn_a", "r1_ohm", "c1_f", "c2_f",
                             "offset_s", "reset_s", "start_s", "vmid_v",
                             "window_low_v", "window_high_v"};
  real   params[string];

  // A value is a number and nothing else, so "1.6p" or "5e" is refused.
  function automatic bit parse_real(input string text, output real value);
    int count;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] inside {"0", "1", "2", "3", "4", "5", "6", "7", "8", "9",
                            "+", "-", ".", "e", "E"}))
        return 0;
    count = $sscanf(text, "%f", value);
    return count == 1;
  endfunction

  task automatic read_params(input string path);
    int fd, fields, line_number;
    string line, name, text, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot read the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      name = "";
      text = "";
      fields = $sscanf(line, "%s %s", name, text);
      if (fields < 1 || name.substr(0, 0) == "#") continue;
      if (fields != 2 || $sscanf(line, "%s %s %s", name, text, extra) == 3
          || !parse_real(text, value))
        $fatal(1, "model: %s line %0d is not 'name value'", path, line_number);
      if (!(name inside {param_names}))
        $fatal(1, "model: %s line %0d, unknown parameter %s", path, line_number, name);
      if (params.exists(name))
        $fatal(1, "model: %s line %0d, %s given twice", path, line_number, name);
      params[name] = value;
    end
    $fclose(fd);
    foreach (param_names[i])
      if (!params.exists(param_names[i]))
        $fatal(1, "model: %s lacks %s", path, param_names[i]);
  endtask

  function automatic real plus_real(input string name, input real fallback);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!parse_real(text, value)) $fatal(1, "model: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic real plus_required(input string name);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "model: +%s is missing", name);
    if (!parse_real(text, value)) $fatal(1, "model: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic string plus_string(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "model: +%s is missing", name);
    return text;
  endfunction

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  real  ref_period_s, ref_first_s, ref_jump_at_s, ref_jump_s, ref_stop_s;
  real  ref_scale_at_s, ref_scale, open_at_s;
  logic opened;
  real  offset_s, reset_s, start_s, icp_up_a, icp_dn_a;
  real  r1_ohm, c1_f, c2_f, vmid_v, vdd_v;
  logic ref_run, ref_stop_level;
  int   ratio;

  logic       ref_clk, div_clk, up, dn, phase_ok, running;
  int         crossings;
  logic       model_hold, model_cp_en, model_bias_en;
  logic [3:0] model_band;
  real        pump_a, target_cycles, fmin_hz, fmax_hz;
  real        seg_start_s, seg_v1, seg_v2, seg_a;
  logic       seg_held;
  int         seg_count;
  int         pfd_failures, filter_failures, vco_failures, divider_failures;

  // STATUS is read over the bus every reference cycle
  logic       locked, searching, cal_fail;
  logic [3:0] status_band;

  reference u_reference (
    .run(ref_run), .period_s(ref_period_s), .first_s(ref_first_s), .jump_at_s(ref_jump_at_s),
    .jump_s(ref_jump_s), .stop_s(ref_stop_s), .scale_at_s(ref_scale_at_s), .scale(ref_scale),
    .stop_level(ref_stop_level), .ref_clk(ref_clk));

  pfd u_pfd (
    .ref_clk(ref_clk), .div_clk(div_clk), .offset_s(offset_s), .reset_s(reset_s),
    .up(up), .dn(dn), .phase_ok(phase_ok), .failures(pfd_failures));

  cp u_cp (
    .up(up), .dn(dn), .en(model_cp_en), .hold(model_hold), .icp_up_a(icp_up_a),
    .icp_dn_a(icp_dn_a), .current_a(pump_a));

  loop_filter u_filter (
    .current_a(pump_a), .hold(model_hold), .r1_ohm(r1_ohm), .c1_f(c1_f), .c2_f(c2_f),
    .vmid_v(vmid_v), .vdd_v(vdd_v), .start_s(seg_start_s), .v1_v(seg_v1), .v2_v(seg_v2),
    .segment_a(seg_a), .segment_held(seg_held), .segment_count(seg_count),
    .failures(filter_failures));

  vco u_vco (
    .band(model_band), .bias_en(model_bias_en), .start_s(start_s), .r1_ohm(r1_ohm),
    .c1_f(c1_f), .c2_f(c2_f), .vmid_v(vmid_v), .segment_start_s(seg_start_s),
    .segment_v1(seg_v1), .segment_v2(seg_v2), .segment_a(seg_a), .segment_held(seg_held),
    .segment_count(seg_count), .target_cycles(target_cycles), .crossings(crossings),
    .running(running), .fmin_hz(fmin_hz), .fmax_hz(fmax_hz), .failures(vco_failures));

  divider u_divider (
    .crossings(crossings), .running(running), .ratio(ratio), .fmin_hz(fmin_hz), .fmax_hz(fmax_hz),
    .div_clk(div_clk), .target_cycles(target_cycles), .failures(divider_failures));

  // ---------------------------------------------------------------------------
  // Controller
  // ---------------------------------------------------------------------------

  logic        rst_n, bus_write;
  logic [1:0]  bus_addr;
  logic [15:0] bus_wdata, bus_rdata;
  logic [3:0]  ctrl_band;
  logic        ctrl_hold, ctrl_cp_en, ctrl_bias_en;
  logic [2:0]  flags;
  logic        step_mode;
  logic [3:0]  step_band;

  lapvane_ctrl u_ctrl (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .bus_addr(bus_addr),
    .bus_wdata(bus_wdata), .bus_write(bus_write), .bus_rdata(bus_rdata), .band(ctrl_band),
    .hold(ctrl_hold), .cp_en(ctrl_cp_en), .bias_en(ctrl_bias_en), .phase_ok(phase_ok),
    .flags(flags));

  // the step mode drives the analog side directly
  assign model_band    = step_mode ? step_band : ctrl_band;
  assign model_hold    = step_mode ? 1'b0 : ctrl_hold;
  assign model_cp_en   = (step_mode || ctrl_cp_en) && !opened;
  assign model_bias_en = step_mode ? 1'b1 : ctrl_bias_en;

  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_STATUS = 2'd2;

  // bus_rdata holds the register addressed at the last edge
  logic [1:0]  read_addr = ADDR_STATUS;
  logic [15:0] status = '0;

  always @(posedge ref_clk) read_addr <= bus_addr;

  always_latch
    if (read_addr == ADDR_STATUS) status = bus_rdata;

  assign locked      = status[0];
  assign searching   = status[1];
  assign cal_fail    = status[2];
  assign status_band = status[7:4];

  // one register write, between reference edges
  task automatic bus_write_at(input real when_s, input logic [1:0] address,
                              input logic [15:0] data);
    #(when_s / FS - $realtime);
    @(negedge ref_clk);
    bus_addr  = address;
    bus_wdata = data;
    bus_write = 1'b1;
    @(negedge ref_clk);
    bus_write = 1'b0;
    bus_addr  = ADDR_STATUS;
    if (trace) $display("trace %0.4f write address=%0d data=%0d", $realtime * FS * 1e6, address, data);
  endtask

  // ---------------------------------------------------------------------------
  // Edge records
  // ---------------------------------------------------------------------------

  real ref_edges[MAX_EDGES];
  real div_edges[MAX_EDGES];
  int  ref_count, div_count;

  always @(posedge ref_clk) begin
    if (ref_count < MAX_EDGES) ref_edges[ref_count] = $realtime * FS;
    ref_count++;
  end

  always @(posedge div_clk) begin
    if (div_count < MAX_EDGES) div_edges[div_count] = $realtime * FS;
    div_count++;
  end

  // Lock point inside the table. A reference edge's sample is judged one
  // cycle later, once the detector has reported on the pulse around it, and
  // only after four cycles without a miss so that the kick of a long pulse
  // has decayed.
  int         good_cycles = 0;
  bit         sample_valid = 1'b0;
  real        sample_v, sample_s;
  logic [3:0] sample_band;

  always @(posedge ref_clk) begin
    #(50e-12 / FS);
    good_cycles = phase_ok ? good_cycles + 1 : 0;
    if (sample_valid && good_cycles >= 4) u_vco.check_table(sample_v, sample_band, sample_s);
    sample_valid = (step_mode || locked) && running;
    sample_s = $realtime * FS;
    sample_v = u_filter.vctrl_at(sample_s);
    sample_band = model_band;
  end

  function automatic int assertion_count();
    return pfd_failures + filter_failures + vco_failures + divider_failures;
  endfunction

  // ---------------------------------------------------------------------------
  // Runs
  // ---------------------------------------------------------------------------

  string mode, path;
  bit    trace;

  task automatic finish_run();
    $display("model.assertions = %0d", assertion_count());
    $finish;
  endtask

  real step_limit_s;

  task automatic run_step();
    int   cycles, fd;
    real  band_code, vctrl, step_s, first_div_s;
    string errors_path;

    band_code = plus_required("band");
    if (band_code < 0.0 || band_code > 15.0 || band_code != $floor(band_code))
      $fatal(1, "model: +band must be a code from 0 to 15");
    step_band = 4'(int'(band_code));
    vctrl = plus_required("vctrl");
    step_s = plus_required("step_s");
    cycles = int'(plus_required("cycles"));
    if (cycles < 1 || cycles >= MAX_EDGES) $fatal(1, "model: +cycles must be 1 to %0d", MAX_EDGES - 1);
    errors_path = plus_string("errors");

    // Both capacitors start at vctrl and the divider is aligned, so the first
    // divided edge falls after ratio tank cycles at the preset frequency.
    u_filter.preset(vctrl);
    u_divider.align();
    #1;
    first_div_s = u_vco.phase_time_s + (ratio - u_vco.phase_cycles) / u_vco.tank_hz(step_band, vctrl);
    ref_first_s = first_div_s - step_s;
    if (ref_first_s <= 2 * FS) $fatal(1, "model: +step_s leaves no time before the first edge");
    ref_run = 1'b1;

    // a loop that loses its divided edges must not hang the run
    step_limit_s = ref_first_s + (cycles + 16) * ref_period_s;
    fork
      begin
        #(step_limit_s / FS);
        $fatal(1, "model: %0d divided edges in %0d reference cycles", div_count, ref_count);
      end
    join_none
    wait (ref_count >= cycles && div_count >= cycles);
    fd = $fopen(errors_path, "w");
    if (fd == 0) $fatal(1, "model: cannot write %s", errors_path);
    for (int k = 0; k < cycles; k++)
      $fdisplay(fd, "%0d %0.6f", k + 1, (div_edges[k] - ref_edges[k]) * 1e12);
    $fclose(fd);
    finish_run();
  endtask

  task automatic run_powerup();
    real time_s, reset_at_s, reset_length_s, write_at_s;
    logic [15:0] write_data;

    time_s         = plus_real("time_s", 40e-6);
    ref_first_s    = plus_real("ref_first_s", 1e-9);
    reset_at_s     = plus_real("rst_at_s", 0.0);
    reset_length_s = plus_real("rst_len_s", 20e-9);
    write_at_s     = plus_real("write_at_s", 0.0);
    write_data     = 16'(int'(plus_real("write_ctrl", 0.0)));

    u_filter.preset(0.0);
    u_divider.align();
    ref_run = 1'b1;
    #(20e-9 / FS);
    rst_n = 1'b1;

    if (reset_at_s > 0.0)
      fork
        begin
          #((reset_at_s / FS) - $realtime);
          rst_n = 1'b0;
          if (trace) $display("trace %0.4f reset", $realtime * FS * 1e6);
          #(reset_length_s / FS);
          rst_n = 1'b1;
        end
      join_none

    if (write_at_s > 0.0)
      fork
        bus_write_at(write_at_s, ADDR_CTRL, write_data);
      join_none

    #(time_s / FS - $realtime);
    if (lock_s >= 0.0) $display("model.lock_us = %0.4f", lock_s * 1e6);
    else               $display("model: no lock within %0.2f us", time_s * 1e6);
    $display("model.band = %0d", status_band);
    $display("model.cal_fail = %0d", cal_fail);
    if (trace) $display("trace %0.4f end vctrl=%0.4f", $realtime * FS * 1e6,
                        u_filter.vctrl_at($realtime * FS));
    finish_run();
  endtask

  // first lock after power-up
  real lock_s = -1.0;

  always @(posedge locked)
    if (lock_s < 0.0) lock_s = $realtime * FS;

  // status changes for the logic bench
  always @(locked, searching, cal_fail, status_band, model_hold)
    if (trace && !step_mode)
      $display("trace %0.4f status locked=%0d searching=%0d cal_fail=%0d band=%0d hold=%0d vctrl=%0.4f",
               $realtime * FS * 1e6, locked, searching, cal_fail, status_band, model_hold,
               u_filter.vctrl_at($realtime * FS));

  initial begin
    int status;

    // every block sets its own start first
    #1;
    ref_run = 1'b0;
    opened = 1'b0;
    rst_n = 1'b0;
    bus_write = 1'b0;
    bus_addr = ADDR_STATUS;
    bus_wdata = '0;
    step_mode = 1'b0;
    step_band = '0;
    ref_count = 0;
    div_count = 0;

    read_params(plus_string("params"));
    path = plus_string("vco");
    u_vco.load(path, status);
    if (status != 0) $fatal(1, "model: the oscillator table %s cannot be used", path);
    mode = plus_string("mode");
    trace = $test$plusargs("trace");

    ref_period_s   = 1.0 / params["ref_hz"];
    ratio          = int'(params["n"]);
    icp_up_a       = params["icp_up_a"];
    icp_dn_a       = params["icp_dn_a"];
    r1_ohm         = params["r1_ohm"];
    c1_f           = params["c1_f"];
    c2_f           = params["c2_f"];
    offset_s       = params["offset_s"];
    reset_s        = params["reset_s"];
    start_s        = params["start_s"];
    vmid_v         = params["vmid_v"];
    vdd_v          = plus_real("vdd", 1.2);
    ref_jump_at_s  = plus_real("ref_jump_at_s", 0.0);
    ref_jump_s     = plus_real("ref_jump_s", 0.0);
    ref_stop_s     = plus_real("ref_stop_s", 0.0);
    ref_stop_level = plus_real("ref_stop_level", 0.0) > 0.5;
    ref_scale_at_s = plus_real("ref_scale_at_s", 0.0);
    ref_scale      = plus_real("ref_scale", 1.0);
    open_at_s      = plus_real("open_at_s", -1.0);
    if (ref_scale <= 0.0) $fatal(1, "model: +ref_scale must be positive");
    ref_first_s    = 1e-9;
    if (ratio < 1 || r1_ohm <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0 || params["ref_hz"] <= 0.0)
      $fatal(1, "model: n, ref_hz, r1_ohm, c1_f and c2_f must be positive");

    // the pump stays off from open_at_s, and vctrl keeps its charge
    if (open_at_s >= 0.0)
      fork
        begin
          if (open_at_s / FS > $realtime) #(open_at_s / FS - $realtime);
          opened = 1'b1;
        end
      join_none

    if (mode == "step") begin
      step_mode = 1'b1;
      start_s = 0.0;
      run_step();
    end else if (mode == "powerup") begin
      run_powerup();
    end else begin
      $fatal(1, "model: +mode must be powerup or step, not %s", mode);
    end
  end

endmodule
