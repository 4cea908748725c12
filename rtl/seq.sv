// ==============================================================================
// seq.sv                Start-up sequencer and count timing
// ==============================================================================

module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       auto_relock,
  input  logic       band_ovr,
  input  logic [3:0] band_reg,
  input  logic [4:0] ndiv_reg,
  input  logic [8:0] c,
  input  logic       ovf,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       pe_early,
  input  logic       pe_late,
  input  logic [3:0] search_band,
  input  logic       search_done,
  input  logic       lol,
  input  logic       locked,
  output logic       search_start,
  output logic       count_done,
  output logic [9:0] count,
  output logic [8:0] target,
  output logic       restart,
  output logic       mdll_mode,
  output logic [1:0] retries,
  output logic [3:0] band,
  output logic [4:0] ndiv,
  output logic       cnt_en,
  output logic       cnt_rst,
  output logic       rstb_div,
  output logic       inj_en,
  output logic       vc_hold,
  output logic       cp_en,
  output logic       search_fail,
  output logic       lock_timeout
);

  // cycle budget
  localparam int         SETTLE_CYCLES = 64;
  localparam int         PLL_MAX       = 168;
  localparam int         PE_FROM       = 8;
  localparam int         PE_INSIDE     = 16;
  localparam int         RETRY_CYCLES  = 16;
  localparam int         STEP_SETTLE   = 16;
  localparam int         STEP_COUNT    = 32;
  localparam int         STEP_CYCLES   = 52;
  localparam int         WINDOW_CYCLES = 36;
  localparam int         READ_AT       = 1;
  localparam logic [1:0] MAX_RETRIES   = 2'd2;

  // lock timeout
  // An attempt runs from its restart to its first lock. The longest that locks: settle 64, search 258,
  // PLL mode P, two retries of 16 + P, two count windows 71: 425 + 3 P = 929 at the ceiling P = 168 (933 in
  // the logic bench's retry_two). 2048 cycles (8.2 us at 250 MHz) keep 2.2 times the longest.
  localparam int         TIMEOUT_CYCLES = 2048;

  // PLL mode
  // PLL mode ends once the phase window's flags have read inside for PE_INSIDE cycles in a row, or at its
  // ceiling PLL_MAX. The flags count from cycle PE_FROM: cp_en rises in cycle 1, the PFD pairs its first
  // edges in cycle 2 or 3 and the synchronisers add two, and a disabled PFD reads inside. The ceiling keeps
  // the architecture's worst sequence, 492 + 3 P with both retries, within the 4 us lock row (P <= 169).

  typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, PLL, RETRY, MDLL, FAIL, TIMEOUT} state_t;

  state_t      state;
  state_t      state_next;
  logic [7:0]  cycle;
  logic [7:0]  cycle_next;
  logic        div_run;
  logic        armed;
  logic [10:0] attempt;
  logic        expired;
  logic [4:0]  pe_run;
  logic        in_window;

  assign target    = {1'b0, ndiv, 3'b000};
  assign mdll_mode = state == MDLL;
  assign expired   = armed && !locked && attempt == 11'(TIMEOUT_CYCLES - 1);
  assign in_window = pe_run == 5'(PE_INSIDE);

  // next state
  always_comb begin
    state_next = state;
    cycle_next = cycle + 8'd1;
    case (state)
      IDLE: begin
        cycle_next = '0;
        if (enable) state_next = SETTLE;
      end
      SETTLE:
        if (cycle == 8'(SETTLE_CYCLES - 1)) begin
          if (band_ovr) state_next = PLL;
          else state_next = SEARCH;
          cycle_next = '0;
        end
      SEARCH: begin
        if (cycle == 8'(STEP_CYCLES - 1)) cycle_next = '0;
        if (search_done) begin
          state_next = PLL;
          cycle_next = '0;
        end
      end
      // end of PLL mode: a flag asks for the next band, unless it is an end band or the retries are spent
      PLL:
        if (in_window || cycle == 8'(PLL_MAX - 1)) begin
          cycle_next = '0;
          if (cmp_hi && (band == 4'd15 || retries == MAX_RETRIES)) state_next = FAIL;
          else if (cmp_lo && (band == 4'd0 || retries == MAX_RETRIES)) state_next = FAIL;
          else if (cmp_hi || cmp_lo) state_next = RETRY;
          else state_next = MDLL;
        end
      RETRY:
        if (cycle == 8'(RETRY_CYCLES - 1)) begin
          state_next = PLL;
          cycle_next = '0;
        end
      MDLL: begin
        if (cycle == 8'(WINDOW_CYCLES - 1)) cycle_next = '0;
        if (lol && auto_relock) begin
          state_next = SETTLE;
          cycle_next = '0;
        end
      end
      FAIL, TIMEOUT:
        cycle_next = '0;
      default: begin
        state_next = IDLE;
        cycle_next = '0;
      end
    endcase
    // an attempt that has not locked in time: again with auto_relock, otherwise stopped and reported
    if (expired) begin
      if (auto_relock) state_next = SETTLE;
      else state_next = TIMEOUT;
      cycle_next = '0;
    end
    if (!enable) begin
      state_next = IDLE;
      cycle_next = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      cycle <= '0;
    end else begin
      state <= state_next;
      cycle <= cycle_next;
    end
  end

  // phase window: flag readings inside in a row, in PLL mode from cycle PE_FROM
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pe_run <= '0;
    else if (state != PLL || cycle < 8'(PE_FROM) || pe_early || pe_late) pe_run <= '0;
    else if (!in_window) pe_run <= pe_run + 5'd1;
  end

  assign restart      = state_next == SETTLE && state != SETTLE;
  assign search_start = state_next == SEARCH && state != SEARCH;

  // attempt timer: armed at a restart, disarmed by the first lock, a fail or a stop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed        <= 1'b0;
      attempt      <= '0;
      lock_timeout <= 1'b0;
    end else begin
      lock_timeout <= expired;
      if (restart) begin
        armed   <= 1'b1;
        attempt <= '0;
      end else if (expired || locked || state_next == IDLE || state_next == FAIL) begin
        armed   <= 1'b0;
        attempt <= '0;
      end else if (armed) begin
        attempt <= attempt + 11'd1;
      end
    end
  end

  // count read
  // The count is read two cycles after cnt_en falls, so that fcnt's retimer has drained. A wrap (ovf)
  // reads above every target.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      count_done <= 1'b0;
    end else begin
      count_done <= 1'b0;
      if ((state == SEARCH && cycle == 8'(STEP_SETTLE + STEP_COUNT + READ_AT))
          || (state == MDLL && cycle == 8'(STEP_COUNT + READ_AT))) begin
        count      <= {ovf, c};
        count_done <= 1'b1;
      end
    end
  end

  // band, divide ratio, retries
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band    <= 4'd8;
      ndiv    <= 5'd16;
      retries <= '0;
    end else begin
      if (restart) begin
        ndiv    <= ndiv_reg;
        retries <= '0;
        band    <= band_ovr ? band_reg : 4'd8;
      end else if (state == SEARCH) begin
        band <= search_band;
      end else if (state == PLL && state_next == RETRY) begin
        band    <= cmp_hi ? band + 4'd1 : band - 4'd1;
        retries <= retries + 2'd1;
      end
    end
  end

  // output flops, decoded from the next state
  // cp_en and the vctrl release wait one cycle into PLL mode, because the divider restarts on that edge
  // and the PFD must not see it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt_en      <= 1'b0;
      cnt_rst     <= 1'b1;
      inj_en      <= 1'b0;
      vc_hold     <= 1'b1;
      cp_en       <= 1'b0;
      search_fail <= 1'b0;
      div_run     <= 1'b0;
    end else begin
      cnt_en <= (state_next == SEARCH && cycle_next >= 8'(STEP_SETTLE)
                 && cycle_next < 8'(STEP_SETTLE + STEP_COUNT))
                || (state_next == MDLL && cycle_next < 8'(STEP_COUNT));
      cnt_rst <= !((state_next == SEARCH && cycle_next >= 8'(STEP_SETTLE))
                   || (state_next == MDLL && cycle_next != 8'(WINDOW_CYCLES - 1)));
      inj_en      <= state_next == MDLL;
      cp_en       <= (state_next == PLL && cycle_next != '0) || state_next == MDLL;
      vc_hold     <= !((state_next == PLL && cycle_next != '0) || state_next == MDLL);
      search_fail <= state_next == FAIL;
      div_run     <= state_next == PLL || state_next == MDLL;
    end
  end

  // divider release on ref's falling edge
  // rstb_div must reach the divider at least 0.3 ns after ref's falling edge and 0.5 ns before the next
  // rising edge (clock to output plus wire, 0.3 to 1.5 ns at 250 MHz). The flow's SDC holds both bounds.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rstb_div <= 1'b0;
    else rstb_div <= div_run;
  end

endmodule
