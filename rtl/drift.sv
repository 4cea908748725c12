// ==============================================================================
// drift.sv              Trim steps that follow temperature in lock
// ==============================================================================

module drift (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       active,
  input  logic       trim_ovr,
  input  logic [5:0] trim_reg,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  output logic [5:0] trim,
  output logic       trim_sat
);

  localparam int HOLD = 16;
  localparam int WAIT = 256;

  logic [4:0] hi_cycles;
  logic [4:0] lo_cycles;
  logic [8:0] wait_cycles;
  logic [5:0] trim_run;

  // output flop
  // Every trim bit of a step changes at one ref edge. The override drives the trim from its register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trim <= 6'd32;
    else trim <= trim_ovr ? trim_reg : trim_run;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_run    <= 6'd32;
      trim_sat    <= 1'b0;
      hi_cycles   <= '0;
      lo_cycles   <= '0;
      wait_cycles <= '0;
    end else if (restart) begin
      trim_run    <= 6'd32;
      trim_sat    <= 1'b0;
      hi_cycles   <= '0;
      lo_cycles   <= '0;
      wait_cycles <= '0;
    end else if (!active || trim_ovr) begin
      trim_sat    <= 1'b0;
      hi_cycles   <= '0;
      lo_cycles   <= '0;
      wait_cycles <= '0;
    end else if (wait_cycles != '0) begin
      wait_cycles <= wait_cycles - 9'd1;
    end else begin
      // flags held: count up to HOLD, saturate there
      hi_cycles <= cmp_hi ? ((hi_cycles == HOLD[4:0]) ? hi_cycles : hi_cycles + 5'd1) : '0;
      lo_cycles <= cmp_lo ? ((lo_cycles == HOLD[4:0]) ? lo_cycles : lo_cycles + 5'd1) : '0;
      if (!cmp_hi && !cmp_lo) trim_sat <= 1'b0;

      // vctrl high asks for more f, and trim raises f
      if (hi_cycles == HOLD[4:0] - 5'd1 && cmp_hi) begin
        if (trim_run != 6'd63) begin
          trim_run    <= trim_run + 6'd1;
          hi_cycles   <= '0;
          wait_cycles <= WAIT[8:0];
        end else begin
          trim_sat <= 1'b1;
        end
      end else if (lo_cycles == HOLD[4:0] - 5'd1 && cmp_lo) begin
        if (trim_run != 6'd0) begin
          trim_run    <= trim_run - 6'd1;
          lo_cycles   <= '0;
          wait_cycles <= WAIT[8:0];
        end else begin
          trim_sat <= 1'b1;
        end
      end
    end
  end

endmodule
