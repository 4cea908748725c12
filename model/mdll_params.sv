// ==============================================================================
// mdll_params.sv        Model parameters and the ring's tuning surface
// ==============================================================================
`timescale 1ps / 1fs

package mdll_params;

  // ring
  real f_band[16];            // Hz at vmid, trim 32, 25 C
  bit  f_band_set[16];        // bands given in the file
  real kv;                    // (df/f) / dvctrl, 1/V
  real s_trim;                // (df/f) per trim code
  real tc;                    // (df/f) per C

  // supply and window comparator
  real vdd;
  real vmid_frac;
  real vl_frac;
  real vh_frac;
  real hyst;                  // V, centred on each threshold

  // pump and filter
  real i_cp;                  // A, MDLL mode
  real cp_pll_div;            // I_cp / this in PLL mode
  real r1;                    // ohm, in series with c1, bypassed in MDLL mode
  real c1;
  real c2;
  real i_leak;                // A, drawn from vctrl
  real g_p;                   // one-cycle kick, share of e_k
  real r_byp;                 // ohm, the R bypass in MDLL mode: the pump's charge reaches C1 through it (0: at once)
  // PFD and pump, MDLL mode: net charge a reference cycle against the skew fbg - refg (pump transient deck),
  // linear between the points, the held-state current beyond them; none: i_cp * skew
  int  cpq_n;
  real cpq_e[16];             // s
  real cpq_q[16];             // C
  // injection's pull, MDLL mode: the skew the PFD sees is e = G + (1 + inj_a)(g - G) for the ring's own gap g
  // (its N-th edge against ref), and inj_b (g - G) stays in the next injection; G is inj_g0 (s)
  real inj_a;
  real inj_b;
  real inj_g0;

  // phase window flops
  real pe_window;             // s

  // ring surface fitted at up to three temperatures: f at VL, vmid and VH for every band at trim 32,
  // and f at trim 0 and 63 over f at trim 32
  int  n_temps;
  real s_temp[3];
  real s_f[3][16][3];
  real s_trim_lo[3];
  real s_trim_hi[3];

  // duty-cycle corrector: open-loop duty against vcont at 40 % input, detector currents, C1
  int  dcc_n;
  real dcc_v[32];
  real dcc_d[32];
  real dcc_i1;                // A, discharges C1 while ck_out is high
  real dcc_i2;                // A, charges C1 while ck_out is low
  real dcc_c1;

  string keys_read[$];
  bit    loaded;

  function automatic real vmid();
    return vmid_frac * vdd;
  endfunction

  function automatic real vl();
    return vl_frac * vdd;
  endfunction

  function automatic real vh();
    return vh_frac * vdd;
  endfunction

  function automatic real lagrange3(input int n, input real x0, input real x1, input real x2,
                                    input real y0, input real y1, input real y2, input real x);
    if (n == 1) return y0;
    if (n == 2) return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // quadratic through VL, vmid and VH inside the window; beyond it a line with the end's slope
  function automatic real window_f(input int i, input int b, input real v);
    real v0;
    real v1;
    real v2;
    real e;
    real h;
    real slope;
    v0 = vl_frac * vdd;
    v1 = vmid_frac * vdd;
    v2 = vh_frac * vdd;
    if (v >= v0 && v <= v2) return lagrange3(3, v0, v1, v2, s_f[i][b][0], s_f[i][b][1], s_f[i][b][2], v);
    e = (v < v0) ? v0 : v2;
    h = 1e-4;
    slope = (lagrange3(3, v0, v1, v2, s_f[i][b][0], s_f[i][b][1], s_f[i][b][2], e + h)
             - lagrange3(3, v0, v1, v2, s_f[i][b][0], s_f[i][b][1], s_f[i][b][2], e - h)) / (2.0 * h);
    return lagrange3(3, v0, v1, v2, s_f[i][b][0], s_f[i][b][1], s_f[i][b][2], e) + slope * (v - e);
  endfunction

  function automatic real trim_factor(input int i, input int code);
    return lagrange3(3, 0.0, 32.0, 63.0, s_trim_lo[i], 1.0, s_trim_hi[i], real'(code));
  endfunction

  // The one place where the ring's frequency is defined. With a fitted surface: window_f and trim_factor
  // at each fitted temperature, then the polynomial through them in temperature. Without one:
  // f = f_band * (1 + kv (vctrl - vmid)) * (1 + s_trim (trim - 32)) * (1 + tc (temp - 25)).
  function automatic real ring_freq(input logic [3:0] band, input logic [5:0] trim, input real vctrl,
                                    input real temp);
    int code;
    int b;
    real f[3];
    code = {26'd0, trim};
    b = {28'd0, band};
    if (n_temps > 0) begin
      for (int i = 0; i < 3; i++) f[i] = (i < n_temps) ? window_f(i, b, vctrl) * trim_factor(i, code) : 0.0;
      return lagrange3(n_temps, s_temp[0], s_temp[1], s_temp[2], f[0], f[1], f[2], temp);
    end
    if (!f_band_set[b]) $fatal(1, "mdll_params: band %0d has no f_band in the parameter file", b);
    return f_band[band] * (1.0 + kv * (vctrl - vmid())) * (1.0 + s_trim * (code - 32))
           * (1.0 + tc * (temp - 25.0));
  endfunction

  // net charge into vctrl a reference cycle at skew e (fbg - refg, s), MDLL mode
  function automatic real cp_charge(input real e);
    if (cpq_n == 0) return i_cp * e;
    if (e <= cpq_e[0]) return cpq_q[0] + i_cp * (e - cpq_e[0]);
    for (int k = 1; k < cpq_n; k++)
      if (e <= cpq_e[k]) return cpq_q[k - 1] + (cpq_q[k] - cpq_q[k - 1]) * (e - cpq_e[k - 1]) / (cpq_e[k] - cpq_e[k - 1]);
    return cpq_q[cpq_n - 1] + i_cp * (e - cpq_e[cpq_n - 1]);
  endfunction

  // -dT/dvctrl of one ring period, s/V
  function automatic real ring_kt(input logic [3:0] band, input logic [5:0] trim, input real vctrl,
                                  input real temp);
    real dv;
    dv = 1e-3;
    return (1.0 / ring_freq(band, trim, vctrl - dv, temp) - 1.0 / ring_freq(band, trim, vctrl + dv, temp))
           / (2.0 * dv);
  endfunction

  // corrector's output duty at 40 % input against vcont, linear between the fitted points, held at the ends
  function automatic real dcc_duty40(input real v);
    if (v <= dcc_v[0]) return dcc_d[0];
    for (int k = 1; k < dcc_n; k++)
      if (v <= dcc_v[k]) return dcc_d[k - 1] + (dcc_d[k] - dcc_d[k - 1]) * (v - dcc_v[k - 1]) / (dcc_v[k] - dcc_v[k - 1]);
    return dcc_d[dcc_n - 1];
  endfunction

  // f<temperature index>_<vl|vm|vh>_<band> as 48 i + 3 band + (0, 1, 2 for vl, vm, vh); -1 for any other
  // key. Parsed by hand, since $sscanf's %d reads through underscores.
  function automatic int surface_index(input string key);
    byte ch;
    int i;
    int b;
    int j;
    string tag;
    if (key.len() < 7 || key.len() > 8 || key[0] != "f" || key[2] != "_" || key[5] != "_") return -1;
    ch = key[1];
    if (ch < "0" || ch > "2") return -1;
    i = int'(ch) - 48;
    tag = key.substr(3, 4);
    if (tag == "vl") j = 0;
    else if (tag == "vm") j = 1;
    else if (tag == "vh") j = 2;
    else return -1;
    b = 0;
    for (int k = 6; k < key.len(); k++) begin
      ch = key[k];
      if (ch < "0" || ch > "9") return -1;
      b = 10 * b + int'(ch) - 48;
    end
    return (b < 16) ? 48 * i + 3 * b + j : -1;
  endfunction

  function automatic bit was_read(input string key);
    foreach (keys_read[i])
      if (keys_read[i] == key) return 1'b1;
    return 1'b0;
  endfunction

  // key value lines; '#' starts a comment; an unknown or missing key is fatal
  function automatic void load(input string path);
    int fd;
    int n;
    int idx;
    string line;
    string key;
    real value;
    string required[$];
    int i;
    int bands;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "mdll_params: cannot open %s", path);
    keys_read.delete();
    foreach (f_band_set[b]) f_band_set[b] = 1'b0;
    n_temps = 0;
    dcc_n = 0;
    cpq_n = 0;
    r_byp = 0.0;
    inj_a = 0.0;
    inj_b = 0.0;
    inj_g0 = 0.0;
    while (!$feof(fd)) begin
      n = $fgets(line, fd);
      if (n <= 0) continue;
      n = $sscanf(line, "%s %f", key, value);
      if (n < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (n != 2) $fatal(1, "mdll_params: %s: no value for %s", path, key);
      if ($sscanf(key, "f_band_%d", idx) == 1 && idx >= 0 && idx < 16) begin
        f_band[idx] = value;
        f_band_set[idx] = 1'b1;
      end
      else if (key == "temps" && value >= 1 && value <= 3) n_temps = int'(value);
      else if ($sscanf(key, "temp_%d", i) == 1 && i >= 0 && i < 3) s_temp[i] = value;
      else if ($sscanf(key, "trim_lo_%d", i) == 1 && i >= 0 && i < 3) s_trim_lo[i] = value;
      else if ($sscanf(key, "trim_hi_%d", i) == 1 && i >= 0 && i < 3) s_trim_hi[i] = value;
      else if (surface_index(key) >= 0) s_f[surface_index(key) / 48][(surface_index(key) % 48) / 3][surface_index(key) % 3] = value;
      else if (key == "dcc_points" && value >= 2 && value <= 32) dcc_n = int'(value);
      else if ($sscanf(key, "dcc_v_%d", i) == 1 && i >= 0 && i < 32) dcc_v[i] = value;
      else if ($sscanf(key, "dcc_d_%d", i) == 1 && i >= 0 && i < 32) dcc_d[i] = value;
      else if (key == "cpq_points" && value >= 2 && value <= 16) cpq_n = int'(value);
      else if ($sscanf(key, "cpq_e_%d", i) == 1 && i >= 0 && i < 16) cpq_e[i] = value;
      else if ($sscanf(key, "cpq_q_%d", i) == 1 && i >= 0 && i < 16) cpq_q[i] = value;
      else if (key == "r_byp") r_byp = value;
      else if (key == "inj_a") inj_a = value;
      else if (key == "inj_b") inj_b = value;
      else if (key == "inj_g0") inj_g0 = value;
      else if (key == "dcc_i1") dcc_i1 = value;
      else if (key == "dcc_i2") dcc_i2 = value;
      else if (key == "dcc_c1") dcc_c1 = value;
      else if (key == "kv") kv = value;
      else if (key == "s_trim") s_trim = value;
      else if (key == "tc") tc = value;
      else if (key == "vdd") vdd = value;
      else if (key == "vmid_frac") vmid_frac = value;
      else if (key == "vl_frac") vl_frac = value;
      else if (key == "vh_frac") vh_frac = value;
      else if (key == "hyst") hyst = value;
      else if (key == "i_cp") i_cp = value;
      else if (key == "cp_pll_div") cp_pll_div = value;
      else if (key == "r1") r1 = value;
      else if (key == "c1") c1 = value;
      else if (key == "c2") c2 = value;
      else if (key == "i_leak") i_leak = value;
      else if (key == "g_p") g_p = value;
      else if (key == "pe_window") pe_window = value;
      else $fatal(1, "mdll_params: %s: unknown key %s", path, key);
      keys_read.push_back(key);
    end
    $fclose(fd);

    // a fitted surface replaces the linear ring
    if (n_temps > 0) begin
      for (int t = 0; t < n_temps; t++) begin
        required.push_back($sformatf("temp_%0d", t));
        required.push_back($sformatf("trim_lo_%0d", t));
        required.push_back($sformatf("trim_hi_%0d", t));
        for (int bb = 0; bb < 16; bb++) begin
          required.push_back($sformatf("f%0d_vl_%0d", t, bb));
          required.push_back($sformatf("f%0d_vm_%0d", t, bb));
          required.push_back($sformatf("f%0d_vh_%0d", t, bb));
        end
      end
    end else begin
      // a linear ring needs the bands it will run on: at least one, and a call on another is fatal
      bands = 0;
      foreach (f_band_set[bb]) bands += f_band_set[bb];
      if (bands == 0) required.push_back("f_band_0");
      required.push_back("kv");
      required.push_back("s_trim");
      required.push_back("tc");
    end
    // the DCC is optional as a whole
    if (dcc_n > 0) begin
      for (int k = 0; k < dcc_n; k++) begin
        required.push_back($sformatf("dcc_v_%0d", k));
        required.push_back($sformatf("dcc_d_%0d", k));
      end
      required.push_back("dcc_i1");
      required.push_back("dcc_i2");
      required.push_back("dcc_c1");
    end
    // the pump's charge table is optional as a whole; its skews rise
    for (int k = 0; k < cpq_n; k++) begin
      required.push_back($sformatf("cpq_e_%0d", k));
      required.push_back($sformatf("cpq_q_%0d", k));
    end
    required.push_back("vdd");
    required.push_back("vmid_frac");
    required.push_back("vl_frac");
    required.push_back("vh_frac");
    required.push_back("hyst");
    required.push_back("i_cp");
    required.push_back("cp_pll_div");
    required.push_back("r1");
    required.push_back("c1");
    required.push_back("c2");
    required.push_back("i_leak");
    required.push_back("g_p");
    required.push_back("pe_window");
    foreach (required[r])
      if (!was_read(required[r])) $fatal(1, "mdll_params: %s: %s missing", path, required[r]);
    for (int k = 1; k < cpq_n; k++)
      if (cpq_e[k] <= cpq_e[k - 1]) $fatal(1, "mdll_params: %s: cpq_e_%0d not above cpq_e_%0d", path, k, k - 1);
    loaded = 1'b1;
  endfunction

endpackage
