// ==============================================================================
// divider.sv            Divide by N, select window, fb gate
// ==============================================================================
`timescale 1ps / 1fs

module divider (
  input  logic       fb,
  input  logic       fb_own,
  input  logic       ref_clk,
  input  logic [4:0] ndiv,
  input  logic       rstb,
  input  logic       inj_en,
  input  real        period,
  output logic       sel,
  output logic       fbg,
  output int         edge_errors,
  output int         start_errors
);

  int   count;
  int   n;
  logic armed;
  logic running;
  logic en;
  int   window_id;

  initial begin
    count = 0;
    n = 16;
    armed = 1'b0;
    running = 1'b0;
    en = 1'b0;
    sel = 1'b0;
    window_id = 0;
    edge_errors = 0;
    start_errors = 0;
  end

  assign fbg = fb_own & en;

  // reset and restart
  // rstb must rise while ref is low; the first ref rising edge after it is edge 0 of the count.
  always @(rstb) begin
    if (!rstb) begin
      armed = 1'b0;
      running = 1'b0;
      count = 0;
      en = 1'b0;
      sel <= 1'b0;
    end else begin
      if (ref_clk !== 1'b0) start_errors++;
      armed = 1'b1;
    end
  end

  always @(posedge ref_clk) begin
    if (armed) begin
      armed = 1'b0;
      running = 1'b1;
      count = 0;
      n = {27'd0, ndiv};
    end else if (running && inj_en && !sel) begin
      // a reference edge outside the window is lost: a missing or extra ring edge
      edge_errors++;
    end
  end

  // count: the N-th rising edge restarts it
  always @(posedge fb) begin
    if (running) begin
      count++;
      if (count == n) begin
        count = 0;
        n = {27'd0, ndiv};
        sel <= 1'b0;
      end
    end
  end

  // en from the (N-1)-th falling edge to the N-th; the window opens with it in MDLL mode
  always @(negedge fb) begin
    if (running) begin
      en = (count == n - 1);
      // blocking, so that the ring sees the window open on the same falling edge
      if (en && inj_en) begin
        sel = 1'b1;
        window_id++;
      end
    end
  end

  // window time-out: about one ring period around the N-th edge
  always @(posedge sel) begin : timeout
    int id;
    id = window_id;
    #(period * 1e12);
    if (sel && window_id == id) begin
      edge_errors++;
      sel <= 1'b0;
    end
  end

endmodule
