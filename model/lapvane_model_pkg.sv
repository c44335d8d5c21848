// =============================================================================
// lapvane_model_pkg.sv    Loop filter equations of the real-number model
// =============================================================================

package lapvane_model_pkg;

  localparam real FS = 1.0e-15;

  // ---------------------------------------------------------------------------
  // Filter over one interval of constant pump current
  // ---------------------------------------------------------------------------
  //
  // R1 in series with C1, C2 in parallel, pump current i into vctrl (v2):
  //   Q  = C1 v1 + C2 v2,            dQ/dt = i
  //   vd = v2 - v1,                   dvd/dt = i / C2 - vd / tau
  //   tau = R1 C1 C2 / (C1 + C2),     vd_inf = i R1 C1 / (C1 + C2)
  //   v2 = (Q + C1 vd) / (C1 + C2),   v1 = (Q - C2 vd) / (C1 + C2)
  // With hold asserted vctrl is tied to vmid and C1 relaxes through R1.

  function automatic real filter_tau(input real r1, c1, c2);
    return r1 * c1 * c2 / (c1 + c2);
  endfunction

  function automatic void filter_state(input real r1, c1, c2, vmid, input bit held,
                              input real v1, v2, current, dt,
                              output real v1_out, v2_out);
    /* verilator no_inline_task */
    real csum, tau, vd_inf, vd, charge;
    if (held) begin
      v2_out = vmid;
      v1_out = vmid + (v1 - vmid) * $exp(-dt / (r1 * c1));
      return;
    end
    csum   = c1 + c2;
    tau    = filter_tau(r1, c1, c2);
    vd_inf = current * r1 * c1 / csum;
    vd     = vd_inf + (v2 - v1 - vd_inf) * $exp(-dt / tau);
    charge = c1 * v1 + c2 * v2 + current * dt;
    v2_out = (charge + c1 * vd) / csum;
    v1_out = (charge - c2 * vd) / csum;
  endfunction

  // integral of vctrl over [0, dt]
  function automatic real filter_integral(input real r1, c1, c2, vmid, input bit held,
                                          input real v1, v2, current, dt);
    /* verilator no_inline_task */
    real csum, tau, vd_inf;
    if (held) return vmid * dt;
    csum   = c1 + c2;
    tau    = filter_tau(r1, c1, c2);
    vd_inf = current * r1 * c1 / csum;
    return ((c1 * v1 + c2 * v2) * dt + 0.5 * current * dt * dt
            + c1 * (vd_inf * dt + (v2 - v1 - vd_inf) * tau * (1.0 - $exp(-dt / tau)))) / csum;
  endfunction

endpackage
