// ==============================================================================
// loop_tb.sv            The loop bench's run on the model, preset codes
// ==============================================================================
`timescale 1ps / 1fs

module loop_tb;
  import mdll_params::*;

  localparam int MAX_EDGES = 256;

  // ------------------------------------------------------------------------------
  // plusargs
  // ------------------------------------------------------------------------------
  string params_file;
  string edges_file;
  int    n_div;
  int    band_code;
  int    trim_code;
  int    start_edge;
  real   v_start;
  real   temp;

  // ------------------------------------------------------------------------------
  // reference edges, as the transistor deck's
  // ------------------------------------------------------------------------------
  real t_edge[MAX_EDGES];
  int  n_edges;

  logic       ref_clk = 1'b0;
  logic       rstb_div = 1'b0;
  logic [3:0] band;
  logic [5:0] trim;
  logic [4:0] ndiv;

  logic [8:0] c;
  logic       ovf;
  logic       cmp_hi;
  logic       cmp_lo;
  logic       pe_early;
  logic       pe_late;
  real        vctrl;
  real        e_k;
  logic       compared;
  int         edge_errors;
  int         ring_edges;

  mdll_cycle dut (
    .ref_clk    (ref_clk),
    .band       (band),
    .trim       (trim),
    .ndiv       (ndiv),
    .cnt_en     (1'b0),
    .cnt_rst    (1'b1),
    .rstb_div   (rstb_div),
    .inj_en     (1'b1),
    .vc_hold    (1'b0),
    .cp_en      (1'b1),
    .temp       (temp),
    .c          (c),
    .ovf        (ovf),
    .cmp_hi     (cmp_hi),
    .cmp_lo     (cmp_lo),
    .pe_early   (pe_early),
    .pe_late    (pe_late),
    .vctrl      (vctrl),
    .e_k        (e_k),
    .compared   (compared),
    .edge_errors(edge_errors),
    .ring_edges (ring_edges)
  );

  // ------------------------------------------------------------------------------
  // edges file: one rising edge a line, s
  // ------------------------------------------------------------------------------
  task automatic read_edges(input string path);
    int  fd;
    int  n;
    real t;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "loop_tb: cannot open %s", path);
    n_edges = 0;
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%f\n", t);
      if (n != 1) break;
      if (n_edges == MAX_EDGES) $fatal(1, "loop_tb: more than %0d edges in %s", MAX_EDGES, path);
      if (n_edges > 0 && t <= t_edge[n_edges - 1]) $fatal(1, "loop_tb: edge %0d not after the one before", n_edges);
      t_edge[n_edges] = t;
      n_edges++;
    end
    $fclose(fd);
    if (n_edges < 3) $fatal(1, "loop_tb: %0d edges in %s", n_edges, path);
  endtask

  // ------------------------------------------------------------------------------
  // run
  // ------------------------------------------------------------------------------
  initial begin
    int  k;
    int  compared_edges;
    logic last;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "loop_tb: +params= missing");
    if (!$value$plusargs("edges=%s", edges_file)) $fatal(1, "loop_tb: +edges= missing");
    if (!$value$plusargs("ndiv=%d", n_div)) $fatal(1, "loop_tb: +ndiv= missing");
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "loop_tb: +band= missing");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "loop_tb: +trim= missing");
    if (!$value$plusargs("start_edge=%d", start_edge)) $fatal(1, "loop_tb: +start_edge= missing");
    if (!$value$plusargs("vstart=%f", v_start)) $fatal(1, "loop_tb: +vstart= missing");
    if (!$value$plusargs("temp=%f", temp)) $fatal(1, "loop_tb: +temp= missing");
    if (start_edge < 1) $fatal(1, "loop_tb: the start edge needs an edge before it");

    read_edges(edges_file);
    band = band_code[3:0];
    trim = trim_code[5:0];
    ndiv = n_div[4:0];
    load(params_file);

    // the filter preset, as the deck's .ic, once the model has taken vmid; the codes held from before
    #1;
    dut.v1 = v_start;
    dut.v2 = v_start;
    dut.band_last = band;
    dut.trim_last = trim;

    // rstb_div high at the edge before the start edge: that edge arms the divider, the next starts it
    compared_edges = 0;
    for (k = 0; k < n_edges; k++) begin
      #(t_edge[k] * 1e12 - $realtime);
      if (k == start_edge - 1) rstb_div = 1'b1;
      last = compared;
      ref_clk = 1'b1;
      #1;
      if (compared !== last) begin
        $display("EK %0d %.6f %.9f", compared_edges, e_k * 1e12, vctrl);
        compared_edges++;
      end
      #(1e3);
      ref_clk = 1'b0;
    end
    $display("RESULT loop compared=%0d edge_errors=%0d", compared_edges, edge_errors);
    $finish;
  end

endmodule
