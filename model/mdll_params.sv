// ==============================================================================
// mdll_params.sv        Model parameters and the ring's tuning surface
// ==============================================================================
`timescale 1ps / 1fs

package mdll_params;

  // ring
  real f_band[16];            // Hz at vmid, trim 32, 25 C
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

  // phase window flops
  real pe_window;             // s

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

  // f = f_band * (1 + kv (vctrl - vmid)) * (1 + s_trim (trim - 32)) * (1 + tc (temp - 25))
  // The one place where the ring's frequency is defined: a fitted surface replaces this body.
  function automatic real ring_freq(input logic [3:0] band, input logic [5:0] trim, input real vctrl,
                                    input real temp);
    int code;
    code = {26'd0, trim};
    return f_band[band] * (1.0 + kv * (vctrl - vmid())) * (1.0 + s_trim * (code - 32))
           * (1.0 + tc * (temp - 25.0));
  endfunction

  // -dT/dvctrl of one ring period, s/V
  function automatic real ring_kt(input logic [3:0] band, input logic [5:0] trim, input real vctrl,
                                  input real temp);
    int code;
    real f;
    real dfdv;
    code = {26'd0, trim};
    f = ring_freq(band, trim, vctrl, temp);
    dfdv = f_band[band] * kv * (1.0 + s_trim * (code - 32)) * (1.0 + tc * (temp - 25.0));
    return dfdv / (f * f);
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

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "mdll_params: cannot open %s", path);
    keys_read.delete();
    while (!$feof(fd)) begin
      n = $fgets(line, fd);
      if (n <= 0) continue;
      n = $sscanf(line, "%s %f", key, value);
      if (n < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (n != 2) $fatal(1, "mdll_params: %s: no value for %s", path, key);
      if ($sscanf(key, "f_band_%d", idx) == 1 && idx >= 0 && idx < 16) f_band[idx] = value;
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

    for (int b = 0; b < 16; b++) required.push_back($sformatf("f_band_%0d", b));
    required.push_back("kv");
    required.push_back("s_trim");
    required.push_back("tc");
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
    foreach (required[i])
      if (!was_read(required[i])) $fatal(1, "mdll_params: %s: %s missing", path, required[i]);
    loaded = 1'b1;
  endfunction

endpackage
