// ==============================================================================
// model_tb.sv           Lock from reset with the DCC, fitted model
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
    $display("RESULT lock lock_us=%0.4f mdll_us=%0.4f dcc_us=%0.4f edge_errors=%0d failures=%0d band=%0d trim=%0d duty=%0.4f",
             (mdll_us > dcc_us) ? mdll_us : dcc_us, mdll_us, dcc_us, edge_errors, failures, band, trim,
             duty_out * 100.0);
    $finish;
  end

endmodule
