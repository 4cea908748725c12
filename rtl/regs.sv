// ==============================================================================
// regs.sv               Control and status registers
// ==============================================================================

module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  input  logic [3:0] band,
  input  logic [5:0] trim,
  input  logic       locked,
  input  logic       search_fail,
  input  logic       trim_sat,
  input  logic       lol,
  input  logic       lock_timeout,
  input  logic [1:0] retries,
  output logic       enable,
  output logic       auto_relock,
  output logic       band_ovr,
  output logic       trim_ovr,
  output logic [4:0] ndiv_reg,
  output logic [3:0] band_reg,
  output logic [5:0] trim_reg
);

  localparam logic [2:0] A_CTRL   = 3'd0;
  localparam logic [2:0] A_NDIV   = 3'd1;
  localparam logic [2:0] A_BAND   = 3'd2;
  localparam logic [2:0] A_TRIM   = 3'd3;
  localparam logic [2:0] A_STATUS = 3'd4;
  localparam logic [2:0] A_LOLCNT = 3'd5;
  localparam logic [2:0] A_DUTY   = 3'd6;

  localparam logic [7:0] NDIV_MIN = 8'd14;
  localparam logic [7:0] NDIV_MAX = 8'd18;

  logic       lol_seen;
  logic       ndiv_refused;
  logic       timeout_seen;
  logic [7:0] lolcnt;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b1;
      auto_relock  <= 1'b1;
      band_ovr     <= 1'b0;
      trim_ovr     <= 1'b0;
      ndiv_reg     <= 5'd16;
      band_reg     <= 4'd8;
      trim_reg     <= 6'd32;
      lol_seen     <= 1'b0;
      ndiv_refused <= 1'b0;
      timeout_seen <= 1'b0;
      lolcnt       <= '0;
    end else begin
      if (we) begin
        case (addr)
          A_CTRL: begin
            enable      <= wdata[0];
            auto_relock <= wdata[1];
            band_ovr    <= wdata[2];
            trim_ovr    <= wdata[3];
          end
          // a ratio outside 14..18 leaves the register as it was
          A_NDIV:
            if (wdata >= NDIV_MIN && wdata <= NDIV_MAX) ndiv_reg <= wdata[4:0];
            else ndiv_refused <= 1'b1;
          A_BAND: band_reg <= wdata[3:0];
          A_TRIM: trim_reg <= wdata[5:0];
          default: ;
        endcase
      end

      // STATUS: lol, ndiv_refused and lock_timeout clear on a written one
      // lock_timeout stays through the relock that auto_relock starts, so it is read after the fact.
      if (we && addr == A_STATUS && wdata[4]) ndiv_refused <= 1'b0;
      if (lol) lol_seen <= 1'b1;
      else if (we && addr == A_STATUS && wdata[3]) lol_seen <= 1'b0;
      if (lock_timeout) timeout_seen <= 1'b1;
      else if (we && addr == A_STATUS && wdata[7]) timeout_seen <= 1'b0;

      // LOLCNT: saturates; any write clears it
      if (we && addr == A_LOLCNT) lolcnt <= '0;
      else if (lol && lolcnt != 8'hff) lolcnt <= lolcnt + 8'd1;
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:   rdata = {4'd0, trim_ovr, band_ovr, auto_relock, enable};
      A_NDIV:   rdata = {3'd0, ndiv_reg};
      A_BAND:   rdata = {4'd0, band};
      A_TRIM:   rdata = {2'd0, trim};
      A_STATUS: rdata = {timeout_seen, retries, ndiv_refused, lol_seen, trim_sat, search_fail, locked};
      A_LOLCNT: rdata = lolcnt;
      A_DUTY:   rdata = 8'd0;
      default:  rdata = 8'd0;
    endcase
  end

endmodule
