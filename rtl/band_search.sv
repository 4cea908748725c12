// ==============================================================================
// band_search.sv        Binary band search on fcnt's counts
// ==============================================================================

module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       count_done,
  input  logic [9:0] count,
  input  logic [8:0] target,
  output logic [3:0] band,
  output logic       done
);

  logic [2:0] step;
  logic [3:0] trial;
  logic [3:0] band_last;
  logic [9:0] err_last;
  logic [9:0] err;
  logic       high;

  // count is {ovf, c}: a wrapped count reads above every target
  assign high = count > {1'b0, target};
  assign err  = high ? count - {1'b0, target} : {1'b0, target} - count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step      <= '0;
      trial     <= 4'd8;
      band      <= 4'd8;
      band_last <= '0;
      err_last  <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        step  <= '0;
        trial <= 4'd8;
        band  <= 4'd8;
      end else if (count_done) begin
        case (step)
          // binary steps: a band that counts high loses its bit
          3'd0, 3'd1, 3'd2: begin
            trial <= (high ? trial & ~(4'd8 >> step) : trial) | (4'd4 >> step);
            band  <= (high ? trial & ~(4'd8 >> step) : trial) | (4'd4 >> step);
            step  <= step + 3'd1;
          end
          // fourth step: the fifth count goes to the neighbour across the target
          3'd3: begin
            band_last <= trial;
            err_last  <= err;
            if (high) band <= trial - 4'd1;
            else if (trial != 4'd15) band <= trial + 4'd1;
            step <= 3'd4;
          end
          // the nearer of the last two bands wins; a tie keeps the fourth step's band
          3'd4: begin
            if (err >= err_last) band <= band_last;
            done <= 1'b1;
            step <= 3'd5;
          end
          default: ;
        endcase
      end
    end
  end

endmodule
