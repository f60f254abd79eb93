// ============================================================================
// hailin_tb.sv
// Step, sine, level and kick testbench of the hailin model
// ============================================================================
// The parameter files are the instance's own (PARAMS_FULL, PARAMS_LOWER).
// vstep is the differential source voltage before (negative) and after
// (positive) the step: each source sits at vicm -/+ vstep/2, then the other
// sign. A sine record holds periods * per_period + 1 samples, k / (f per_period)
// after settle_ns, the last one closing the whole periods. A levels record
// holds one sample at the end of each held source level. A kick closes a
// switch of kick_ohm at kick_ns from each output onto kick_f precharged to
// VOCM +/- kick_v (OUTP's plus). The bench changes its sources half a step
// before each model step, so the model reads them without a race.
`timescale 1ns / 1fs

module hailin_tb #(
  parameter        PARAMS_FULL  = "model/params/hailin_tt_full.params",
  parameter        PARAMS_LOWER = "model/params/hailin_tt_lower.params",
  parameter real   SOURCE_OHM   = 1000.0,   // as the transistor benches
  parameter real   LOAD_F       = 2.0e-12,
  parameter real   STEP_NS      = 0.1
);

  real VDD, VSS, INP, INN, VOCM, LP, PD, IOUTP, IOUTN, OUTP, OUTN;

  hailin #(
    .PARAMS_FULL  (PARAMS_FULL),
    .PARAMS_LOWER (PARAMS_LOWER),
    .STEP_NS      (STEP_NS),
    .SOURCE_OHM   (SOURCE_OHM),
    .LOAD_F       (LOAD_F)
  ) dut (
    .VDD   (VDD),
    .VSS   (VSS),
    .INP   (INP),
    .INN   (INN),
    .OUTP  (OUTP),
    .OUTN  (OUTN),
    .VOCM  (VOCM),
    .LP    (LP),
    .PD    (PD),
    .IOUTP (IOUTP),
    .IOUTN (IOUTN)
  );

  // ---- conditions ------------------------------------------------------------
  string out_file, wave;
  real   vdd_v, vocm_v, vicm_v, lp_v;
  real   vstep_v, t_step_ns, t_edge_ns, t_end_ns;
  real   vsrc_pk_v, freq_hz, settle_ns, periods_r, per_period_r;
  real   vstart_v, vstop_v, levels_r, hold_ns;
  real   kick_ns, kick_v, kick_f, kick_ohm;
  int    periods, per_period, levels;
  int    fd;

  function automatic real get_real(input string name, input real fallback, input bit required);
    real v;
    string pattern;
    pattern = {name, "=%f"};
    v = fallback;
    if (!$value$plusargs(pattern, v) && required)
      $fatal(1, "hailin_tb: plusarg +%s= is required", name);
    return v;
  endfunction

  // ---- sources -----------------------------------------------------------------
  // Written out in line below (Icarus calls are slow); the differential
  // source vd is -vstep, a linear edge, then +vstep, or vsrc_pk sin(w t).
  bit  is_sine, is_levels, is_kick;
  real time_eps_ns, t_ns, vd, omega;

  // ---- kick: each sampling capacitor's voltage, exact over a step --------------
  real cap_p, cap_n, cap_p_next, cap_n_next, kick_pull;

  // ---- record ------------------------------------------------------------------
  longint steps;
  longint samples;
  longint k;
  real    t_now_s, t_prev_s, t_sample_s, dt_sample_s, t_record_s;
  real    outp_prev, outn_prev, w;

  initial begin
    if (!$value$plusargs("out=%s", out_file))
      $fatal(1, "hailin_tb: plusarg +out=FILE is required");
    if (!$value$plusargs("wave=%s", wave))
      $fatal(1, "hailin_tb: plusarg +wave=step|sine|levels|kick is required");
    if (wave != "step" && wave != "sine" && wave != "levels" && wave != "kick")
      $fatal(1, "hailin_tb: +wave=%s is none of step, sine, levels, kick", wave);
    vdd_v       = get_real("vdd", 1.8, 0);
    vocm_v      = get_real("vocm", 0.8, 0);
    vicm_v      = get_real("vicm", 0.2, 0);
    lp_v        = get_real("lp", 0.0, 0) > 0.5 ? vdd_v : 0.0;
    time_eps_ns = 1.0e-6 * STEP_NS;
    is_sine     = wave == "sine";
    is_levels   = wave == "levels";
    is_kick     = wave == "kick";
    vstep_v     = 0.0;
    t_step_ns   = 0.0;
    t_edge_ns   = 0.0;
    kick_ns     = 0.0;
    if (wave == "step") begin
      vstep_v   = get_real("vstep", 0.15, 0);
      t_step_ns = get_real("t_step_ns", 1000.0, 0);
      t_edge_ns = get_real("t_edge_ns", 1.0, 0);
      t_end_ns  = get_real("t_end_ns", 2500.0, 0);
      if (t_edge_ns < 0.0 || t_step_ns < 0.0 || !(t_end_ns > t_step_ns + t_edge_ns))
        $fatal(1, "hailin_tb: step times must satisfy 0 <= t_step_ns < t_step_ns + t_edge_ns < t_end_ns");
      steps   = longint'(t_end_ns / STEP_NS);   // rounds to nearest
      samples = steps + 1;
    end else if (is_kick) begin
      kick_ns   = get_real("kick_ns", 1000.0, 0);
      kick_v    = get_real("kick_v", 0.4, 0);
      kick_f    = get_real("kick_f", 2.0e-12, 0);
      kick_ohm  = get_real("kick_ohm", 0.0, 1);
      t_end_ns  = get_real("t_end_ns", 2000.0, 0);
      if (!(kick_ohm > 0.0 && kick_f > 0.0 && t_end_ns > kick_ns && kick_ns >= 0.0))
        $fatal(1, "hailin_tb: a kick needs kick_ohm > 0, kick_f > 0 and 0 <= kick_ns < t_end_ns");
      kick_pull = 1.0 - $exp(-STEP_NS * 1.0e-9 / (kick_ohm * kick_f));
      steps     = longint'(t_end_ns / STEP_NS);
      samples   = steps + 1;
    end else if (is_levels) begin
      vstart_v  = get_real("vstart", 0.0, 1);
      vstop_v   = get_real("vstop", 0.0, 1);
      levels_r  = get_real("levels", 0.0, 1);
      hold_ns   = get_real("hold_ns", 2000.0, 0);
      levels    = int'(levels_r);
      if (levels < 2 || levels_r != real'(levels) || !(hold_ns > 0.0))
        $fatal(1, "hailin_tb: levels needs a whole count >= 2 and hold_ns > 0");
      steps     = longint'(hold_ns / STEP_NS);
      samples   = longint'(levels);
    end else begin
      vsrc_pk_v    = get_real("vsrc_pk", 0.0, 1);
      freq_hz      = get_real("freq_hz", 0.0, 1);
      periods_r    = get_real("periods", 0.0, 1);
      per_period_r = get_real("per_period", 0.0, 1);
      settle_ns    = get_real("settle_ns", 0.0, 0);
      periods      = int'(periods_r);
      per_period   = int'(per_period_r);
      if (!(freq_hz > 0.0) || periods < 1 || per_period < 2 || settle_ns < 0.0
          || periods_r != real'(periods) || per_period_r != real'(per_period))
        $fatal(1, "hailin_tb: sine needs freq_hz > 0, whole periods >= 1, per_period >= 2, settle_ns >= 0");
      // whole periods, both ends: the last sample closes the record
      samples     = longint'(periods) * longint'(per_period) + 1;
      dt_sample_s = 1.0 / (freq_hz * per_period);
      omega       = 2.0 * 3.14159265358979323846 * freq_hz;
      t_record_s  = settle_ns * 1.0e-9;
      // last sample at t_record + (samples - 1) dt, one step beyond it
      steps = longint'((t_record_s + (samples - 1) * dt_sample_s) / (STEP_NS * 1.0e-9)) + 2;
    end
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "hailin_tb: cannot write %s", out_file);
    $fwrite(fd, "time_s outp outn\n");

    // time 0: first sources, then half a step to the first record
    VDD   = vdd_v;
    VSS   = 0.0;
    VOCM  = vocm_v;
    LP    = lp_v;
    PD    = 0.0;
    IOUTP = 0.0;
    IOUTN = 0.0;
    cap_p = vocm_v + kick_v;
    cap_n = vocm_v - kick_v;

    // ---- levels: each held until the model has settled, one sample at its end --
    if (is_levels) begin
      for (int j = 0; j < levels; j++) begin
        vd  = vstart_v + (vstop_v - vstart_v) * j / (levels - 1);
        INP = vicm_v + 0.5 * vd;
        INN = vicm_v - 0.5 * vd;
        #(hold_ns);
        $fwrite(fd, "%.12e %.12e %.12e\n", vd, OUTP, OUTN);
      end
      $fclose(fd);
      $finish;
    end

    vd  = is_sine ? 0.0 : -vstep_v;
    INP = vicm_v + 0.5 * vd;
    INN = vicm_v - 0.5 * vd;
    #(0.5 * STEP_NS);
    k          = 0;
    t_prev_s   = 0.0;
    t_sample_s = t_record_s;
    outp_prev  = OUTP;
    outn_prev  = OUTN;
    for (longint n = 0; n <= steps; n++) begin
      // now at step n plus half a step: OUTP and OUTN are those of step n
      t_now_s = n * STEP_NS * 1.0e-9;
      if (!is_sine) begin
        $fwrite(fd, "%.12e %.12e %.12e\n", t_now_s, OUTP, OUTN);
      end else if (t_sample_s <= t_now_s) begin
        // coherent samples between steps n-1 and n, linear in between
        for (longint j = 0; j < samples && k < samples && t_sample_s <= t_now_s; j++) begin
          w = (n == 0) ? 1.0 : (t_sample_s - t_prev_s) / (t_now_s - t_prev_s);
          $fwrite(fd, "%.12e %.12e %.12e\n", t_sample_s,
                  outp_prev + w * (OUTP - outp_prev), outn_prev + w * (OUTN - outn_prev));
          k++;
          t_sample_s = t_record_s + k * dt_sample_s;
        end
        if (k >= samples) break;
      end
      t_prev_s  = t_now_s;
      outp_prev = OUTP;
      outn_prev = OUTN;
      // sources of step n + 1
      t_ns = (n + 1) * STEP_NS;
      if (is_kick) begin
        if (t_ns >= kick_ns - time_eps_ns) begin
          // the charge that each capacitor takes over the next step, outputs held
          cap_p_next = cap_p + (OUTP - cap_p) * kick_pull;
          cap_n_next = cap_n + (OUTN - cap_n) * kick_pull;
          IOUTP      = kick_f * (cap_p_next - cap_p) / (STEP_NS * 1.0e-9);
          IOUTN      = kick_f * (cap_n_next - cap_n) / (STEP_NS * 1.0e-9);
          cap_p      = cap_p_next;
          cap_n      = cap_n_next;
        end
        vd = 0.0;
      end else if (is_sine)
        vd = vsrc_pk_v * $sin(omega * t_ns * 1.0e-9);
      else if (t_ns < t_step_ns - time_eps_ns)
        vd = -vstep_v;
      else if (t_ns >= t_step_ns + t_edge_ns - time_eps_ns)
        vd = vstep_v;
      else
        vd = -vstep_v + 2.0 * vstep_v * (t_ns - t_step_ns) / t_edge_ns;
      INP = vicm_v + 0.5 * vd;
      INN = vicm_v - 0.5 * vd;
      #(STEP_NS);
    end
    if (wave == "sine" && k < samples)
      $fatal(1, "hailin_tb: record ended after %0d of %0d samples", k, samples);
    $fclose(fd);
    $finish;
  end

endmodule
