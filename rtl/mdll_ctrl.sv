// ==============================================================================
// mdll_ctrl.sv          MDLL control logic, clocked by ref
// ==============================================================================

module mdll_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic [8:0] c,
  input  logic       ovf,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       pe_early,
  input  logic       pe_late,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [5:0] trim,
  output logic [4:0] ndiv,
  output logic       cnt_en,
  output logic       cnt_rst,
  output logic       rstb_div,
  output logic       inj_en,
  output logic       vc_hold,
  output logic       cp_en,
  output logic       locked,
  output logic       search_fail,
  output logic       trim_sat
);

  logic       rst_meta;
  logic       rst_sync_n;
  logic       hi_s;
  logic       lo_s;
  logic       early_s;
  logic       late_s;
  logic       enable;
  logic       auto_relock;
  logic       band_ovr;
  logic       trim_ovr;
  logic [4:0] ndiv_reg;
  logic [3:0] band_reg;
  logic [5:0] trim_reg;
  logic       search_start;
  logic       search_done;
  logic [3:0] search_band;
  logic       count_done;
  logic [9:0] count;
  logic [8:0] target;
  logic       restart;
  logic       mdll_mode;
  logic [1:0] retries;
  logic       lol;
  logic       lock_timeout;

  // reset: asserted at once, released on a ref edge
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // comparator and phase window flags
  sync2 u_sync_hi    (.clk(clk_ref), .rst_n(rst_sync_n), .d(cmp_hi),   .q(hi_s));
  sync2 u_sync_lo    (.clk(clk_ref), .rst_n(rst_sync_n), .d(cmp_lo),   .q(lo_s));
  sync2 u_sync_early (.clk(clk_ref), .rst_n(rst_sync_n), .d(pe_early), .q(early_s));
  sync2 u_sync_late  (.clk(clk_ref), .rst_n(rst_sync_n), .d(pe_late),  .q(late_s));

  regs u_regs (
    .clk(clk_ref), .rst_n(rst_sync_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .trim(trim), .locked(locked), .search_fail(search_fail), .trim_sat(trim_sat),
    .lol(lol), .lock_timeout(lock_timeout), .retries(retries), .enable(enable),
    .auto_relock(auto_relock), .band_ovr(band_ovr), .trim_ovr(trim_ovr), .ndiv_reg(ndiv_reg),
    .band_reg(band_reg), .trim_reg(trim_reg)
  );

  seq u_seq (
    .clk(clk_ref), .rst_n(rst_sync_n), .enable(enable), .auto_relock(auto_relock),
    .band_ovr(band_ovr), .band_reg(band_reg), .ndiv_reg(ndiv_reg), .c(c), .ovf(ovf),
    .cmp_hi(hi_s), .cmp_lo(lo_s), .pe_early(early_s), .pe_late(late_s), .search_band(search_band),
    .search_done(search_done), .lol(lol),
    .locked(locked), .search_start(search_start), .count_done(count_done), .count(count), .target(target),
    .restart(restart), .mdll_mode(mdll_mode), .retries(retries), .band(band), .ndiv(ndiv),
    .cnt_en(cnt_en), .cnt_rst(cnt_rst), .rstb_div(rstb_div), .inj_en(inj_en), .vc_hold(vc_hold),
    .cp_en(cp_en), .search_fail(search_fail), .lock_timeout(lock_timeout)
  );

  band_search u_band_search (
    .clk(clk_ref), .rst_n(rst_sync_n), .start(search_start), .count_done(count_done && !mdll_mode),
    .count(count), .target(target), .band(search_band), .done(search_done)
  );

  lock_det u_lock_det (
    .clk(clk_ref), .rst_n(rst_sync_n), .active(mdll_mode), .count_done(count_done), .count(count),
    .target(target), .pe_early(early_s), .pe_late(late_s), .cmp_hi(hi_s), .cmp_lo(lo_s),
    .locked(locked), .lol(lol)
  );

  drift u_drift (
    .clk(clk_ref), .rst_n(rst_sync_n), .restart(restart), .active(mdll_mode), .trim_ovr(trim_ovr),
    .trim_reg(trim_reg), .cmp_hi(hi_s), .cmp_lo(lo_s), .trim(trim), .trim_sat(trim_sat)
  );

endmodule
