// ============================================================================
// hailin.sv
// Real-number model of the amplifier in its loop
// ============================================================================
// All node equations are differential (P minus N), per side capacitance and
// conductance. The linear part advances by its exact zero-order-hold
// discretisation; the tanh, cubic and rail residues are held over each step.
// While every input holds still and the states have settled, the model
// sleeps until an input moves and then advances by the whole interval at
// once, through powers of the one-step matrices.
`timescale 1ns / 1fs

module hailin #(
  parameter        PARAMS_FULL  = "model/params/hailin_tt_full.params",   // LP low
  parameter        PARAMS_LOWER = "model/params/hailin_tt_lower.params",  // LP high
  parameter real   STEP_NS      = 0.1,       // fixed step, at most 0.1 ns
  parameter real   SOURCE_OHM   = 0.0,       // driving resistance in series with each input pin
  parameter real   LOAD_F       = 2.0e-12    // load capacitance from each output to VSS
) (
  input  real VDD,
  input  real VSS,
  input  real INP,
  input  real INN,
  output real OUTP,
  output real OUTN,
  input  real VOCM,
  input  real LP,
  input  real PD,
  // A real port carries no current back, so a load that draws charge (an
  // ADC's sampling capacitor) drives these; left open they read zero.
  input  real IOUTP,                         // current drawn from OUTP, A
  input  real IOUTN                          // current drawn from OUTN, A
);

  // ==========================================================================
  // Limits of use
  // ==========================================================================
  localparam real SUPPLY_MIN_V   = 1.62;
  localparam real SUPPLY_MAX_V   = 1.98;
  localparam real POWER_ON_V     = 1.3;      // below it every state is reset
  localparam real INPUT_CM_MIN_V = 0.0;
  localparam real INPUT_CM_MAX_V = 0.4;
  localparam real PIN_MARGIN_V   = 0.3;      // beyond a rail by more is a warning
  localparam real SWING_V        = 0.4;      // full scale, each output about VOCM
  localparam real SETTLED_V      = 1.0e-9;   // largest state change a step for sleeping
  localparam real RAIL_VO_MAX_V  = 1.25;     // rail term held beyond: the fit's largest swing is 1.2 V
  localparam int  POWERS         = 16;
  localparam int  LONGEST        = (1 << POWERS) - 1;   // steps in the longest jump

  // ==========================================================================
  // Parameters from the fit, one set a setting
  // ==========================================================================
  localparam int COUNT = 22;

  string names [COUNT];
  real   sets [2][COUNT];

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

  // 0: must be > 0, 1: any sign (cubic), 2: >= 0 (a time or a term that may vanish)
  function automatic int kind_of(input string name);
    if (name == "g3_s_per_v2") return 1;
    if (name == "rail_g_s" || name == "wake_us") return 2;
    return 0;
  endfunction

  task automatic read_params(input int setting, input string file_name);
    int    fd;
    int    line_no;
    int    fields;
    int    found;
    int    code;
    int    kind;
    string line;
    string name;
    string value;
    string extra;
    real   v;
    bit    seen [COUNT];
    for (int k = 0; k < COUNT; k++) begin
      seen[k]          = 0;
      sets[setting][k] = 0.0;
    end
    if (file_name.len() == 0) $fatal(1, "hailin: no parameter file for setting %0d", setting);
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
      kind = kind_of(name);
      if (kind == 0 && !(v > 0.0))
        $fatal(1, "hailin: parameter file %s line %0d: value of '%s' must be > 0, got %g",
               file_name, line_no, name, v);
      if (kind == 2 && v < 0.0)
        $fatal(1, "hailin: parameter file %s line %0d: value of '%s' must be >= 0, got %g",
               file_name, line_no, name, v);
      seen[found]          = 1;
      sets[setting][found] = v;
    end
    $fclose(fd);
    for (int k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "hailin: parameter file %s: missing name '%s'", file_name, names[k]);
  endtask

  // ---- the working set ---------------------------------------------------------
  real rg_ohm, rf_ohm, rsh_ohm, cx_f;
  real gm1_s, r1_ohm, c1_f, i1_rise_a, i1_fall_a;
  real gm2_s, r2_ohm, c2_f, g3_s_per_v2, rail_g_s, rail_v, cc_f, rz_ohm;
  real out_headroom_v, out_floor_v, o1_limit_v, cm_bw_hz, wake_us;

  task automatic use_values(input bit setting);
    rg_ohm         = sets[setting][0];
    rf_ohm         = sets[setting][1];
    rsh_ohm        = sets[setting][2];
    cx_f           = sets[setting][3];
    gm1_s          = sets[setting][4];
    r1_ohm         = sets[setting][5];
    c1_f           = sets[setting][6];
    i1_rise_a      = sets[setting][7];
    i1_fall_a      = sets[setting][8];
    gm2_s          = sets[setting][9];
    r2_ohm         = sets[setting][10];
    c2_f           = sets[setting][11];
    g3_s_per_v2    = sets[setting][12];
    rail_g_s       = sets[setting][13];
    rail_v         = sets[setting][14];
    cc_f           = sets[setting][15];
    rz_ohm         = sets[setting][16];
    out_headroom_v = sets[setting][17];
    out_floor_v    = sets[setting][18];
    o1_limit_v     = sets[setting][19];
    cm_bw_hz       = sets[setting][20];
    wake_us        = sets[setting][21];
  endtask

  // ==========================================================================
  // Linear system x' = A x + B u
  // ==========================================================================
  // x = (vx, v1, vo, vc), u = (vi, i1(vx) - gm1 vx, i_out), where i_out is
  // -(g3 vo^3 + rail_g rail_v (sinh(vo / rail_v) - vo / rail_v)) less the
  // load's differential current. The rail term is stage 2's conduction rising
  // toward both rails; every term of its series has one sign, so it cannot
  // cancel itself.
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
    // (c2 + load) dvo/dt = -gm2 v1 - vo/r2 + i_out + ic + (-vx - vo)/rf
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

  // ---- one step, and 2^k steps, of each setting -----------------------------------
  // jump[s][k] holds exp([[A, B], [0, 0]] 2^k h) of setting s, top four rows.
  real jump [2][POWERS][4][N_AUG];

  task automatic discretise(input bit setting);
    real acc;
    for (int r = 0; r < 4; r++)
      for (int c = 0; c < N_AUG; c++) jump[setting][0][r][c] = e_aug[r][c];
    for (int k = 1; k < POWERS; k++) begin
      for (int r = 0; r < N_AUG; r++)
        for (int c = 0; c < N_AUG; c++) begin
          acc = 0.0;
          for (int j = 0; j < N_AUG; j++) acc += e_aug[r][j] * e_aug[j][c];
          work[r][c] = acc;
        end
      for (int r = 0; r < N_AUG; r++)
        for (int c = 0; c < N_AUG; c++) e_aug[r][c] = work[r][c];
      for (int r = 0; r < 4; r++)
        for (int c = 0; c < N_AUG; c++) jump[setting][k][r][c] = e_aug[r][c];
    end
  endtask

  // Phi and Gamma of the working set as scalars: the step below is unrolled for speed.
  real p00, p01, p02, p03, p10, p11, p12, p13;
  real p20, p21, p22, p23, p30, p31, p32, p33;
  real g00, g01, g02, g10, g11, g12, g20, g21, g22, g30, g31, g32;

  task automatic use_step(input bit setting);
    p00 = jump[setting][0][0][0]; p01 = jump[setting][0][0][1]; p02 = jump[setting][0][0][2]; p03 = jump[setting][0][0][3];
    p10 = jump[setting][0][1][0]; p11 = jump[setting][0][1][1]; p12 = jump[setting][0][1][2]; p13 = jump[setting][0][1][3];
    p20 = jump[setting][0][2][0]; p21 = jump[setting][0][2][1]; p22 = jump[setting][0][2][2]; p23 = jump[setting][0][2][3];
    p30 = jump[setting][0][3][0]; p31 = jump[setting][0][3][1]; p32 = jump[setting][0][3][2]; p33 = jump[setting][0][3][3];
    g00 = jump[setting][0][0][4]; g01 = jump[setting][0][0][5]; g02 = jump[setting][0][0][6];
    g10 = jump[setting][0][1][4]; g11 = jump[setting][0][1][5]; g12 = jump[setting][0][1][6];
    g20 = jump[setting][0][2][4]; g21 = jump[setting][0][2][5]; g22 = jump[setting][0][2][6];
    g30 = jump[setting][0][3][4]; g31 = jump[setting][0][3][5]; g32 = jump[setting][0][3][6];
  endtask

  // ==========================================================================
  // State
  // ==========================================================================
  real vx, v1, vo, vc;          // differential states
  real vcm;                     // output common mode
  real cm_pull;                 // 1 - exp(-2 pi cm_bw h)
  real cm_tau_s;                // 1 / (2 pi cm_bw)
  real u_vi, u_i1, u_nl;        // inputs held over the step
  real rail_x;                  // rail term's argument, vo / rail_v
  real rail_x_max;              // its bound, below one step's overshoot
  real vx_next, v1_next, vo_next, vc_next, vcm_next;
  real i1_max;
  real out_high, out_low, pin_p, pin_n;
  real cm_target;
  real change;

  // ---- inputs, each held at its last finite value -------------------------------
  real vdd_in, vss_in, inp_in, inn_in, vocm_in, lp_in, pd_in, ioutp_in, ioutn_in;
  bit  bad [9];

  // ---- warnings: each counts entries into its condition --------------------------
  int  warn_supply, warn_input_cm, warn_pin, warn_vocm, warn_nan;
  bit  in_supply, in_input_cm, in_pin, in_vocm;

  // ---- modes ------------------------------------------------------------------------
  bit  setting;                 // 0 full, 1 lower
  bit  powered;                 // supply above the power-on threshold
  bit  running;                 // amplifying: powered, PD low and awake
  real wake_at_ns;              // end of the present wake-up
  int  steps_still;             // steps since an input last moved
  bit  control_event, signal_event;
  string where;                 // this instance, for its messages

  always @(VDD, VSS, VOCM, LP, PD) control_event = 1;
  always @(INP, INN, IOUTP, IOUTN) signal_event  = 1;

  function automatic real finite_or(input real value, input real held, input bit [3:0] index,
                                    input string pin);
    if (value != value || value - value != 0.0) begin
      if (!bad[index]) begin
        bad[index] = 1;
        warn_nan++;
        $display("%s: warning at %0.1f ns: %s is not a finite number; its last value %g is held",
                 where, $realtime, pin, held);
      end
      return held;
    end
    bad[index] = 0;
    return value;
  endfunction

  task automatic read_inputs();
    vdd_in   = finite_or(VDD,   vdd_in,   0, "VDD");
    vss_in   = finite_or(VSS,   vss_in,   1, "VSS");
    inp_in   = finite_or(INP,   inp_in,   2, "INP");
    inn_in   = finite_or(INN,   inn_in,   3, "INN");
    vocm_in  = finite_or(VOCM,  vocm_in,  4, "VOCM");
    lp_in    = finite_or(LP,    lp_in,    5, "LP");
    pd_in    = finite_or(PD,    pd_in,    6, "PD");
    ioutp_in = finite_or(IOUTP, ioutp_in, 7, "IOUTP");
    ioutn_in = finite_or(IOUTN, ioutn_in, 8, "IOUTN");
  endtask

  function automatic bit beyond_rails(input real v, input real low, input real high);
    return v < low - PIN_MARGIN_V || v > high + PIN_MARGIN_V;
  endfunction

  // Each condition warns once as it is entered.
  task automatic check_inputs();
    real supply;
    real input_cm;
    bit  now;
    supply   = vdd_in - vss_in;
    input_cm = 0.5 * (inp_in + inn_in) - vss_in;
    now = supply < SUPPLY_MIN_V || supply > SUPPLY_MAX_V;
    if (now && !in_supply) begin
      warn_supply++;
      $display("%s: warning at %0.1f ns: supply VDD - VSS = %g V is outside %g to %g V",
               where, $realtime, supply, SUPPLY_MIN_V, SUPPLY_MAX_V);
    end
    in_supply = now;
    now = powered && (input_cm < INPUT_CM_MIN_V - 1.0e-6 || input_cm > INPUT_CM_MAX_V + 1.0e-6);
    if (now && !in_input_cm) begin
      warn_input_cm++;
      $display("%s: warning at %0.1f ns: input common mode %g V is outside %g to %g V",
               where, $realtime, input_cm, INPUT_CM_MIN_V, INPUT_CM_MAX_V);
    end
    in_input_cm = now;
    now = beyond_rails(inp_in, vss_in, vdd_in) || beyond_rails(inn_in, vss_in, vdd_in)
       || beyond_rails(vocm_in, vss_in, vdd_in) || beyond_rails(lp_in, vss_in, vdd_in)
       || beyond_rails(pd_in, vss_in, vdd_in);
    if (now && !in_pin) begin
      warn_pin++;
      $display("%s: warning at %0.1f ns: a pin is beyond the rails by more than %g V (INP %g, INN %g, VOCM %g, LP %g, PD %g; VSS %g, VDD %g)",
               where, $realtime, PIN_MARGIN_V, inp_in, inn_in, vocm_in, lp_in, pd_in, vss_in, vdd_in);
    end
    in_pin = now;
    // VOCM must leave each output a full-scale swing inside its limits
    now = powered && (vocm_in < vss_in + out_floor_v + SWING_V
                      || vocm_in > vdd_in - out_headroom_v - SWING_V);
    if (now && !in_vocm) begin
      warn_vocm++;
      $display("%s: warning at %0.1f ns: VOCM %g V is outside its range %g to %g V",
               where, $realtime, vocm_in, vss_in + out_floor_v + SWING_V, vdd_in - out_headroom_v - SWING_V);
    end
    in_vocm = now;
  endtask

  task automatic load_setting(input bit s);
    setting = s;
    use_values(s);
    use_step(s);
    rin_ohm  = rg_ohm + SOURCE_OHM;
    co_f     = c2_f + LOAD_F;
    cm_pull  = 1.0 - $exp(-2.0 * 3.14159265358979323846 * cm_bw_hz * h_s);
    cm_tau_s = 1.0 / (2.0 * 3.14159265358979323846 * cm_bw_hz);
    // The rail term's argument stops just beyond the largest swing it was
    // fitted to, where an exponential no longer stands for the circuit and
    // would hold the outputs off their swing limits; and, being held over a
    // step, before its slope rail_g cosh(x) passes co / h, where a step
    // would overshoot.
    rail_x_max = RAIL_VO_MAX_V / rail_v;
    if (rail_g_s > 0.0 && co_f / (h_s * rail_g_s) < $cosh(rail_x_max))
      rail_x_max = (co_f / (h_s * rail_g_s) > 1.0) ? $acosh(co_f / (h_s * rail_g_s)) : 0.0;
  endtask

  task automatic reset_states();
    vx = 0.0;
    v1 = 0.0;
    vo = 0.0;
    vc = 0.0;
  endtask

  // Each output left to the network: OUTN through Rf to the summing node VIP,
  // which Rg ties to INP and Rsh to VSS (and the same for OUTP from INN).
  task automatic network_targets(output real target_p, output real target_n, output real tau_s);
    real r_par;
    r_par    = rin_ohm * rsh_ohm / (rin_ohm + rsh_ohm);
    target_n = vss_in + (inp_in - vss_in) * rsh_ohm / (rin_ohm + rsh_ohm) - ioutn_in * (rf_ohm + r_par);
    target_p = vss_in + (inn_in - vss_in) * rsh_ohm / (rin_ohm + rsh_ohm) - ioutp_in * (rf_ohm + r_par);
    tau_s    = co_f * (rf_ohm + r_par);
  endtask

  // Advance the running loop by n steps at once, residues held.
  task automatic jump_steps(input int n);
    real x0, x1, x2, x3;
    for (int k = 0; k < POWERS; k++)
      if (((n >> k) & 1) != 0) begin
        x0 = jump[setting][k][0][0] * vx + jump[setting][k][0][1] * v1 + jump[setting][k][0][2] * vo
           + jump[setting][k][0][3] * vc + jump[setting][k][0][4] * u_vi + jump[setting][k][0][5] * u_i1
           + jump[setting][k][0][6] * u_nl;
        x1 = jump[setting][k][1][0] * vx + jump[setting][k][1][1] * v1 + jump[setting][k][1][2] * vo
           + jump[setting][k][1][3] * vc + jump[setting][k][1][4] * u_vi + jump[setting][k][1][5] * u_i1
           + jump[setting][k][1][6] * u_nl;
        x2 = jump[setting][k][2][0] * vx + jump[setting][k][2][1] * v1 + jump[setting][k][2][2] * vo
           + jump[setting][k][2][3] * vc + jump[setting][k][2][4] * u_vi + jump[setting][k][2][5] * u_i1
           + jump[setting][k][2][6] * u_nl;
        x3 = jump[setting][k][3][0] * vx + jump[setting][k][3][1] * v1 + jump[setting][k][3][2] * vo
           + jump[setting][k][3][3] * vc + jump[setting][k][3][4] * u_vi + jump[setting][k][3][5] * u_i1
           + jump[setting][k][3][6] * u_nl;
        vx = x0;
        v1 = x1;
        vo = x2;
        vc = x3;
      end
    vcm = cm_target + (vcm - cm_target) * $pow(1.0 - cm_pull, n);
  endtask

  // Sleep until an input moves, at most most_steps; return the whole steps to
  // the first grid instant at or after the wake, and wait for it.
  task automatic sleep(input int most_steps, output int n);
    real t0;
    real elapsed;
    t0 = $realtime;
    fork : still
      begin #(STEP_NS * most_steps); disable still; end
      begin @(VDD, VSS, INP, INN, VOCM, LP, PD, IOUTP, IOUTN); disable still; end
    join
    elapsed = ($realtime - t0) / STEP_NS;
    n = int'(elapsed);
    if (real'(n) < elapsed - 1.0e-6) n++;
    if (n < 1) n = 1;
    if (n > most_steps) n = most_steps;
    #(t0 + n * STEP_NS - $realtime);
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  // Inputs are read at each step's start; a bench that changes them at the
  // step instants races with the model, so change them between steps. The
  // step is written out in line: task calls in Icarus cost about as much as
  // the arithmetic.
  real target_p, target_n, tau_s, pull;
  real vi_now, iout_d, iout_c;
  bit  pd_high, lp_high, was_powered, was_pd, waking;
  int  n_steps, most;
  real settled;
  real signal_cm;
  real d0, d1, d2, d3, d4;

  initial begin
    if (!(STEP_NS > 0.0 && STEP_NS <= 0.1))
      $fatal(1, "hailin: STEP_NS must lie in (0, 0.1], got %g", STEP_NS);
    if (SOURCE_OHM < 0.0) $fatal(1, "hailin: SOURCE_OHM must be >= 0, got %g", SOURCE_OHM);
    if (!(LOAD_F >= 0.0)) $fatal(1, "hailin: LOAD_F must be >= 0, got %g", LOAD_F);
    where = $sformatf("%m");
    names = '{"rg_ohm", "rf_ohm", "rsh_ohm", "cx_f",
              "gm1_s", "r1_ohm", "c1_f", "i1_rise_a", "i1_fall_a",
              "gm2_s", "r2_ohm", "c2_f", "g3_s_per_v2", "rail_g_s", "rail_v",
              "cc_f", "rz_ohm", "out_headroom_v", "out_floor_v", "o1_limit_v", "cm_bw_hz",
              "wake_us"};
    read_params(0, PARAMS_FULL);
    read_params(1, PARAMS_LOWER);
    h_s = STEP_NS * 1.0e-9;
    for (int s = 0; s < 2; s++) begin
      use_values(s[0]);
      rin_ohm = rg_ohm + SOURCE_OHM;
      co_f    = c2_f + LOAD_F;
      build_system();
      matrix_exponential();
      // +show_discretisation prints Phi and Gamma of the full setting, for tests
      if (s == 0 && $test$plusargs("show_discretisation"))
        for (int r = 0; r < 4; r++)
          for (int c = 0; c < 7; c++)
            $display("hailin: %s %0d %0d %.17e", (c < 4) ? "phi" : "gamma", r, (c < 4) ? c : c - 4,
                     e_aug[r][c]);
      discretise(s[0]);
    end
    load_setting(1'b0);
    reset_states();
    warn_supply   = 0;
    warn_input_cm = 0;
    warn_pin      = 0;
    warn_vocm     = 0;
    warn_nan      = 0;
    for (int k = 0; k < 9; k++) bad[k] = 0;
    vdd_in   = 0.0;
    vss_in   = 0.0;
    inp_in   = 0.0;
    inn_in   = 0.0;
    vocm_in  = 0.0;
    lp_in    = 0.0;
    pd_in    = 0.0;
    ioutp_in = 0.0;
    ioutn_in = 0.0;
    // time-0 inputs set by the bench in the same instant
    #0;
    read_inputs();
    powered     = vdd_in - vss_in >= POWER_ON_V;
    was_powered = powered;
    was_pd      = pd_in - vss_in > 0.5 * (vdd_in - vss_in);
    // A supply present at time 0 counts as powered up long ago.
    running     = powered && !was_pd;
    wake_at_ns  = 0.0;
    load_setting(lp_in - vss_in > 0.5 * (vdd_in - vss_in));
    vcm         = vocm_in;
    OUTP        = vocm_in;
    OUTN        = vocm_in;
    if (!running) begin
      network_targets(target_p, target_n, tau_s);
      OUTP = target_p;
      OUTN = target_n;
    end
    steps_still = 0;
    change      = 1.0;
    control_event = 1;
    forever begin
      // ---- inputs and checks, only when an input has moved -----------------------
      if (control_event) begin
        control_event = 0;
        signal_event  = 0;
        read_inputs();
        powered = vdd_in - vss_in >= POWER_ON_V;
        pd_high = pd_in - vss_in > 0.5 * (vdd_in - vss_in);
        lp_high = lp_in - vss_in > 0.5 * (vdd_in - vss_in);
        check_inputs();
        if (lp_high != setting) load_setting(lp_high);
        // power-on or PD released: the wake-up starts
        if ((powered && !was_powered) || (powered && was_pd && !pd_high))
          wake_at_ns = $realtime + 1.0e3 * wake_us;
        was_powered = powered;
        was_pd      = pd_high;
        vi_now      = inp_in - inn_in;
        iout_d      = ioutp_in - ioutn_in;
        iout_c      = ioutp_in + ioutn_in;
        steps_still = 0;
      end else if (signal_event) begin
        signal_event = 0;
        // Finite signals well inside their limits take the short way: a sine
        // moves them every step, and the full checks cost more than the step.
        if (INP - INP == 0.0 && INN - INN == 0.0 && IOUTP - IOUTP == 0.0 && IOUTN - IOUTN == 0.0
            && !(bad[2] || bad[3] || bad[7] || bad[8])) begin
          inp_in   = INP;
          inn_in   = INN;
          ioutp_in = IOUTP;
          ioutn_in = IOUTN;
          signal_cm = 0.5 * (inp_in + inn_in) - vss_in;
          if (in_input_cm || in_pin || signal_cm < INPUT_CM_MIN_V || signal_cm > INPUT_CM_MAX_V
              || beyond_rails(inp_in, vss_in, vdd_in) || beyond_rails(inn_in, vss_in, vdd_in))
            check_inputs();
        end else begin
          read_inputs();
          check_inputs();
        end
        vi_now      = inp_in - inn_in;
        iout_d      = ioutp_in - ioutn_in;
        iout_c      = ioutp_in + ioutn_in;
        steps_still = 0;
      end else
        steps_still = steps_still + 1;

      // ---- modes ----------------------------------------------------------------
      if (!powered || pd_high) begin
        running = 0;
        reset_states();
      end else if (!running && $realtime >= wake_at_ns - 1.0e-3 * STEP_NS) begin
        running = 1;
        reset_states();
        vcm = 0.5 * (OUTP + OUTN);
        vo  = OUTP - OUTN;
      end

      if (running) begin
        // ---- feedback network: source voltage, held ----------------------------
        u_vi      = vi_now;
        // ---- stage 1: i1(vx) = I tanh(gm1 vx / I), I by direction --------------
        i1_max    = (vx >= 0.0) ? i1_rise_a : i1_fall_a;
        u_i1      = i1_max * $tanh(gm1_s * vx / i1_max) - gm1_s * vx;
        // ---- stage 2: cubic and rail terms, less the load's current ---------------
        rail_x    = vo / rail_v;
        if (rail_x >  rail_x_max) rail_x =  rail_x_max;
        if (rail_x < -rail_x_max) rail_x = -rail_x_max;
        u_nl      = -g3_s_per_v2 * vo * vo * vo - rail_g_s * rail_v * ($sinh(rail_x) - rail_x) - iout_d;
        // ---- common-mode loop: first order toward VOCM, the load's share on co --
        cm_target = vocm_in - 0.5 * iout_c * cm_tau_s / co_f;
        if (steps_still >= 2 && change < SETTLED_V * SETTLED_V) begin
          // ---- inputs still and states settled: one jump over the quiet time --
          sleep(LONGEST, n_steps);
          jump_steps(n_steps);
          change = 0.0;
        end else begin
          #(STEP_NS);
          // ---- all blocks' linear part: x <- Phi x + Gamma u ---------------------
          vx_next = p00 * vx + p01 * v1 + p02 * vo + p03 * vc + g00 * u_vi + g01 * u_i1 + g02 * u_nl;
          v1_next = p10 * vx + p11 * v1 + p12 * vo + p13 * vc + g10 * u_vi + g11 * u_i1 + g12 * u_nl;
          vo_next = p20 * vx + p21 * v1 + p22 * vo + p23 * vc + g20 * u_vi + g21 * u_i1 + g22 * u_nl;
          vc_next = p30 * vx + p31 * v1 + p32 * vo + p33 * vc + g30 * u_vi + g31 * u_i1 + g32 * u_nl;
          vcm_next = vcm + (cm_target - vcm) * cm_pull;
          d0      = vx_next - vx;
          d1      = v1_next - v1;
          d2      = vo_next - vo;
          d3      = vc_next - vc;
          d4      = vcm_next - vcm;
          change  = d0 * d0 + d1 * d1 + d2 * d2 + d3 * d3 + d4 * d4;
          vx      = vx_next;
          v1      = v1_next;
          vo      = vo_next;
          vc      = vc_next;
          vcm     = vcm_next;
        end
        // ---- swing limits ---------------------------------------------------------
        if (v1 >  o1_limit_v) v1 =  o1_limit_v;
        if (v1 < -o1_limit_v) v1 = -o1_limit_v;
        // Each pin is clipped on its own: while one sits at a limit the
        // differential loop moves the other and the CM loop gives way, until
        // the other reaches its own limit.
        out_high = vdd_in - out_headroom_v;
        out_low  = vss_in + out_floor_v;
        pin_p    = vcm + 0.5 * vo;
        pin_n    = vcm - 0.5 * vo;
        if (pin_p > out_high) begin pin_n = pin_n - (pin_p - out_high); pin_p = out_high; end
        if (pin_p < out_low)  begin pin_n = pin_n + (out_low - pin_p);  pin_p = out_low;  end
        if (pin_n > out_high) begin pin_p = pin_p - (pin_n - out_high); pin_n = out_high; end
        if (pin_n < out_low)  begin pin_p = pin_p + (out_low - pin_n);  pin_n = out_low;  end
        if (pin_p > out_high) pin_p = out_high;
        if (pin_p < out_low)  pin_p = out_low;
        OUTP = pin_p;
        OUTN = pin_n;
        // The state vo follows the clipped pins, so nothing winds up.
        vo   = pin_p - pin_n;
      end else begin
        // ---- off: each output follows its network ------------------------------------
        network_targets(target_p, target_n, tau_s);
        waking = powered && !pd_high;
        settled = (OUTP - target_p) * (OUTP - target_p) + (OUTN - target_n) * (OUTN - target_n);
        if (steps_still >= 2 && settled < SETTLED_V * SETTLED_V
            && (!waking || $realtime + 2.0 * STEP_NS < wake_at_ns)) begin
          // settled: sleep, but not past the wake-up
          most = LONGEST;
          if (waking && (wake_at_ns - $realtime) / STEP_NS < LONGEST)
            most = int'((wake_at_ns - $realtime) / STEP_NS - 0.5);
          if (most < 1) most = 1;
          sleep(most, n_steps);
          OUTP = target_p;
          OUTN = target_n;
        end else begin
          #(STEP_NS);
          pull = 1.0 - $exp(-h_s / tau_s);
          OUTP = OUTP + (target_p - OUTP) * pull;
          OUTN = OUTN + (target_n - OUTN) * pull;
        end
        change = 1.0;
      end
    end
  end

endmodule
