// ============================================================================
// hailin_tb.sv
// Step and sine testbench of the hailin model
// ============================================================================
// Plusargs:
//   +params=FILE +out=FILE +wave=step|sine +vdd=1.8 +vocm=0.8 +vicm=0.2
//   step: +vstep=0.15 +t_step_ns=1000 +t_edge_ns=1 +t_end_ns=2500
//   sine: +vsrc_pk= +freq_hz= +periods= +per_period= +settle_ns=
// vstep is the differential source voltage before (negative) and after
// (positive) the step: each source sits at vicm -/+ vstep/2, then the other
// sign. A sine record holds periods * per_period + 1 samples, k / (f per_period)
// after settle_ns, the last one closing the whole periods. The bench changes its sources half a step before each model step, so
// the model reads them without a race.
`timescale 1ns / 1fs

module hailin_tb #(
  parameter real SOURCE_OHM = 1000.0,   // as the transistor benches
  parameter real LOAD_F     = 2.0e-12,
  parameter real STEP_NS    = 0.1
);

  real VDD, INP, INN, VOCM, OUTP, OUTN;

  hailin #(
    .STEP_NS    (STEP_NS),
    .SOURCE_OHM (SOURCE_OHM),
    .LOAD_F     (LOAD_F)
  ) dut (
    .VDD  (VDD),
    .INP  (INP),
    .INN  (INN),
    .VOCM (VOCM),
    .OUTP (OUTP),
    .OUTN (OUTN)
  );

  // ---- conditions ------------------------------------------------------------
  string out_file, wave;
  real   vdd_v, vocm_v, vicm_v;
  real   vstep_v, t_step_ns, t_edge_ns, t_end_ns;
  real   vsrc_pk_v, freq_hz, settle_ns, periods_r, per_period_r;
  int    periods, per_period;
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
  bit  is_sine;
  real time_eps_ns, t_ns, vd, omega;

  // ---- record ------------------------------------------------------------------
  longint steps;
  longint samples;
  longint k;
  real    t_now_s, t_prev_s, t_sample_s, dt_sample_s, t_record_s;
  real    outp_prev, outn_prev, w;

  initial begin
    if (!$test$plusargs("params="))
      $fatal(1, "hailin_tb: plusarg +params=FILE is required");
    if (!$value$plusargs("out=%s", out_file))
      $fatal(1, "hailin_tb: plusarg +out=FILE is required");
    if (!$value$plusargs("wave=%s", wave))
      $fatal(1, "hailin_tb: plusarg +wave=step|sine is required");
    if (wave != "step" && wave != "sine")
      $fatal(1, "hailin_tb: +wave=%s is neither step nor sine", wave);
    vdd_v       = get_real("vdd", 1.8, 0);
    vocm_v      = get_real("vocm", 0.8, 0);
    vicm_v      = get_real("vicm", 0.2, 0);
    time_eps_ns = 1.0e-6 * STEP_NS;
    is_sine     = wave == "sine";
    if (wave == "step") begin
      vstep_v   = get_real("vstep", 0.15, 0);
      t_step_ns = get_real("t_step_ns", 1000.0, 0);
      t_edge_ns = get_real("t_edge_ns", 1.0, 0);
      t_end_ns  = get_real("t_end_ns", 2500.0, 0);
      if (t_edge_ns < 0.0 || t_step_ns < 0.0 || !(t_end_ns > t_step_ns + t_edge_ns))
        $fatal(1, "hailin_tb: step times must satisfy 0 <= t_step_ns < t_step_ns + t_edge_ns < t_end_ns");
      steps   = longint'(t_end_ns / STEP_NS);   // rounds to nearest
      samples = steps + 1;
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
    VDD       = vdd_v;
    VOCM      = vocm_v;
    vd        = is_sine ? 0.0 : -vstep_v;
    INP       = vicm_v + 0.5 * vd;
    INN       = vicm_v - 0.5 * vd;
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
      if (is_sine)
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
