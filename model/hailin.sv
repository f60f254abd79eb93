// ============================================================================
// hailin.sv
// Real-number model of the amplifier in its loop
// ============================================================================
// All node equations are differential (P minus N), per side capacitance and
// conductance. The linear part advances by its exact zero-order-hold
// discretisation; the tanh and odd-order residues are held over each step.
`timescale 1ns / 1fs

module hailin #(
  parameter string PARAMS     = "hailin.params",  // file written by the fit
  parameter real   STEP_NS    = 0.1,              // fixed step, at most 0.1 ns
  parameter real   SOURCE_OHM = 0.0,              // driving resistance in series with each input pin
  parameter real   LOAD_F     = 2.0e-12           // load capacitance from each output to ground
) (
  input  real VDD,
  input  real INP,
  input  real INN,
  input  real VOCM,
  output real OUTP,
  output real OUTN
);

  // ==========================================================================
  // Parameters from the fit
  // ==========================================================================
  localparam int COUNT = 21;

  real rg_ohm, rf_ohm, rsh_ohm, cx_f;
  real gm1_s, r1_ohm, c1_f, i1_rise_a, i1_fall_a;
  real gm2_s, r2_ohm, c2_f, g3_s_per_v2, g5_s_per_v4, g7_s_per_v6, cc_f, rz_ohm;
  real out_headroom_v, out_floor_v, o1_limit_v, cm_bw_hz;

  string file_name;
  string names [COUNT];
  bit    signed_ok [COUNT];   // g3, g5 and g7 may take either sign
  real   values [COUNT];
  bit    seen [COUNT];

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // A whole token in %e/%f/%g form; nan and inf are refused.
  function automatic bit is_number(input string s);
    int i;
    int n;
    int mantissa;
    int exponent;
    n = s.len();
    i = 0;
    mantissa = 0;
    exponent = 0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i++;
    for (int k = 0; k < n && i < n && is_digit(s[i]); k++) begin i++; mantissa++; end
    if (i < n && s[i] == ".") begin
      i++;
      for (int k = 0; k < n && i < n && is_digit(s[i]); k++) begin i++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      for (int k = 0; k < n && i < n && is_digit(s[i]); k++) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == n;
  endfunction

  task automatic read_params();
    int    fd;
    int    line_no;
    int    fields;
    int    found;
    int    code;
    string line;
    string name;
    string value;
    string extra;
    real   v;
    names = '{"rg_ohm", "rf_ohm", "rsh_ohm", "cx_f",
              "gm1_s", "r1_ohm", "c1_f", "i1_rise_a", "i1_fall_a",
              "gm2_s", "r2_ohm", "c2_f", "g3_s_per_v2", "g5_s_per_v4", "g7_s_per_v6",
              "cc_f", "rz_ohm", "out_headroom_v", "out_floor_v", "o1_limit_v", "cm_bw_hz"};
    for (int k = 0; k < COUNT; k++) begin
      signed_ok[k] = names[k] == "g3_s_per_v2" || names[k] == "g5_s_per_v4" || names[k] == "g7_s_per_v6";
      seen[k]      = 0;
      values[k]    = 0.0;
    end
    // A +params=FILE plusarg names the file at run time.
    file_name = PARAMS;
    if ($value$plusargs("params=%s", file_name)) begin end
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "hailin: parameter file %s: cannot open", file_name);
    line_no = 0;
    for (int guard = 0; guard < 100000 && !$feof(fd); guard++) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      line_no++;
      name  = "";
      value = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, value, extra);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (fields != 2)
        $fatal(1, "hailin: parameter file %s line %0d: item '%s' needs exactly one value, not '%s %s'",
               file_name, line_no, name, value, extra);
      found = -1;
      for (int k = 0; k < COUNT; k++) if (names[k] == name) found = k;
      if (found < 0)
        $fatal(1, "hailin: parameter file %s line %0d: unknown name '%s'", file_name, line_no, name);
      if (seen[found])
        $fatal(1, "hailin: parameter file %s line %0d: duplicated name '%s'", file_name, line_no, name);
      if (!is_number(value))
        $fatal(1, "hailin: parameter file %s line %0d: value of '%s' does not parse: '%s'",
               file_name, line_no, name, value);
      v = value.atoreal();
      if (v - v != 0.0)
        $fatal(1, "hailin: parameter file %s line %0d: value of '%s' is not finite: '%s'",
               file_name, line_no, name, value);
      if (!signed_ok[found] && !(v > 0.0))
        $fatal(1, "hailin: parameter file %s line %0d: value of '%s' must be > 0, got %g",
               file_name, line_no, name, v);
      seen[found]   = 1;
      values[found] = v;
    end
    $fclose(fd);
    for (int k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "hailin: parameter file %s: missing name '%s'", file_name, names[k]);
    rg_ohm         = values[0];
    rf_ohm         = values[1];
    rsh_ohm        = values[2];
    cx_f           = values[3];
    gm1_s          = values[4];
    r1_ohm         = values[5];
    c1_f           = values[6];
    i1_rise_a      = values[7];
    i1_fall_a      = values[8];
    gm2_s          = values[9];
    r2_ohm         = values[10];
    c2_f           = values[11];
    g3_s_per_v2    = values[12];
    g5_s_per_v4    = values[13];
    g7_s_per_v6    = values[14];
    cc_f           = values[15];
    rz_ohm         = values[16];
    out_headroom_v = values[17];
    out_floor_v    = values[18];
    o1_limit_v     = values[19];
    cm_bw_hz       = values[20];
  endtask

  // ==========================================================================
  // Linear system x' = A x + B u
  // ==========================================================================
  // x = (vx, v1, vo, vc), u = (vi, i1(vx) - gm1 vx, -(g3 vo^3 + g5 vo^5 + g7 vo^7)).
  real h_s;        // step in seconds
  real rin_ohm;    // input resistor plus source
  real co_f;       // output node: c2 plus load

  real a [4][4];
  real b [4][3];

  task automatic build_system();
    for (int r = 0; r < 4; r++) begin
      for (int c = 0; c < 4; c++) a[r][c] = 0.0;
      for (int c = 0; c < 3; c++) b[r][c] = 0.0;
    end
    // ---- feedback network and summing node --------------------------------
    // cx dvx/dt = (vi - vx)/rin + (-vo - vx)/rf - vx/rsh
    a[0][0] = -(1.0 / rin_ohm + 1.0 / rf_ohm + 1.0 / rsh_ohm) / cx_f;
    a[0][2] = -1.0 / (rf_ohm * cx_f);
    b[0][0] =  1.0 / (rin_ohm * cx_f);
    // ---- stage 1 --------------------------------------------------------------
    // c1 dv1/dt = -i1(vx) - v1/r1 - ic,  ic = (v1 - vc - vo)/rz
    a[1][0] = -gm1_s / c1_f;
    a[1][1] = -(1.0 / r1_ohm + 1.0 / rz_ohm) / c1_f;
    a[1][2] =  1.0 / (rz_ohm * c1_f);
    a[1][3] =  1.0 / (rz_ohm * c1_f);
    b[1][1] = -1.0 / c1_f;
    // ---- stage 2 with its Miller branch ---------------------------------------
    // (c2 + load) dvo/dt = -gm2 v1 - vo/r2 - (g3 vo^3 + g5 vo^5 + g7 vo^7) + ic + (-vx - vo)/rf
    a[2][0] = -1.0 / (rf_ohm * co_f);
    a[2][1] = (1.0 / rz_ohm - gm2_s) / co_f;
    a[2][2] = -(1.0 / r2_ohm + 1.0 / rz_ohm + 1.0 / rf_ohm) / co_f;
    a[2][3] = -1.0 / (rz_ohm * co_f);
    b[2][2] =  1.0 / co_f;
    // cc dvc/dt = ic
    a[3][1] =  1.0 / (rz_ohm * cc_f);
    a[3][2] = -1.0 / (rz_ohm * cc_f);
    a[3][3] = -1.0 / (rz_ohm * cc_f);
  endtask

  // ==========================================================================
  // Exact zero-order hold: exp([[A, B], [0, 0]] h)
  // ==========================================================================
  // Scaling and squaring: the scaled norm is at most 1/2, where 24 Taylor
  // terms leave a remainder near 1e-31, far below double precision.
  localparam int N_AUG  = 7;
  localparam int TERMS  = 24;

  real m_aug [N_AUG][N_AUG];
  real e_aug [N_AUG][N_AUG];
  real term  [N_AUG][N_AUG];
  real work  [N_AUG][N_AUG];

  task automatic matrix_exponential();
    real norm;
    real row;
    real scale;
    real acc;
    int  squarings;
    for (int r = 0; r < N_AUG; r++)
      for (int c = 0; c < N_AUG; c++) m_aug[r][c] = 0.0;
    for (int r = 0; r < 4; r++) begin
      for (int c = 0; c < 4; c++) m_aug[r][c]     = a[r][c] * h_s;
      for (int c = 0; c < 3; c++) m_aug[r][4 + c] = b[r][c] * h_s;
    end
    norm = 0.0;
    for (int r = 0; r < N_AUG; r++) begin
      row = 0.0;
      for (int c = 0; c < N_AUG; c++) row += (m_aug[r][c] < 0.0) ? -m_aug[r][c] : m_aug[r][c];
      if (row > norm) norm = row;
    end
    squarings = 0;
    scale     = 1.0;
    for (int k = 0; k < 200 && norm * scale > 0.5; k++) begin
      scale     = scale / 2.0;
      squarings = squarings + 1;
    end
    if (norm * scale > 0.5) $fatal(1, "hailin: step matrix norm %g out of range", norm);
    for (int r = 0; r < N_AUG; r++)
      for (int c = 0; c < N_AUG; c++) begin
        m_aug[r][c] = m_aug[r][c] * scale;
        e_aug[r][c] = (r == c) ? 1.0 : 0.0;
        term[r][c]  = (r == c) ? 1.0 : 0.0;
      end
    // Taylor series
    for (int k = 1; k <= TERMS; k++) begin
      for (int r = 0; r < N_AUG; r++)
        for (int c = 0; c < N_AUG; c++) begin
          acc = 0.0;
          for (int j = 0; j < N_AUG; j++) acc += term[r][j] * m_aug[j][c];
          work[r][c] = acc / k;
        end
      for (int r = 0; r < N_AUG; r++)
        for (int c = 0; c < N_AUG; c++) begin
          term[r][c]  = work[r][c];
          e_aug[r][c] = e_aug[r][c] + work[r][c];
        end
    end
    // squaring
    for (int s = 0; s < squarings; s++) begin
      for (int r = 0; r < N_AUG; r++)
        for (int c = 0; c < N_AUG; c++) begin
          acc = 0.0;
          for (int j = 0; j < N_AUG; j++) acc += e_aug[r][j] * e_aug[j][c];
          work[r][c] = acc;
        end
      for (int r = 0; r < N_AUG; r++)
        for (int c = 0; c < N_AUG; c++) e_aug[r][c] = work[r][c];
    end
  endtask

  // Phi and Gamma as scalars: the step below is unrolled for speed.
  real p00, p01, p02, p03, p10, p11, p12, p13;
  real p20, p21, p22, p23, p30, p31, p32, p33;
  real g00, g01, g02, g10, g11, g12, g20, g21, g22, g30, g31, g32;

  task automatic keep_phi_gamma();
    p00 = e_aug[0][0]; p01 = e_aug[0][1]; p02 = e_aug[0][2]; p03 = e_aug[0][3];
    p10 = e_aug[1][0]; p11 = e_aug[1][1]; p12 = e_aug[1][2]; p13 = e_aug[1][3];
    p20 = e_aug[2][0]; p21 = e_aug[2][1]; p22 = e_aug[2][2]; p23 = e_aug[2][3];
    p30 = e_aug[3][0]; p31 = e_aug[3][1]; p32 = e_aug[3][2]; p33 = e_aug[3][3];
    g00 = e_aug[0][4]; g01 = e_aug[0][5]; g02 = e_aug[0][6];
    g10 = e_aug[1][4]; g11 = e_aug[1][5]; g12 = e_aug[1][6];
    g20 = e_aug[2][4]; g21 = e_aug[2][5]; g22 = e_aug[2][6];
    g30 = e_aug[3][4]; g31 = e_aug[3][5]; g32 = e_aug[3][6];
  endtask

  // ==========================================================================
  // State and one step
  // ==========================================================================
  real vx, v1, vo, vc;          // differential states
  real vcm;                     // output common mode
  real cm_pull;                 // 1 - exp(-2 pi cm_bw h)
  real u_vi, u_i1, u_nl;        // inputs held over the step
  real vo2;
  real vocm_held, vdd_held;
  real vx_next, v1_next, vo_next, vc_next;
  real i1_max;
  real out_high, pin_p, pin_n;

  // ==========================================================================
  // Run
  // ==========================================================================
  // Inputs are read at each step's start; a bench that changes them at the
  // step instants races with the model, so change them between steps. The
  // step is written out in line: task calls in Icarus cost about as much as
  // the arithmetic.
  initial begin
    if (!(STEP_NS > 0.0 && STEP_NS <= 0.1))
      $fatal(1, "hailin: STEP_NS must lie in (0, 0.1], got %g", STEP_NS);
    if (SOURCE_OHM < 0.0) $fatal(1, "hailin: SOURCE_OHM must be >= 0, got %g", SOURCE_OHM);
    if (!(LOAD_F >= 0.0)) $fatal(1, "hailin: LOAD_F must be >= 0, got %g", LOAD_F);
    read_params();
    h_s     = STEP_NS * 1.0e-9;
    rin_ohm = rg_ohm + SOURCE_OHM;
    co_f    = c2_f + LOAD_F;
    cm_pull = 1.0 - $exp(-2.0 * 3.14159265358979323846 * cm_bw_hz * h_s);
    build_system();
    matrix_exponential();
    keep_phi_gamma();
    // +show_discretisation prints Phi and Gamma, for tests
    if ($test$plusargs("show_discretisation"))
      for (int r = 0; r < 4; r++)
        for (int c = 0; c < 7; c++)
          $display("hailin: %s %0d %0d %.17e", (c < 4) ? "phi" : "gamma", r, (c < 4) ? c : c - 4,
                   e_aug[r][c]);
    vx = 0.0;
    v1 = 0.0;
    vo = 0.0;
    vc = 0.0;
    // time-0 inputs set by the bench in the same instant
    #0;
    vcm      = VOCM;
    vdd_held = VDD;
    out_high = vdd_held - out_headroom_v;
    OUTP     = (vcm < out_floor_v) ? out_floor_v : ((vcm > out_high) ? out_high : vcm);
    OUTN     = OUTP;
    forever begin
      // ---- feedback network: source voltage, held ----------------------------
      u_vi      = INP - INN;
      // ---- stage 1: i1(vx) = I tanh(gm1 vx / I), I by direction --------------
      i1_max    = (vx >= 0.0) ? i1_rise_a : i1_fall_a;
      u_i1      = i1_max * $tanh(gm1_s * vx / i1_max) - gm1_s * vx;
      // ---- stage 2: odd output nonlinearity ---------------------------------
      vo2       = vo * vo;
      u_nl      = -vo * vo2 * (g3_s_per_v2 + vo2 * (g5_s_per_v4 + vo2 * g7_s_per_v6));
      vocm_held = VOCM;
      vdd_held  = VDD;
      #(STEP_NS);
      // ---- all blocks' linear part: x <- Phi x + Gamma u ---------------------
      vx_next = p00 * vx + p01 * v1 + p02 * vo + p03 * vc + g00 * u_vi + g01 * u_i1 + g02 * u_nl;
      v1_next = p10 * vx + p11 * v1 + p12 * vo + p13 * vc + g10 * u_vi + g11 * u_i1 + g12 * u_nl;
      vo_next = p20 * vx + p21 * v1 + p22 * vo + p23 * vc + g20 * u_vi + g21 * u_i1 + g22 * u_nl;
      vc_next = p30 * vx + p31 * v1 + p32 * vo + p33 * vc + g30 * u_vi + g31 * u_i1 + g32 * u_nl;
      vx      = vx_next;
      v1      = v1_next;
      vo      = vo_next;
      vc      = vc_next;
      // ---- common-mode loop: exact first-order pull toward VOCM ---------------
      vcm     = vcm + (vocm_held - vcm) * cm_pull;
      // ---- swing limits ---------------------------------------------------------
      // The state vo follows the clipped pins, so nothing winds up.
      if (v1 >  o1_limit_v) v1 =  o1_limit_v;
      if (v1 < -o1_limit_v) v1 = -o1_limit_v;
      out_high = vdd_held - out_headroom_v;
      pin_p    = vcm + 0.5 * vo;
      pin_n    = vcm - 0.5 * vo;
      OUTP     = (pin_p < out_floor_v) ? out_floor_v : ((pin_p > out_high) ? out_high : pin_p);
      OUTN     = (pin_n < out_floor_v) ? out_floor_v : ((pin_n > out_high) ? out_high : pin_n);
      vo       = OUTP - OUTN;
    end
  end

endmodule
