// ==============================================================================
// model_tb.sv           Lock from reset with the DCC, fitted model
// ==============================================================================
`timescale 1ps / 1fs

module model_tb;
  import mdll_params::*;

  localparam real US = 1e6;             // ps
  localparam real T_REF_PS = 4000.0;
  localparam real LOCK_LIMIT_US = 4.0;
  localparam real HOLD_US = 1.0;
  localparam real RUN_LIMIT_US = 8.0;
  localparam real WIRE_PS = 50.0;       // logic flop to analog block

  // ------------------------------------------------------------------------------
  // reference
  // ------------------------------------------------------------------------------
  logic ref_clk = 1'b0;

  initial begin
    #(T_REF_PS / 2.0);
    forever begin
      ref_clk = 1'b1;
      #(T_REF_PS / 2.0);
      ref_clk = 1'b0;
      #(T_REF_PS / 2.0);
    end
  end

  // ------------------------------------------------------------------------------
  // logic, model and DCC
  // ------------------------------------------------------------------------------
  logic       rst_n = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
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
  logic [8:0] c;
  logic       ovf;
  logic       cmp_hi;
  logic       cmp_lo;
  logic       pe_early;
  logic       pe_late;
  logic       fb;
  real        vctrl;
  real        e_k;
  real        temp;
  int         edge_errors;
  int         start_errors;
  logic       dcc_run = 1'b0;
  real        duty_in;
  real        vcont;
  real        duty_out;
  real        dcc_settled_at;

  logic [3:0] band_a;
  logic [5:0] trim_a;
  logic [4:0] ndiv_a;
  logic       cnt_en_a;
  logic       cnt_rst_a;
  logic       rstb_div_a;
  logic       inj_en_a;
  logic       vc_hold_a;
  logic       cp_en_a;

  assign #(WIRE_PS) band_a = band;
  assign #(WIRE_PS) trim_a = trim;
  assign #(WIRE_PS) ndiv_a = ndiv;
  assign #(WIRE_PS) cnt_en_a = cnt_en;
  assign #(WIRE_PS) cnt_rst_a = cnt_rst;
  assign #(WIRE_PS) rstb_div_a = rstb_div;
  assign #(WIRE_PS) inj_en_a = inj_en;
  assign #(WIRE_PS) vc_hold_a = vc_hold;
  assign #(WIRE_PS) cp_en_a = cp_en;

  mdll_ctrl u_ctrl (
    .clk_ref(ref_clk), .rst_n(rst_n), .c(c), .ovf(ovf), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
    .pe_early(pe_early), .pe_late(pe_late), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .trim(trim), .ndiv(ndiv), .cnt_en(cnt_en), .cnt_rst(cnt_rst), .rstb_div(rstb_div),
    .inj_en(inj_en), .vc_hold(vc_hold), .cp_en(cp_en), .locked(locked), .search_fail(search_fail),
    .trim_sat(trim_sat)
  );

  mdll_model u_model (
    .ref_clk(ref_clk), .band(band_a), .trim(trim_a), .ndiv(ndiv_a), .cnt_en(cnt_en_a),
    .cnt_rst(cnt_rst_a), .rstb_div(rstb_div_a), .inj_en(inj_en_a), .vc_hold(vc_hold_a),
    .cp_en(cp_en_a), .temp(temp), .c(c), .ovf(ovf), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
    .pe_early(pe_early), .pe_late(pe_late), .fb(fb), .vctrl(vctrl), .e_k(e_k),
    .edge_errors(edge_errors), .start_errors(start_errors)
  );

  dcc u_dcc (
    .tick(ref_clk), .run(dcc_run), .duty_in(duty_in), .vcont(vcont), .duty_out(duty_out),
    .settled_at(dcc_settled_at)
  );

  // ------------------------------------------------------------------------------
  // checks
  // ------------------------------------------------------------------------------
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("CHECK FAIL lock: %s (at %0.3f us)", what, $realtime / US);
    end
  endtask

  int  unlocks = 0;
  bit  was_locked = 1'b0;
  always @(locked) begin
    if (was_locked && locked !== 1'b1) unlocks++;
    was_locked = locked === 1'b1;
  end

  task automatic reg_write(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    addr = a;
    wdata = d;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  // ------------------------------------------------------------------------------
  // reset to lock
  // ------------------------------------------------------------------------------
  initial begin
    int n;
    real t_release;
    real t_locked;
    real mdll_us;
    real dcc_us;
    int n_errors;
    logic [31:0] n_word;

    if (!$value$plusargs("ndiv=%d", n)) $fatal(1, "model_tb: no +ndiv=N");
    if (!$value$plusargs("duty_in=%f", duty_in)) $fatal(1, "model_tb: no +duty_in=D");
    if (!$value$plusargs("temp=%f", temp)) $fatal(1, "model_tb: no +temp=C");
    wait (loaded);
    if (dcc_n == 0) $fatal(1, "model_tb: the parameter file has no DCC");

    // reset; NDIV is written with the enable off and takes effect when it is set again
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    dcc_run = 1'b1;
    t_release = $realtime;
    if (n != 16) begin
      repeat (2) @(posedge ref_clk);
      reg_write(3'd0, 8'h02);
      n_word = n;
      reg_write(3'd1, n_word[7:0]);
      reg_write(3'd0, 8'h03);
    end

    t_locked = -1.0;
    while ($realtime < t_release + RUN_LIMIT_US * US && t_locked < 0.0) begin
      @(posedge ref_clk);
      if (locked === 1'b1) t_locked = $realtime;
    end
    check(t_locked > 0.0, "no lock");
    check(search_fail === 1'b0, "search_fail");
    mdll_us = (t_locked > 0.0) ? (t_locked - t_release) / US : RUN_LIMIT_US;

    // held, with no edge lost or added, and the DCC settled by the end
    n_errors = edge_errors;
    #(HOLD_US * US);
    check(locked === 1'b1 && unlocks == 0, "lock not held");
    check(edge_errors == n_errors && edge_errors == 0, $sformatf("%0d missing or extra edges", edge_errors));
    check(start_errors == 0, $sformatf("%0d divider releases with ref high", start_errors));
    check(e_k < 10e-12 && e_k > -10e-12, $sformatf("e_k %0.2f ps in lock", e_k * 1e12));
    check(dcc_settled_at >= 0.0, $sformatf("DCC not settled: duty %0.3f %%", duty_out * 100.0));
    dcc_us = (dcc_settled_at >= 0.0) ? (dcc_settled_at * 1e12 - t_release) / US : RUN_LIMIT_US + HOLD_US;
    check(mdll_us <= LOCK_LIMIT_US && dcc_us <= LOCK_LIMIT_US,
          $sformatf("lock after %0.3f us, DCC settled after %0.3f us", mdll_us, dcc_us));
    $display("RESULT lock lock_us=%0.4f mdll_us=%0.4f dcc_us=%0.4f edge_errors=%0d failures=%0d band=%0d trim=%0d duty=%0.4f",
             (mdll_us > dcc_us) ? mdll_us : dcc_us, mdll_us, dcc_us, edge_errors, failures, band, trim,
             duty_out * 100.0);
    $finish;
  end

endmodule
