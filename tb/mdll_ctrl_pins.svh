// ==============================================================================
// mdll_ctrl_pins.svh    mdll_ctrl's outputs and instance
// ==============================================================================
// The including module declares ref_clk and mdll_ctrl's inputs before the include.

logic [7:0] rdata;
logic [3:0] band;
logic [5:0] trim;
logic [4:0] ndiv;
logic       cnt_en;
logic       cnt_rst;
logic       rstb_div;
logic       inj_en;
logic       vc_hold;
logic       cp_en;
logic       locked;
logic       search_fail;
logic       trim_sat;

mdll_ctrl u_ctrl (
  .clk_ref(ref_clk), .rst_n(rst_n), .c(c), .ovf(ovf), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
  .pe_early(pe_early), .pe_late(pe_late), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
  .band(band), .trim(trim), .ndiv(ndiv), .cnt_en(cnt_en), .cnt_rst(cnt_rst), .rstb_div(rstb_div),
  .inj_en(inj_en), .vc_hold(vc_hold), .cp_en(cp_en), .locked(locked), .search_fail(search_fail),
  .trim_sat(trim_sat)
);
