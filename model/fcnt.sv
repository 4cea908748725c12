// ==============================================================================
// fcnt.sv               Ring-cycle counter: fb / 4 into a 9-bit count
// ==============================================================================
`timescale 1ps / 1fs

module fcnt (
  input  logic       fb,
  input  logic       cnt_en,
  input  logic       rst,
  output logic [8:0] c,
  output logic       ovf
);

  logic q2;
  logic q4;
  logic en_s;
  logic en_r;

  initial begin
    q2 = 1'b0;
    q4 = 1'b0;
    en_s = 1'b0;
    en_r = 1'b0;
    c = '0;
    ovf = 1'b0;
  end

  // prescaler: runs whenever the ring runs
  always @(posedge fb) q2 <= ~q2;
  always @(posedge q2) q4 <= ~q4;

  // cnt_en retimed: sampled at q4's rise, passed on at its fall, so the count clock has no runt
  always @(posedge q4) en_s <= cnt_en;
  always @(negedge q4) en_r <= en_s;

  // count with a sticky wrap flag
  always @(posedge q4 or posedge rst) begin
    if (rst) begin
      c <= '0;
      ovf <= 1'b0;
    end else if (en_r) begin
      c <= c + 9'd1;
      if (c == 9'd511) ovf <= 1'b1;
    end
  end

endmodule
