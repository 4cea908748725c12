// ==============================================================================
// mdll_model.sv         Behavioural MDLL around the control logic
// ==============================================================================
`timescale 1ps / 1fs

module mdll_model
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
  output logic       fb,
  output real        vctrl,
  output real        e_k,
  output int         edge_errors,
  output int         start_errors
);

  logic fb_own;
  logic sel;
  logic fbg;
  logic up;
  logic dn;
  logic compared;
  real  period;
  real  k_t;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "mdll_model: no +params=FILE");
    load(path);
  end

  ring u_ring (
    .ref_clk(ref_clk), .sel(sel), .band(band), .trim(trim), .vctrl(vctrl), .temp(temp),
    .fb(fb), .fb_own(fb_own), .period(period), .k_t(k_t)
  );

  divider u_div (
    .fb(fb), .fb_own(fb_own), .ref_clk(ref_clk), .ndiv(ndiv), .rstb(rstb_div), .inj_en(inj_en),
    .period(period), .sel(sel), .fbg(fbg), .edge_errors(edge_errors), .start_errors(start_errors)
  );

  pfd u_pfd (
    .refg(ref_clk), .fbg(fbg), .en(cp_en), .up(up), .dn(dn), .e_k(e_k), .compared(compared),
    .pe_early(pe_early), .pe_late(pe_late)
  );

  cp_lpf u_cp_lpf (
    .up(up), .dn(dn), .cp_en(cp_en), .inj_en(inj_en), .vc_hold(vc_hold), .tick(fb),
    .compared(compared), .e_k(e_k), .ndiv(ndiv), .k_t(k_t), .vctrl(vctrl)
  );

  wincmp u_cmp (.vctrl(vctrl), .hi(cmp_hi), .lo(cmp_lo));

  fcnt u_fcnt (.fb(fb), .cnt_en(cnt_en), .rst(cnt_rst), .c(c), .ovf(ovf));

  // MDLL-mode correction per cycle at the present operating point, g_c = N I_cp K_T / C_tot
  function automatic real g_c();
    return ndiv * i_cp * k_t / (c1 + c2);
  endfunction

endmodule
