// ==============================================================================
// model_tb.sv           Lock from reset with the DCC, fitted model; +worst: the longest sequence
// ==============================================================================
`timescale 1ps / 1fs

module model_tb;
  import mdll_params::*;

  localparam real US            = 1e6;  // ps
  localparam real LOCK_LIMIT_US = 4.0;
  localparam real HOLD_US       = 1.0;
  localparam real RUN_LIMIT_US  = 8.0;

  // ------------------------------------------------------------------------------
  // reference, logic, model and DCC
  // ------------------------------------------------------------------------------
  real        temp;
  logic       dcc_run = 1'b0;
  real        duty_in;
  real        vcont;
  real        duty_out;
  real        dcc_settled_at;

  `include "mdll_harness.svh"
  `include "mdll_model_wiring.svh"

  dcc u_dcc (
    .tick(ref_clk), .run(dcc_run), .duty_in(duty_in), .vcont(vcont), .duty_out(duty_out),
    .settled_at(dcc_settled_at)
  );

  // ------------------------------------------------------------------------------
  // checks
  // ------------------------------------------------------------------------------
  int  unlocks    = 0;
  bit  was_locked = 1'b0;
  always @(locked) begin
    if (was_locked && locked !== 1'b1) unlocks++;
    was_locked = locked === 1'b1;
  end

  // ------------------------------------------------------------------------------
  // +worst: both band retries and every PLL mode at its ceiling
  // ------------------------------------------------------------------------------
  // The logic's inputs as the worst case reads them: the window flags late through every PLL mode, so none
  // hands over early; cmp_lo up through the first PLL mode and cmp_hi through the second, so the band steps
  // down and back and the third PLL mode runs on the searched band.
  bit worst      = 1'b0;
  int pll_modes  = 0;
  int pll_len[$];
  real pll_e[$];
  int pll_run    = 0;
  always @(negedge ref_clk) begin
    if (worst && u_ctrl.u_seq.state_next == u_ctrl.u_seq.PLL) begin
      if (pll_run == 0 && u_ctrl.u_seq.state != u_ctrl.u_seq.PLL) pll_modes++;
      force pe_late = 1'b1;
      if (pll_modes == 1) force cmp_lo = 1'b1;
      if (pll_modes == 2) force cmp_hi = 1'b1;
    end else begin
      release pe_late;
      release cmp_lo;
      release cmp_hi;
    end
    if (u_ctrl.u_seq.state == u_ctrl.u_seq.PLL) begin
      pll_run++;
    end else if (pll_run > 0) begin
      pll_len.push_back(pll_run);
      pll_e.push_back(e_k);
      pll_run = 0;
    end
  end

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

    case_name = "lock";
    if (!$value$plusargs("ndiv=%d", n)) $fatal(1, "model_tb: no +ndiv=N");
    if (!$value$plusargs("duty_in=%f", duty_in)) $fatal(1, "model_tb: no +duty_in=D");
    if (!$value$plusargs("temp=%f", temp)) $fatal(1, "model_tb: no +temp=C");
    worst = $test$plusargs("worst");
    if (worst) case_name = "worst";
    wait (loaded);
    if (dcc_n == 0) $fatal(1, "model_tb: the parameter file has no DCC");

    // reset; NDIV is written with the enable off and takes effect when it is set again
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n     = 1'b1;
    dcc_run   = 1'b1;
    t_release = $realtime;
    set_ndiv(n);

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
    if (worst) begin
      check(u_ctrl.retries == 2, $sformatf("%0d band retries", u_ctrl.retries));
      check(pll_len.size() == 3, $sformatf("%0d PLL modes", pll_len.size()));
      foreach (pll_len[i])
        check(pll_len[i] == u_ctrl.u_seq.PLL_MAX, $sformatf("PLL mode of %0d cycles", pll_len[i]));
      $display("RESULT worst lock_us=%0.4f mdll_us=%0.4f dcc_us=%0.4f pll_modes=%0d retries=%0d",
               (mdll_us > dcc_us) ? mdll_us : dcc_us, mdll_us, dcc_us, pll_len.size(), u_ctrl.retries,
               " edge_errors=%0d failures=%0d", edge_errors, failures);
      $finish;
    end
    $display("RESULT lock lock_us=%0.4f mdll_us=%0.4f dcc_us=%0.4f edge_errors=%0d failures=%0d band=%0d trim=%0d duty=%0.4f",
             (mdll_us > dcc_us) ? mdll_us : dcc_us, mdll_us, dcc_us, edge_errors, failures, band, trim,
             duty_out * 100.0, " pll_cycles=%0d pll_e_ps=%0.2f", pll_len.size() > 0 ? pll_len[pll_len.size() - 1] : 0,
             pll_e.size() > 0 ? pll_e[pll_e.size() - 1] * 1e12 : 0.0);
    $finish;
  end

endmodule
