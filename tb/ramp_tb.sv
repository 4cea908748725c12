// ==============================================================================
// ramp_tb.sv            Lock held through the temperature ramp
// ==============================================================================
`timescale 1ps / 1fs

module ramp_tb;
  import mdll_params::*;

  localparam real US             = 1e6;    // ps
  localparam real LOCK_LIMIT_US  = 4.0;
  localparam real T_COLD         = -40.0;
  localparam real T_HOT          = 105.0;
  localparam real PHASE_LIMIT_PS = 20.0;

  logic       compared;
  real        temp = T_COLD;
  int         ring_edges;

  `include "mdll_harness.svh"

  mdll_cycle u_model (
    .ref_clk(ref_clk), .band(band), .trim(trim), .ndiv(ndiv), .cnt_en(cnt_en), .cnt_rst(cnt_rst),
    .rstb_div(rstb_div), .inj_en(inj_en), .vc_hold(vc_hold), .cp_en(cp_en), .temp(temp), .c(c), .ovf(ovf),
    .cmp_hi(cmp_hi), .cmp_lo(cmp_lo), .pe_early(pe_early), .pe_late(pe_late), .vctrl(vctrl), .e_k(e_k),
    .compared(compared), .edge_errors(edge_errors), .ring_edges(ring_edges)
  );

  // through the ramp: |e_k| at every comparison, trim steps, lock
  bit  ramping    = 1'b0;
  real phase_peak = 0.0;
  int  trim_steps = 0;
  int  unlocks    = 0;
  int  over_limit = 0;

  always @(compared) begin
    if (ramping) begin
      if (e_k > phase_peak) phase_peak = e_k;
      if (-e_k > phase_peak) phase_peak = -e_k;
      if (e_k * 1e12 > PHASE_LIMIT_PS || -e_k * 1e12 > PHASE_LIMIT_PS) begin
        if (over_limit == 0) $display("CHECK FAIL ramp: |e_k| %0.2f ps at %0.1f C", e_k * 1e12, temp);
        over_limit++;
      end
    end
  end

  always @(trim) if (ramping) trim_steps++;
  always @(negedge locked) if (ramping) unlocks++;

  initial begin
    int n;
    real rate;
    real t_release;
    real t_locked;
    real t_start;
    int n_errors;

    case_name = "ramp";
    if (!$value$plusargs("ndiv=%d", n)) $fatal(1, "ramp_tb: no +ndiv=N");
    if (!$value$plusargs("rate=%f", rate)) $fatal(1, "ramp_tb: no +rate=C_PER_MS");
    wait (loaded);

    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n     = 1'b1;
    t_release = $realtime;
    set_ndiv(n);

    // lock at the cold end, then the ramp to the hot end
    t_locked = -1.0;
    while ($realtime < t_release + 2.0 * LOCK_LIMIT_US * US && t_locked < 0.0) begin
      @(posedge ref_clk);
      if (locked === 1'b1) t_locked = $realtime;
    end
    check(t_locked > 0.0, "no lock at the cold end");
    if (t_locked < 0.0) begin
      $display("RESULT ramp lock_us=-1 edge_errors=-1 phase_ps=-1 trim_steps=0 failures=%0d temp_end=%0.1f",
               failures, temp);
      $finish;
    end
    repeat (16) @(posedge ref_clk);
    n_errors = edge_errors;
    ramping  = 1'b1;
    t_start  = $realtime;
    while (temp < T_HOT) begin
      @(posedge ref_clk);
      temp = T_COLD + rate * ($realtime - t_start) / 1e9;
      if (temp > T_HOT) temp = T_HOT;
    end
    repeat (16) @(posedge ref_clk);
    ramping = 1'b0;

    check(unlocks == 0 && locked === 1'b1, $sformatf("lock lost %0d times in the ramp", unlocks));
    check(edge_errors == n_errors, $sformatf("%0d missing or extra edges", edge_errors - n_errors));
    check(over_limit == 0, $sformatf("%0d comparisons over %0.0f ps", over_limit, PHASE_LIMIT_PS));
    check(search_fail === 1'b0, "search_fail");
    $display("RESULT ramp lock_us=%0.4f edge_errors=%0d phase_ps=%0.3f trim_steps=%0d failures=%0d temp_end=%0.1f trim=%0d band=%0d vctrl=%0.4f sat=%0d",
             (t_locked - t_release) / US, edge_errors - n_errors, phase_peak * 1e12, trim_steps, failures,
             temp, trim, band, vctrl, trim_sat);
    $finish;
  end

endmodule
