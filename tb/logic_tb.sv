// ==============================================================================
// logic_tb.sv           mdll_ctrl closed around the behavioural MDLL
// ==============================================================================
`timescale 1ps / 1fs

module logic_tb;
  import mdll_params::*;

  localparam real US             = 1e6;  // ps
  localparam real LOCK_LIMIT_US  = 4.0;
  localparam int  TIMEOUT_CYCLES = 2048;  // ref cycles from a restart to the lock timeout (datasheet)
  localparam int  PLL_MAX        = 168;   // PLL mode's ceiling, ref cycles (datasheet)
  localparam int  PE_INSIDE      = 16;    // window readings inside in a row that end PLL mode

  // ------------------------------------------------------------------------------
  // reference, logic and model
  // ------------------------------------------------------------------------------
  real temp = 25.0;

  `include "mdll_harness.svh"
  `include "mdll_model_wiring.svh"

  // ------------------------------------------------------------------------------
  // notes
  // ------------------------------------------------------------------------------
  string notes = "";

  task automatic note(input string s);
    notes = {notes, " ", s};
  endtask

  function automatic real now_us();
    return $realtime / US;
  endfunction

  // ------------------------------------------------------------------------------
  // observers
  // ------------------------------------------------------------------------------
  real t_release = 0.0;
  real t_lock[$];
  real t_unlock[$];
  int  window_counts[$];
  int  search_counts[$];
  bit  search_ovf[$];
  int  pll_bands[$];
  int  trim_codes[$];
  real trim_times[$];
  int  early_late_swaps = 0;
  bit  early_last       = 1'b0;
  bit  late_last        = 1'b0;

  // restarts and lock timeouts, in ref cycles; a case that expects no timeout fails on one
  int ref_cycles = 0;
  int restarts[$];
  int timeouts[$];
  int locks[$];
  bit timeout_expected = 1'b0;
  bit locked_last      = 1'b0;
  always @(posedge ref_clk) ref_cycles++;
  always @(negedge ref_clk) begin
    if (u_ctrl.restart === 1'b1 && u_ctrl.rst_sync_n === 1'b1) restarts.push_back(ref_cycles);
    if (u_ctrl.lock_timeout === 1'b1) timeouts.push_back(ref_cycles);
    if (locked === 1'b1 && !locked_last) locks.push_back(ref_cycles);
    locked_last = locked === 1'b1;
  end

  // +trace: e_k and vctrl at every comparison
  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");
  always @(u_model.compared)
    if (trace) $display("TRACE %0.4f us e_k %0.2f ps vctrl %0.4f inj %0d", $realtime / US, e_k * 1e12,
                        vctrl, inj_en_a);

  bit was_locked = 1'b0;
  always @(locked) begin
    if (locked === 1'b1) t_lock.push_back($realtime);
    else if (was_locked) t_unlock.push_back($realtime);
    was_locked = locked === 1'b1;
  end

  // counts as the logic reads them
  always @(posedge ref_clk) begin
    if (u_ctrl.count_done === 1'b1) begin
      if (u_ctrl.mdll_mode) begin
        window_counts.push_back(u_ctrl.count);
      end else begin
        search_counts.push_back(u_ctrl.count);
        search_ovf.push_back(u_ctrl.count[9]);
      end
    end
  end

  // PLL mode starts when vctrl is released
  always @(negedge vc_hold)
    if (rst_n === 1'b1) pll_bands.push_back(band);

  // PLL mode's length and the window readings inside in a row at its end, as the sequencer saw them
  int pll_len[$];
  int pll_trail[$];
  int pll_run   = 0;
  int pe_trail  = 0;
  always @(negedge ref_clk) begin
    if (u_ctrl.u_seq.state == u_ctrl.u_seq.PLL) begin
      pll_run++;
      if (u_ctrl.early_s === 1'b1 || u_ctrl.late_s === 1'b1) pe_trail = 0;
      else pe_trail++;
    end else if (pll_run > 0) begin
      pll_len.push_back(pll_run);
      pll_trail.push_back(pe_trail);
      pll_run  = 0;
      pe_trail = 0;
    end
  end

  // +pe_outside: the window flags held at late through every PLL mode (a loop that never settles in it)
  bit pe_outside = 1'b0;
  always @(negedge ref_clk) begin
    if (pe_outside && u_ctrl.u_seq.state_next == u_ctrl.u_seq.PLL) force pe_late = 1'b1;
    else release pe_late;
  end

  // trim steps
  always @(trim) begin
    if (rst_n === 1'b1) begin
      trim_codes.push_back(trim);
      trim_times.push_back($realtime);
    end
  end

  // period-two state: early and late flags in turn
  always @(posedge ref_clk) begin
    if ((pe_early && late_last) || (pe_late && early_last)) early_late_swaps++;
    early_last = pe_early;
    late_last  = pe_late;
  end

  // ------------------------------------------------------------------------------
  // stimulus helpers
  // ------------------------------------------------------------------------------
  task automatic set_ref_hz(input real f);
    t_ref_ps = 1e12 / f;
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n     = 1'b1;
    t_release = $realtime;
  endtask

  task automatic reg_read(input logic [2:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    addr = a;
    #1;
    d = rdata;
  endtask

  task automatic start_at(input int n);
    reset_logic();
    set_ndiv(n);
  endtask

  task automatic wait_locked(input real limit_us, output real t_us);
    real t_end;
    t_end = $realtime + limit_us * US;
    t_us  = -1.0;
    while ($realtime < t_end) begin
      @(posedge ref_clk);
      if (locked === 1'b1) begin
        t_us = $realtime / US;
        return;
      end
    end
  endtask

  task automatic wait_fail(input real limit_us, output real t_us);
    real t_end;
    t_end = $realtime + limit_us * US;
    t_us  = -1.0;
    while ($realtime < t_end) begin
      @(posedge ref_clk);
      if (search_fail === 1'b1) begin
        t_us = $realtime / US;
        return;
      end
    end
  endtask

  task automatic wait_timeouts(input int n, input real limit_us);
    real t_end;
    t_end = $realtime + limit_us * US;
    while ($realtime < t_end && timeouts.size() < n) @(posedge ref_clk);
    @(negedge ref_clk);
  endtask

  task automatic wait_us(input real t);
    #(t * US);
  endtask

  // a locking case: lock within the limit of the start, and held for hold_us
  task automatic expect_lock(input real t_start, input real hold_us, input string what);
    real t_us;
    int n_unlock;
    int n_errors;
    wait_locked(LOCK_LIMIT_US + 1.0, t_us);
    check(t_us > 0.0, {what, ": no lock"});
    if (t_us > 0.0) begin
      check(t_us - t_start / US <= LOCK_LIMIT_US,
            $sformatf("%s: lock after %0.3f us", what, t_us - t_start / US));
      note($sformatf("lock_us=%0.3f band=%0d", t_us - t_start / US, band));
    end
    n_unlock = t_unlock.size();
    n_errors = edge_errors;
    wait_us(hold_us);
    check(locked === 1'b1 && t_unlock.size() == n_unlock, {what, ": lock not held"});
    check(edge_errors == n_errors, $sformatf("%s: %0d missing or extra edges in lock", what,
                                             edge_errors - n_errors));
  endtask

  function automatic real vh_freq(input int b);
    return ring_freq(4'(b), 6'd32, vh(), temp);
  endfunction

  // timeout i: TIMEOUT_CYCLES after the restart of its attempt, the pulse one cycle later
  task automatic check_timeout(input int i, input string what);
    int start;
    check(timeouts.size() > i, {what, ": no lock timeout"});
    if (timeouts.size() > i) begin
      start = -1;
      foreach (restarts[j])
        if (restarts[j] < timeouts[i] - 1) start = restarts[j];
      check(timeouts[i] - 1 - start == TIMEOUT_CYCLES,
            $sformatf("%s: timeout %0d cycles after the restart", what, timeouts[i] - 1 - start));
    end
  endtask

  function automatic bit restarted_at_timeout(input int i);
    if (timeouts.size() <= i) return 1'b0;
    foreach (restarts[j])
      if (restarts[j] == timeouts[i] - 1) return 1'b1;
    return 1'b0;
  endfunction

  // the reference 10 % under band 0's reach at N = 14 even with vctrl at 0 V
  function automatic real ref_under_band0();
    return 0.9 * ring_freq(4'd0, 6'd32, 0.0, temp) / 14.0;
  endfunction

  // ------------------------------------------------------------------------------
  // cases
  // ------------------------------------------------------------------------------
  task automatic case_lock(input int n);
    logic [7:0] d;
    set_ref_hz(250e6);
    start_at(n);
    expect_lock(t_release, 1.0, $sformatf("N = %0d", n));
    check(int'(ndiv) == n, $sformatf("ndiv %0d", ndiv));
    check(u_ctrl.retries == 0, "a band retry");
    check(search_fail === 1'b0, "search_fail");
    check(e_k < 10e-12 && e_k > -10e-12, $sformatf("e_k %0.2f ps in lock", e_k * 1e12));
    reg_read(3'd4, d);
    check(d[0] == 1'b1 && d[1] == 1'b0, $sformatf("STATUS %02h", d));
  endtask

  // PLL mode hands over once the window has read inside for 16 cycles in a row, well before its ceiling
  task automatic case_pll_window(input int n);
    set_ref_hz(250e6);
    start_at(n);
    expect_lock(t_release, 1.0, "window hand-over");
    check(pll_len.size() == 1, $sformatf("%0d PLL modes", pll_len.size()));
    if (pll_len.size() == 1) begin
      check(pll_len[0] < PLL_MAX, $sformatf("PLL mode of %0d cycles: no hand-over on the window", pll_len[0]));
      check(pll_trail[0] >= PE_INSIDE, $sformatf("hand-over after %0d readings inside", pll_trail[0]));
      note($sformatf("pll_cycles=%0d", pll_len[0]));
    end
    check(u_ctrl.retries == 0, "a band retry");
  endtask

  // never inside: PLL mode runs to its ceiling, then MDLL mode and lock as with the fixed count
  task automatic case_pll_ceiling(input int n);
    set_ref_hz(250e6);
    pe_outside = 1'b1;
    start_at(n);
    expect_lock(t_release, 1.0, "ceiling");
    check(pll_len.size() == 1 && pll_len[0] == PLL_MAX,
          $sformatf("PLL mode of %0d cycles, not the ceiling's %0d", pll_len.size() > 0 ? pll_len[0] : 0,
                    PLL_MAX));
    check(u_ctrl.retries == 0, "a band retry");
    check(search_fail === 1'b0, "search_fail");
    if (pll_len.size() > 0) note($sformatf("pll_cycles=%0d", pll_len[0]));
  endtask

  // Each end case ends in search_fail only after PLL mode at the end band flagged outward.
  task automatic case_fail(input int n, input real f_ref, input int end_band, input bit wraps);
    real t_us;
    logic [7:0] d;
    set_ref_hz(f_ref);
    start_at(n);
    wait_fail(12.0, t_us);
    check(t_us > 0.0, "no search_fail");
    if (t_us > 0.0) note($sformatf("fail_us=%0.3f band=%0d", t_us - t_release / US, band));
    check(int'(band) == end_band, $sformatf("band %0d at the fail", band));
    check(t_lock.size() == 0, "locked at some point");
    check(pll_bands.size() >= 1 && pll_bands[pll_bands.size() - 1] == end_band,
          "no PLL mode at the end band before the fail");
    // the flags as the logic saw them at its decision (vc_hold has since taken vctrl back to vmid)
    if (end_band == 0) check(u_ctrl.lo_s === 1'b1, "cmp_lo not up at the fail");
    else check(u_ctrl.hi_s === 1'b1, "cmp_hi not up at the fail");
    check(u_ctrl.retries == 0, $sformatf("%0d retries", u_ctrl.retries));
    if (wraps) begin
      check(search_ovf.size() > 0 && search_ovf[0], "the first count did not wrap");
      note($sformatf("first_count=%0d", search_counts.size() > 0 ? search_counts[0] : -1));
    end
    wait_us(1.0);
    check(search_fail === 1'b1 && locked === 1'b0, "search_fail not held");
    reg_read(3'd4, d);
    check(d[1] == 1'b1 && d[0] == 1'b0, $sformatf("STATUS %02h", d));
  endtask

  task automatic case_band_edge();
    real f;
    f = $sqrt(f_band[7] * f_band[8]);
    set_ref_hz(f / 16.0);
    start_at(16);
    expect_lock(t_release, 1.0, "band edge");
    check(band == 4'd7 || band == 4'd8, $sformatf("band %0d", band));
    check(u_ctrl.retries == 0, "a band retry");
    note($sformatf("last_counts=%0d,%0d", search_counts[3], search_counts[4]));
  endtask

  // vctrl must leave vmid by about 4 % of f, inside the window
  task automatic case_end_band(input int n, input int end_band);
    real f;
    f = f_band[end_band] * (end_band == 0 ? 0.96 : 1.04);
    set_ref_hz(f / n);
    start_at(n);
    expect_lock(t_release, 1.0, "end band");
    check(int'(band) == end_band, $sformatf("band %0d", band));
    check(u_ctrl.retries == 0, "a band retry");
    check(search_counts.size() == 5, $sformatf("%0d search counts", search_counts.size()));
    if (search_counts.size() == 5)
      check(search_counts[4] > 8 * n + 1 || search_counts[4] < 8 * n - 1,
            $sformatf("count %0d at the end band: within 1 of %0d", search_counts[4], 8 * n));
    note($sformatf("vctrl=%0.3f", vctrl));
  endtask

  // At each start of PLL mode the reference moves just past the band's reach at VH.
  task automatic case_retry(input int steps);
    real t_us;
    int seen;
    set_ref_hz(250e6);
    start_at(16);
    seen = 0;
    fork
      begin
        while (seen < steps) begin
          while (pll_bands.size() <= seen) @(posedge ref_clk);
          set_ref_hz(vh_freq(pll_bands[seen]) * 1.02 / 16.0);
          seen++;
        end
      end
      begin
        wait_us(8.0);
      end
    join_any
    disable fork;
    if (steps == 1) begin
      expect_lock(t_release, 1.0, "retry");
      check(u_ctrl.retries == 1, $sformatf("%0d retries", u_ctrl.retries));
      check(pll_bands.size() == 2 && int'(band) == pll_bands[0] + 1, $sformatf("band %0d", band));
    end else if (steps == 2) begin
      // both retries, then lock: the longest attempt that locks, well inside the timeout
      expect_lock(t_release, 1.0, "two retries");
      check(u_ctrl.retries == 2, $sformatf("%0d retries", u_ctrl.retries));
      check(pll_bands.size() == 3 && int'(band) == pll_bands[0] + 2, $sformatf("band %0d", band));
      check(restarts.size() == 1, $sformatf("%0d restarts", restarts.size()));
      if (locks.size() > 0 && restarts.size() > 0) begin
        check(2 * (locks[0] - restarts[0]) <= TIMEOUT_CYCLES,
              $sformatf("an attempt of %0d cycles: the timeout not twice it", locks[0] - restarts[0]));
        note($sformatf("attempt_cycles=%0d", locks[0] - restarts[0]));
      end
    end else begin
      wait_fail(6.0, t_us);
      check(t_us > 0.0, "no search_fail when the retries ran out");
      check(u_ctrl.retries == 2, $sformatf("%0d retries", u_ctrl.retries));
      check(pll_bands.size() == 3, $sformatf("%0d PLL modes", pll_bands.size()));
      check(t_lock.size() == 0, "locked at some point");
      if (t_us > 0.0) note($sformatf("fail_us=%0.3f", t_us - t_release / US));
    end
    note($sformatf("pll_bands=%0d", pll_bands.size()));
  endtask

  // cmp_lo dead (review U2) and the reference under band 0's reach: PLL mode at band 0 ends with no flag,
  // no count window is right, and only the timeout ends each attempt. auto_relock restarts after each;
  // with the reference back at 250 MHz the next attempt locks, and STATUS keeps the timeout.
  task automatic case_lo_dead_slow();
    logic [7:0] d;
    real vctrl_end;
    timeout_expected = 1'b1;
    force u_ctrl.cmp_lo = 1'b0;
    set_ref_hz(ref_under_band0());
    start_at(14);
    @(posedge inj_en);
    vctrl_end = vctrl;
    check(vctrl_end < vl() - hyst, $sformatf("vctrl %0.3f V at the hand-over: no lo flag due", vctrl_end));
    wait_timeouts(1, 1.2 * TIMEOUT_CYCLES * t_ref_ps / US);
    check_timeout(0, "first attempt");
    check(pll_bands.size() == 1 && pll_bands[0] == 0, "PLL mode not once at band 0");
    check(u_ctrl.retries == 0 && u_ctrl.lo_s === 1'b0, "a retry or a lo flag");
    check(t_lock.size() == 0 && search_fail === 1'b0, "locked or search_fail");
    check(restarted_at_timeout(0), "no restart at the timeout");
    reg_read(3'd4, d);
    check(d[7] == 1'b1 && d[1:0] == 2'b00, $sformatf("STATUS %02h after the timeout", d));
    if (timeouts.size() > 0 && restarts.size() > 1)
      note($sformatf("timeout_us=%0.3f", (timeouts[0] - 1 - restarts[restarts.size() - 2]) * t_ref_ps / US));
    wait_timeouts(2, 1.2 * TIMEOUT_CYCLES * t_ref_ps / US);
    check_timeout(1, "second attempt");
    check(restarted_at_timeout(1), "no restart at the second timeout");
    check(pll_bands.size() == 2 && pll_bands[1] == 0, "PLL mode not again at band 0");
    set_ref_hz(250e6);
    expect_lock($realtime, 0.5, "reference in range");
    reg_read(3'd4, d);
    check(d[7] == 1'b1 && d[0] == 1'b1, $sformatf("STATUS %02h in lock after the timeouts", d));
    reg_write(3'd4, 8'h80);
    reg_read(3'd4, d);
    check(d[7] == 1'b0 && d[0] == 1'b1, $sformatf("STATUS %02h after writing 80", d));
    note($sformatf("timeouts=%0d vctrl_end=%0.3f", timeouts.size(), vctrl_end));
  endtask

  // The same with auto_relock clear: the timeout stops the loop (divider held, pump off, vctrl held) and
  // STATUS reports it until a one is written to bit 7; the enable starts the next attempt.
  task automatic case_lo_dead_stop();
    logic [7:0] d;
    int n_restarts;
    int n_pll;
    timeout_expected = 1'b1;
    force u_ctrl.cmp_lo = 1'b0;
    set_ref_hz(ref_under_band0());
    start_at(14);
    reg_write(3'd0, 8'h01);
    wait_timeouts(1, 1.2 * TIMEOUT_CYCLES * t_ref_ps / US);
    check_timeout(0, "the attempt");
    check(!restarted_at_timeout(0), "a restart with auto_relock clear");
    n_restarts = restarts.size();
    n_pll      = pll_bands.size();
    repeat (TIMEOUT_CYCLES + 64) @(posedge ref_clk);
    #1;
    check(restarts.size() == n_restarts && pll_bands.size() == n_pll && timeouts.size() == 1,
          "a new attempt with auto_relock clear");
    check(u_ctrl.u_seq.state == u_ctrl.u_seq.TIMEOUT, "not stopped");
    check(cp_en === 1'b0 && vc_hold === 1'b1 && inj_en === 1'b0 && rstb_div === 1'b0 && cnt_en === 1'b0
          && locked === 1'b0 && search_fail === 1'b0, "outputs not stopped");
    reg_read(3'd4, d);
    check(d[7] == 1'b1 && d[1:0] == 2'b00, $sformatf("STATUS %02h stopped", d));
    reg_write(3'd4, 8'h18);
    reg_read(3'd4, d);
    check(d[7] == 1'b1, $sformatf("STATUS %02h after writing 18", d));
    reg_write(3'd4, 8'h80);
    reg_read(3'd4, d);
    check(d[7] == 1'b0, $sformatf("STATUS %02h after writing 80", d));
    set_ref_hz(250e6);
    reg_write(3'd0, 8'h00);
    reg_write(3'd0, 8'h01);
    expect_lock($realtime, 0.5, "after the enable");
    reg_read(3'd4, d);
    check(d[7] == 1'b0 && d[0] == 1'b1, $sformatf("STATUS %02h in lock", d));
  endtask

  // cmp_hi stuck at 1 from reset: every PLL mode ends flagged, the retries step up twice and search_fail
  // ends the attempt, which disarms the timeout: one failure, one report
  task automatic case_hi_stuck();
    real t_us;
    logic [7:0] d;
    force u_ctrl.cmp_hi = 1'b1;
    set_ref_hz(250e6);
    start_at(16);
    wait_fail(6.0, t_us);
    check(t_us > 0.0, "no search_fail");
    check(u_ctrl.retries == 2 && pll_bands.size() == 3, $sformatf("%0d retries, %0d PLL modes",
                                                                  u_ctrl.retries, pll_bands.size()));
    check(pll_bands.size() == 3 && int'(band) == pll_bands[0] + 2, $sformatf("band %0d", band));
    if (t_us > 0.0) note($sformatf("fail_us=%0.3f", t_us - t_release / US));
    repeat (TIMEOUT_CYCLES + 64) @(posedge ref_clk);
    check(search_fail === 1'b1 && t_lock.size() == 0, "search_fail not held");
    reg_read(3'd4, d);
    check(d[7] == 1'b0 && d[1:0] == 2'b10, $sformatf("STATUS %02h", d));
  endtask

  // cmp_lo stuck at 1 from the first hand-over: no count window qualifies, so that attempt times out;
  // the restart's PLL mode then ends flagged low, the retries step down and search_fail follows
  task automatic case_lo_stuck_mdll();
    real t_us;
    logic [7:0] d;
    timeout_expected = 1'b1;
    set_ref_hz(250e6);
    start_at(16);
    @(posedge inj_en);
    force u_ctrl.cmp_lo = 1'b1;
    wait_timeouts(1, 1.2 * TIMEOUT_CYCLES * t_ref_ps / US);
    check_timeout(0, "first attempt");
    check(t_lock.size() == 0, "locked with cmp_lo up");
    check(restarted_at_timeout(0), "no restart at the timeout");
    wait_fail(6.0, t_us);
    check(t_us > 0.0, "no search_fail after the restart");
    check(u_ctrl.retries == 2 && pll_bands.size() == 4, $sformatf("%0d retries, %0d PLL modes",
                                                                  u_ctrl.retries, pll_bands.size()));
    check(pll_bands.size() == 4 && int'(band) == pll_bands[1] - 2, $sformatf("band %0d", band));
    reg_read(3'd4, d);
    check(d[7] == 1'b1 && d[1:0] == 2'b10, $sformatf("STATUS %02h", d));
    check(timeouts.size() == 1, $sformatf("%0d timeouts", timeouts.size()));
    if (t_us > 0.0) note($sformatf("fail_us=%0.3f", t_us - t_release / US));
  endtask

  task automatic case_lol_relock();
    real t_us;
    real t_step;
    logic [7:0] d;
    int band_first;
    set_ref_hz(250e6);
    start_at(16);
    expect_lock(t_release, 0.5, "first lock");
    band_first = band;
    set_ref_hz(340e6);
    t_step = $realtime;
    while (locked === 1'b1 && $realtime < t_step + 2.0 * US) @(posedge ref_clk);
    #1;
    check(locked === 1'b0, "lock not lost");
    note($sformatf("lol_after_us=%0.3f", ($realtime - t_step) / US));
    expect_lock($realtime, 1.0, "relock");
    check(int'(band) != band_first, $sformatf("relocked at band %0d", band));
    reg_read(3'd5, d);
    check(d == 8'd1, $sformatf("LOLCNT %0d", d));
    reg_read(3'd4, d);
    check(d[3] == 1'b1, $sformatf("STATUS %02h", d));
  endtask

  // G_C + 2 g_p at 2.015: e_k alternates and each reference period keeps exactly N edges. At 2 the
  // alternation decays (the pump's charge of a late fb lands in the cycle it corrects, a loss that grows
  // with |e_k|); the margin holds it near 30 ps.
  task automatic case_period_two();
    real t_step;
    int n_windows;
    int bad_counts;
    int swaps;
    logic [7:0] d;
    set_ref_hz(250e6);
    start_at(16);
    expect_lock(t_release, 0.5, "first lock");
    reg_write(3'd0, 8'h01);
    g_p = (2.015 - u_model.g_c()) / 2.0;
    note($sformatf("g_c=%0.3f g_p=%0.3f", u_model.g_c(), g_p));
    @(posedge ref_clk);
    ref_shift_ps = 40.0;
    t_step       = $realtime;
    n_windows    = window_counts.size();
    swaps        = early_late_swaps;
    wait_us(2.5);
    check(t_unlock.size() == 1 && t_unlock[0] > t_step, "lock not lost");
    if (t_unlock.size() >= 1) note($sformatf("lol_after_us=%0.3f", (t_unlock[0] - t_step) / US));
    check(locked === 1'b0, "locked again in the period-two state");
    check(edge_errors == 0, $sformatf("%0d edge errors", edge_errors));
    bad_counts = 0;
    for (int i = n_windows; i < window_counts.size(); i++)
      if (window_counts[i] > 129 || window_counts[i] < 127) bad_counts++;
    check(window_counts.size() - n_windows >= 15, "too few count windows");
    check(bad_counts == 0, $sformatf("%0d windows off 128 +- 1", bad_counts));
    check(early_late_swaps - swaps > 500, $sformatf("%0d early/late swaps", early_late_swaps - swaps));
    reg_read(3'd5, d);
    check(d == 8'd1, $sformatf("LOLCNT %0d", d));
  endtask

  task automatic case_ndiv_write();
    logic [7:0] d;
    real t_restart;
    int n_unlock;
    set_ref_hz(250e6);
    start_at(16);
    expect_lock(t_release, 0.2, "N = 16");
    n_unlock = t_unlock.size();
    reg_write(3'd1, 8'd18);
    reg_read(3'd1, d);
    check(d == 8'd18, $sformatf("NDIV reads %0d", d));
    wait_us(1.0);
    check(ndiv == 5'd16, $sformatf("ndiv %0d before a restart", ndiv));
    check(locked === 1'b1 && t_unlock.size() == n_unlock, "lock not held after the write");
    reg_write(3'd1, 8'd20);
    reg_read(3'd1, d);
    check(d == 8'd18, $sformatf("NDIV reads %0d after writing 20", d));
    reg_read(3'd4, d);
    check(d[4] == 1'b1, $sformatf("STATUS %02h after writing 20", d));
    reg_write(3'd4, 8'h10);
    reg_read(3'd4, d);
    check(d[4] == 1'b0, "ndiv_refused not cleared");
    reg_write(3'd1, 8'd13);
    reg_read(3'd1, d);
    check(d == 8'd18, $sformatf("NDIV reads %0d after writing 13", d));
    reg_read(3'd4, d);
    check(d[4] == 1'b1, $sformatf("STATUS %02h after writing 13", d));
    check(locked === 1'b1 && t_unlock.size() == n_unlock, "lock not held after the refused writes");

    reg_write(3'd0, 8'h02);
    reg_write(3'd0, 8'h03);
    t_restart = $realtime;
    expect_lock(t_restart, 0.5, "N = 18 after the restart");
    check(ndiv == 5'd18, $sformatf("ndiv %0d after the restart", ndiv));
  endtask

  // A temperature coefficient about 40 times the ring's own runs the drift to trim_sat in 70 us.
  task automatic case_drift();
    real t_start;
    int steps_ok;
    int n_lock;
    tc   = -1.5e-3;
    temp = -40.0;
    set_ref_hz(250e6);
    start_at(16);
    expect_lock(t_release, 0.1, "lock at -40 C");
    n_lock  = t_lock.size();
    t_start = $realtime;
    fork
      begin
        while (temp < 105.0) begin
          #(1e-3 * US);
          temp = -40.0 + 145.0 * ($realtime - t_start) / (70.0 * US);
        end
        temp = 105.0;
      end
      begin
        wait (trim_sat === 1'b1);
      end
    join_any
    disable fork;
    wait_us(0.2);
    check(trim == 6'd63, $sformatf("trim %0d", trim));
    check(trim_sat === 1'b1, "no trim_sat");
    check(cmp_hi === 1'b1, "cmp_hi down with trim_sat");
    check(locked === 1'b1 && t_unlock.size() == 0 && t_lock.size() == n_lock, "lock lost in the ramp");
    check(edge_errors == 0, $sformatf("%0d edge errors", edge_errors));
    steps_ok = 1;
    for (int i = 0; i < trim_codes.size(); i++) begin
      int prev;
      prev = (i == 0) ? 32 : trim_codes[i - 1];
      if (trim_times[i] < t_lock[0]) continue;
      if (trim_codes[i] != prev + 1) steps_ok = 0;
      if (i > 0 && trim_times[i - 1] >= t_lock[0]
          && trim_times[i] - trim_times[i - 1] < 272.0 * t_ref_ps - 1.0) steps_ok = 0;
    end
    check(steps_ok == 1, "trim steps not +1 at least 272 cycles apart");
    note($sformatf("trim_steps=%0d temp=%0.1f vctrl=%0.3f", trim_codes.size(), temp, vctrl));
  endtask

  task automatic case_reset_mid_search();
    set_ref_hz(250e6);
    start_at(16);
    wait_us(1.0);
    check(u_ctrl.u_seq.state == u_ctrl.u_seq.SEARCH, "not in the band search");
    rst_n = 1'b0;
    #1;
    check(cnt_en === 1'b0 && inj_en === 1'b0 && vc_hold === 1'b1 && cp_en === 1'b0
          && rstb_div === 1'b0 && locked === 1'b0 && search_fail === 1'b0 && cnt_rst === 1'b1
          && band === 4'd8 && trim === 6'd32 && ndiv === 5'd16 && trim_sat === 1'b0,
          "outputs not at their reset values in reset");
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n     = 1'b1;
    t_release = $realtime;
    expect_lock(t_release, 1.0, "after the reset");
  endtask

  // ------------------------------------------------------------------------------
  // run one case
  // ------------------------------------------------------------------------------
  initial begin
    real limit_us;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME");
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 150.0;
    wait (loaded);
    fork
      begin
        if (case_name == "lock_n14") case_lock(14);
        else if (case_name == "lock_n16") case_lock(16);
        else if (case_name == "lock_n18") case_lock(18);
        else if (case_name == "ref_slow") case_fail(14, 150e6, 0, 1'b0);
        else if (case_name == "ref_fast") case_fail(18, 420e6, 15, 1'b0);
        else if (case_name == "ref_50mhz") case_fail(16, 50e6, 0, 1'b1);
        else if (case_name == "band_edge") case_band_edge();
        else if (case_name == "end_band_n14") case_end_band(14, 0);
        else if (case_name == "end_band_n18") case_end_band(18, 15);
        else if (case_name == "band_retry") case_retry(1);
        else if (case_name == "retry_two") case_retry(2);
        else if (case_name == "pll_window") case_pll_window(18);
        else if (case_name == "pll_ceiling") case_pll_ceiling(14);
        else if (case_name == "retry_exhausted") case_retry(3);
        else if (case_name == "lo_dead_slow") case_lo_dead_slow();
        else if (case_name == "lo_dead_stop") case_lo_dead_stop();
        else if (case_name == "hi_stuck") case_hi_stuck();
        else if (case_name == "lo_stuck_mdll") case_lo_stuck_mdll();
        else if (case_name == "lol_relock") case_lol_relock();
        else if (case_name == "period_two") case_period_two();
        else if (case_name == "ndiv_write") case_ndiv_write();
        else if (case_name == "drift_trim_sat") case_drift();
        else if (case_name == "reset_mid_search") case_reset_mid_search();
        else begin
          $display("CASE %s FAIL unknown case", case_name);
          $finish;
        end
      end
      begin
        wait_us(limit_us);
        check(1'b0, $sformatf("time limit of %0.1f us", limit_us));
      end
    join_any
    disable fork;
    check(start_errors == 0, $sformatf("%0d divider releases with ref high", start_errors));
    if (!timeout_expected) check(timeouts.size() == 0, $sformatf("%0d lock timeouts", timeouts.size()));
    $display("CASE %s %s checks=%0d failures=%0d%s edge_errors=%0d", case_name,
             failures == 0 ? "PASS" : "FAIL", checks, failures, notes, edge_errors);
    $finish;
  end

endmodule
