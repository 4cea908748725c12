// ==============================================================================
// mdll_cycle.sv         The MDLL a reference cycle at a time, for long runs
// ==============================================================================
`timescale 1ps / 1fs

// The same ring surface, pump, filter, comparator and counter as mdll_model, stepped at each ref rising
// edge over the cycle that edge ends. Codes and controls are read as the logic set them at the edge
// before; a trim or band change reaches the ring WIRE_S after that edge, so the first WIRE_S of the cycle
// runs at the old codes.
module mdll_cycle
  import mdll_params::*;
(
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic [5:0] trim,
  input  logic [4:0] ndiv,
  input  logic       cnt_en,
  input  logic       cnt_rst,
  input  logic       rstb_div,
  input  logic       inj_en,
  input  logic       vc_hold,
  input  logic       cp_en,
  input  real        temp,
  output logic [8:0] c,
  output logic       ovf,
  output logic       cmp_hi,
  output logic       cmp_lo,
  output logic       pe_early,
  output logic       pe_late,
  output real        vctrl,
  output real        e_k,
  output logic       compared,
  output int         edge_errors,
  output int         ring_edges
);

  localparam real WIRE_S = 50e-12;

  real  t_last;
  real  v1;                 // on C1
  real  v2;                 // vctrl, on C2
  real  v_kick;
  real  acc;                // ring cycles counted while cnt_en
  real  e;
  real  g_last;             // the ring's gap at the last edge, less inj_g0
  logic running;
  logic armed;
  logic [3:0] band_last;
  logic [5:0] trim_last;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  function automatic real clamp(input real v);
    return (v < 0.0) ? 0.0 : (v > vdd) ? vdd : v;
  endfunction

  initial begin
    t_last = 0.0;
    v1 = 0.0;
    v2 = 0.0;
    v_kick = 0.0;
    acc = 0.0;
    e = 0.0;
    g_last = 0.0;
    running = 1'b0;
    armed = 1'b0;
    c = '0;
    ovf = 1'b0;
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
    pe_early = 1'b0;
    pe_late = 1'b0;
    vctrl = 0.0;
    e_k = 0.0;
    compared = 1'b0;
    edge_errors = 0;
    ring_edges = 0;
    band_last = 4'd8;
    trim_last = 6'd32;
    wait (loaded);
    v1 = vmid();
    v2 = vmid();
    vctrl = vmid();
    t_last = now();
  end

  always @(posedge ref_clk) begin
    real t;
    real f_a;
    real f_b;
    real cycles;
    real n;
    real u;
    real i_pll;
    real ct;
    real tau;
    real decay;
    real vc;
    real d;
    real v_avg;
    real q;
    real g;
    int  k;

    if (loaded && !$isunknown(band) && !$isunknown(trim)) begin
      t = now() - t_last;
      t_last = now();
      n = real'({27'd0, ndiv});
      ct = c1 + c2;
      // one evaluation of the surface a cycle unless a code changed at the last edge
      f_b = ring_freq(band, trim, clamp(v2 + v_kick), temp);
      f_a = (band == band_last && trim == trim_last) ? f_b : ring_freq(band_last, trim_last, clamp(v2 + v_kick), temp);

      if (vc_hold || !cp_en) begin
        // vctrl held at vmid; the ring runs free
        v1 = vmid();
        v2 = vmid();
        v_kick = 0.0;
        cycles = f_a * WIRE_S + f_b * (t - WIRE_S);
        e = 0.0;
      end else if (inj_en && running) begin
        // injected at the last edge: the N-th edge's gap to this one, with the share of the last gap that the
        // injection kept, and the skew the PFD sees
        u = WIRE_S + (n - f_a * WIRE_S) / f_b;
        g = u - t + inj_b * g_last;
        g_last = g - inj_g0;
        e = inj_g0 + (1.0 + inj_a) * g_last;
        if (e > 0.5 / f_b || e < -0.5 / f_b) edge_errors++;
        cycles = n;
        compared = ~compared;

        // the pump's charge for this skew lands on C2 and reaches C1 through the bypass (tau_b); the ring
        // runs the next cycle at vctrl's mean over it, the settled level plus the excess that decays
        q = cp_charge(e);
        v2 = clamp(v2 + (q - i_leak * t) / ct);
        v1 = v2;
        tau = r_byp * c1 * c2 / ct;
        v_kick = (tau > 0.0) ? (q / c2) * (c1 / ct) * tau * (1.0 - $exp(-t / tau)) / t : 0.0;
        if (g_p != 0.0) v_kick = v_kick + g_p * e / (n * ring_kt(band, trim, v2, temp));
      end else begin
        // PLL mode: C2 shares the last edge's charge with C1 through R over the cycle; the ring runs at
        // the cycle's mean vctrl, and fb falls behind by the cycles it missed
        tau = r1 * c1 * c2 / ct;
        decay = $exp(-t / tau);
        vc = (c1 * v1 + c2 * v2) / ct;
        d = v2 - v1;
        v_avg = clamp(vc + (c1 / ct) * d * tau * (1.0 - decay) / t);
        f_b = ring_freq(band, trim, v_avg, temp);
        f_a = (band == band_last && trim == trim_last) ? f_b : ring_freq(band_last, trim_last, v_avg, temp);
        cycles = f_a * WIRE_S + f_b * (t - WIRE_S);
        v2 = clamp(vc + (c1 / ct) * d * decay);
        v1 = clamp(vc - (c2 / ct) * d * decay);
        if (running) begin
          e = e + (n - cycles) / f_b;
          compared = ~compared;
          i_pll = i_cp / cp_pll_div;
          v2 = clamp(v2 + (i_pll * e - i_leak * t) / c2);
        end
        v_kick = 0.0;
      end

      // divider restart: the ref edge after rstb_div rises is edge 0
      if (!inj_en || vc_hold || !cp_en) g_last = 0.0;
      if (!rstb_div) begin
        running = 1'b0;
        armed = 1'b0;
        e = 0.0;
        g_last = 0.0;
      end else if (!running && !armed) begin
        armed = 1'b1;
      end else if (armed) begin
        armed = 1'b0;
        running = 1'b1;
        e = 0.0;
      end

      // count of fb / 4
      ring_edges = ring_edges + int'(cycles);
      if (cnt_rst) acc = 0.0;
      else if (cnt_en) acc = acc + cycles;
      k = int'($floor(acc / 4.0));
      c = k[8:0];
      ovf = k > 511;

      vctrl = v2;
      e_k = e;
      if (vctrl > vh() + hyst / 2.0) cmp_hi = 1'b1;
      else if (vctrl < vh() - hyst / 2.0) cmp_hi = 1'b0;
      if (vctrl < vl() - hyst / 2.0) cmp_lo = 1'b1;
      else if (vctrl > vl() + hyst / 2.0) cmp_lo = 1'b0;
      pe_early <= #1 cp_en && running && (e < -pe_window);
      pe_late <= #1 cp_en && running && (e > pe_window);

      band_last = band;
      trim_last = trim;
    end
  end

endmodule
