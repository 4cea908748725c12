// ==============================================================================
// ramp_tb.sv            Lock held through the temperature ramp
// ==============================================================================
`timescale 1ps / 1fs

module ramp_tb;
  import mdll_params::*;

  localparam real US = 1e6;             // ps
  localparam real T_REF_PS = 4000.0;
  localparam real LOCK_LIMIT_US = 4.0;
  localparam real T_COLD = -40.0;
  localparam real T_HOT = 105.0;
  localparam real PHASE_LIMIT_PS = 20.0;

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
  real        vctrl;
  real        e_k;
  logic       compared;
  real        temp = T_COLD;
  int         edge_errors;
  int         ring_edges;

  mdll_ctrl u_ctrl (
    .clk_ref(ref_clk), .rst_n(rst_n), .c(c), .ovf(ovf), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
    .pe_early(pe_early), .pe_late(pe_late), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .trim(trim), .ndiv(ndiv), .cnt_en(cnt_en), .cnt_rst(cnt_rst), .rstb_div(rstb_div),
    .inj_en(inj_en), .vc_hold(vc_hold), .cp_en(cp_en), .locked(locked), .search_fail(search_fail),
    .trim_sat(trim_sat)
  );

  mdll_cycle u_model (
    .ref_clk(ref_clk), .band(band), .trim(trim), .ndiv(ndiv), .cnt_en(cnt_en), .cnt_rst(cnt_rst),
    .rstb_div(rstb_div), .inj_en(inj_en), .vc_hold(vc_hold), .cp_en(cp_en), .temp(temp), .c(c), .ovf(ovf),
    .cmp_hi(cmp_hi), .cmp_lo(cmp_lo), .pe_early(pe_early), .pe_late(pe_late), .vctrl(vctrl), .e_k(e_k),
    .compared(compared), .edge_errors(edge_errors), .ring_edges(ring_edges)
  );

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("CHECK FAIL ramp: %s (at %0.3f us)", what, $realtime / US);
    end
  endtask

  task automatic reg_write(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    addr = a;
    wdata = d;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  // through the ramp: |e_k| at every comparison, trim steps, lock
  bit  ramping = 1'b0;
  real phase_peak = 0.0;
  int  trim_steps = 0;
  int  unlocks = 0;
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
    logic [31:0] n_word;
    if (!$value$plusargs("ndiv=%d", n)) $fatal(1, "ramp_tb: no +ndiv=N");
    if (!$value$plusargs("rate=%f", rate)) $fatal(1, "ramp_tb: no +rate=C_PER_MS");
    wait (loaded);

    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    t_release = $realtime;
    if (n != 16) begin
      repeat (2) @(posedge ref_clk);
      reg_write(3'd0, 8'h02);
      n_word = n;
      reg_write(3'd1, n_word[7:0]);
      reg_write(3'd0, 8'h03);
    end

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
    ramping = 1'b1;
    t_start = $realtime;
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
