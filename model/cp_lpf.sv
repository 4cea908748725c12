// ==============================================================================
// cp_lpf.sv             Charge pump and loop filter, both modes
// ==============================================================================
`timescale 1ps / 1fs

module cp_lpf
  import mdll_params::*;
(
  input  logic       up,
  input  logic       dn,
  input  logic       cp_en,
  input  logic       inj_en,
  input  logic       vc_hold,
  input  logic       tick,
  input  logic       compared,
  input  real        e_k,
  input  logic [4:0] ndiv,
  input  real        k_t,
  output real        vctrl
);

  // State: q = c1 v1 + c2 v2 (v2 is vctrl, v1 the node between R and C1) and d = v2 - v1.
  // With a constant current i in, q grows as i t and d relaxes to i tau / c2, tau = R c1 c2 / (c1 + c2).
  real q;
  real d;
  real i_in;
  real t_last;
  real v_kick;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  function automatic real c_tot();
    return c1 + c2;
  endfunction

  function automatic real clamp(input real v);
    return (v < 0.0) ? 0.0 : (v > vdd) ? vdd : v;
  endfunction

  task automatic advance();
    real dt;
    real i_net;
    real tau;
    real d_inf;
    real v1;
    real v2;

    if (!loaded) return;
    dt = now() - t_last;
    t_last = now();
    i_net = i_in - i_leak;
    if (vc_hold) begin
      q = c_tot() * vmid();
      d = 0.0;
    end else begin
      q = q + i_net * dt;
      if (inj_en) begin
        d = 0.0;
      end else begin
        tau = r1 * c1 * c2 / c_tot();
        d_inf = i_net * tau / c2;
        d = d_inf + (d - d_inf) * $exp(-dt / tau);
      end
    end

    // the pump cannot drive either node past a rail
    v2 = clamp((q + c1 * d) / c_tot());
    v1 = clamp((q - c2 * d) / c_tot());
    q = c1 * v1 + c2 * v2;
    d = v2 - v1;
    vctrl = clamp(v2 + v_kick);
  endtask

  function automatic real pump_current();
    real i_cp_mode;
    i_cp_mode = inj_en ? i_cp : i_cp / cp_pll_div;
    if (!cp_en) return 0.0;
    return i_cp_mode * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
  endfunction

  initial begin
    q = 0.0;
    d = 0.0;
    i_in = 0.0;
    t_last = 0.0;
    v_kick = 0.0;
    vctrl = 0.0;
    wait (loaded);
    q = c_tot() * vmid();
    vctrl = vmid();
    t_last = now();
  end

  // exact charge: the state is brought up to date at every change of the pump current or the mode
  always @(up or dn or cp_en or inj_en or vc_hold) begin
    advance();
    i_in = pump_current();
    if (!inj_en || !cp_en || vc_hold) v_kick = 0.0;
    advance();
  end

  always @(tick) advance();

  // MDLL mode: the pump's charge lands on C2 first and moves the ring for one more cycle,
  // e[k+1] = (1 - g_c - g_p) e[k] + g_p e[k-1]
  always @(compared) begin
    if (inj_en && cp_en && !vc_hold) v_kick = g_p * e_k / (ndiv * k_t);
    else v_kick = 0.0;
    advance();
  end

endmodule
