// ==============================================================================
// lock_det.sv           Lock and loss-of-lock detection
// ==============================================================================

module lock_det (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       count_done,
  input  logic [9:0] count,
  input  logic [8:0] target,
  input  logic       pe_early,
  input  logic       pe_late,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  output logic       locked,
  output logic       lol
);

  localparam int QUIET     = 16;
  localparam int HELD      = 16;
  localparam int ALTERNATE = 4;

  logic [1:0] good_windows;
  logic       flag_seen;
  logic [4:0] quiet_cycles;
  logic [4:0] pe_cycles;
  logic [2:0] alt_cycles;
  logic       early_last;
  logic       late_last;
  logic       count_ok;
  logic       pe_any;
  logic       alternating;
  logic       lost;

  assign count_ok = count + 10'd1 >= {1'b0, target} && count <= {1'b0, target} + 10'd1;
  assign pe_any   = pe_early | pe_late;

  // The period-two state: e_k changes sign every cycle, the counts stay exact.
  assign alternating = (pe_early && late_last) || (pe_late && early_last);

  assign lost = (count_done && !count_ok) || pe_cycles == HELD[4:0] || alt_cycles == ALTERNATE[2:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked       <= 1'b0;
      lol          <= 1'b0;
      good_windows <= '0;
      flag_seen    <= 1'b0;
      quiet_cycles <= '0;
      pe_cycles    <= '0;
      alt_cycles   <= '0;
      early_last   <= 1'b0;
      late_last    <= 1'b0;
    end else if (!active) begin
      locked       <= 1'b0;
      lol          <= 1'b0;
      good_windows <= '0;
      flag_seen    <= 1'b0;
      quiet_cycles <= '0;
      pe_cycles    <= '0;
      alt_cycles   <= '0;
      early_last   <= 1'b0;
      late_last    <= 1'b0;
    end else begin
      early_last <= pe_early;
      late_last  <= pe_late;

      // phase flags
      quiet_cycles <= pe_any ? '0 : (quiet_cycles == QUIET[4:0]) ? quiet_cycles : quiet_cycles + 5'd1;
      pe_cycles    <= !pe_any ? '0 : (pe_cycles == HELD[4:0]) ? pe_cycles : pe_cycles + 5'd1;
      alt_cycles   <= !alternating ? '0 : (alt_cycles == ALTERNATE[2:0]) ? alt_cycles : alt_cycles + 3'd1;

      // count windows: within +-1 of 8 N with no comparator flag
      if (count_done) begin
        flag_seen <= 1'b0;
        if (count_ok && !flag_seen && !cmp_hi && !cmp_lo)
          good_windows <= (good_windows == 2'd2) ? good_windows : good_windows + 2'd1;
        else
          good_windows <= '0;
      end else if (cmp_hi || cmp_lo) begin
        flag_seen <= 1'b1;
      end

      lol <= 1'b0;
      if (locked) begin
        if (lost) begin
          locked       <= 1'b0;
          lol          <= 1'b1;
          good_windows <= '0;
        end
      end else if (good_windows == 2'd2 && quiet_cycles == QUIET[4:0] && !lost) begin
        locked <= 1'b1;
      end
    end
  end

endmodule
