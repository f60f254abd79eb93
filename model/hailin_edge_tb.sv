// ============================================================================
// hailin_edge_tb.sv
// Self-checking bench of the model's limits and modes
// ============================================================================
// Two instances with the pins of the top cell: one on VSS at 0 V, one with
// every pin raised by SHIFT_V. Each case drives both, then asserts what the
// model must do; any failure stops the run with $fatal, and the last line
// is "hailin_edge_tb: PASS".
`timescale 1ns / 1fs

module hailin_edge_tb #(
  parameter PARAMS_FULL  = "model/params/hailin_tt_full.params",
  parameter PARAMS_LOWER = "model/params/hailin_tt_lower.params"
);

  localparam real SHIFT_V = 0.2;
  localparam real VICM    = 0.2;
  localparam real VSTEP   = 0.15;                 // differential source, V

  real vdd, vss, inp, inn, vocm, lp, pd;
  real outp, outn, outp_up, outn_up;

  // ---- the pins of ip/hailin.spice, and nothing else --------------------------
  // The load-current ports stay open on purpose: they read zero.
  /* verilator lint_off PINMISSING */
  hailin #(.PARAMS_FULL(PARAMS_FULL), .PARAMS_LOWER(PARAMS_LOWER), .SOURCE_OHM(1000.0)) dut (
    .VDD (vdd), .VSS (vss), .INP (inp), .INN (inn), .OUTP (outp), .OUTN (outn),
    .VOCM (vocm), .LP (lp), .PD (pd)
  );

  real vdd_up, vss_up, inp_up, inn_up, vocm_up, lp_up, pd_up;

  hailin #(.PARAMS_FULL(PARAMS_FULL), .PARAMS_LOWER(PARAMS_LOWER), .SOURCE_OHM(1000.0)) raised (
    .VDD (vdd_up), .VSS (vss_up), .INP (inp_up), .INN (inn_up), .OUTP (outp_up), .OUTN (outn_up),
    .VOCM (vocm_up), .LP (lp_up), .PD (pd_up)
  );
  /* verilator lint_on PINMISSING */

  always @(vdd, vss, inp, inn, vocm, lp, pd) begin
    vdd_up  = vdd + SHIFT_V;
    vss_up  = vss + SHIFT_V;
    inp_up  = inp + SHIFT_V;
    inn_up  = inn + SHIFT_V;
    vocm_up = vocm + SHIFT_V;
    lp_up   = lp + SHIFT_V;
    pd_up   = pd + SHIFT_V;
  end

  // ---- checks --------------------------------------------------------------------
  int checks;

  task automatic require(input bit ok, input string what);
    checks++;
    if (!ok) $fatal(1, "hailin_edge_tb: FAIL at %0t: %s (OUTP %g, OUTN %g)", $realtime, what, outp, outn);
  endtask

  function automatic bit near(input real a, input real b, input real tol);
    return (a - b <= tol) && (b - a <= tol);
  endfunction

  function automatic bit finite(input real v);
    return v == v && v - v == 0.0;
  endfunction

  task automatic drive(input real vd);
    inp = VICM + 0.5 * vd;
    inn = VICM - 0.5 * vd;
  endtask

  real vo_normal, vo_lower, cm_normal, target_p, target_n, tau_s;

  initial begin
    checks = 0;
    vdd    = 1.8;
    vss    = 0.0;
    vocm   = 0.8;
    lp     = 0.0;
    pd     = 0.0;
    drive(VSTEP);
    #3000.05;

    // ---- in range: no warning, the raised instance the same plus SHIFT_V -----------
    vo_normal = outp - outn;
    cm_normal = 0.5 * (outp + outn);
    require(vo_normal > 0.5 * 4.0 * VSTEP && vo_normal < 4.0 * VSTEP, "closed-loop output of a 0.15 V source");
    require(near(cm_normal, 0.8, 1e-6), "output CM at VOCM");
    require(dut.warn_supply + dut.warn_input_cm + dut.warn_pin + dut.warn_vocm + dut.warn_nan == 0,
           "no warning in range");
    require(near(outp_up, outp + SHIFT_V, 1e-9) && near(outn_up, outn + SHIFT_V, 1e-9),
           "outputs follow VSS");

    // ---- overdriven: each pin at its own limit, relative to VSS -----------------------
    drive(1.0);
    #3000;
    require(near(outp, vdd - dut.out_headroom_v, 1e-9), "OUTP at its upper limit");
    require(near(outn, vss + dut.out_floor_v, 1e-9), "OUTN at its floor");
    require(near(outn_up, vss_up + raised.out_floor_v, 1e-9), "the floor moves with VSS");
    drive(VSTEP);
    #3000;
    require(near(outp - outn, vo_normal, 1e-6), "recovered from the overload");

    // ---- supply below 1.62 V -------------------------------------------------------------
    vdd = 1.5;
    #1000;
    require(dut.warn_supply == 1, "supply warning at 1.5 V");
    require(near(outp - outn, vo_normal, 1e-3), "still amplifying above the power-on threshold");
    vdd = 1.8;
    #1000;

    // ---- input common mode outside 0 to 0.4 V, both ways ---------------------------------
    inp = 0.6 + 0.5 * VSTEP;
    inn = 0.6 - 0.5 * VSTEP;
    #500;
    require(dut.warn_input_cm == 1, "input CM warning at 0.6 V");
    drive(VSTEP);
    #500;
    inp = -0.1 + 0.5 * VSTEP;
    inn = -0.1 - 0.5 * VSTEP;
    #500;
    require(dut.warn_input_cm == 2, "input CM warning at -0.1 V");
    drive(VSTEP);
    #1000;

    // ---- a pin beyond the rails -------------------------------------------------------------
    pd = -0.5;
    #500;
    require(dut.warn_pin == 1, "pin warning for PD at -0.5 V");
    pd = 0.0;
    #500;

    // ---- VOCM out of its range ------------------------------------------------------------
    vocm = vdd - dut.out_headroom_v - 0.3;
    #1000;
    require(dut.warn_vocm == 1, "VOCM warning");
    vocm = 0.8;
    #2000;
    require(near(0.5 * (outp + outn), 0.8, 1e-6), "output CM back at VOCM");

    // ---- NaN on INP for 100 ns: reported, last value held ---------------------------------
    inp = 0.0 / 0.0;
    #100;
    require(dut.warn_nan == 1, "NaN reported");
    require(finite(outp) && finite(outn) && near(outp - outn, vo_normal, 1e-6), "outputs held through the NaN");
    drive(VSTEP);
    #2000;
    require(near(outp - outn, vo_normal, 1e-6), "outputs as before the NaN");

    // ---- lower setting: its own parameter set --------------------------------------------
    lp = vdd;
    #3000;
    vo_lower = outp - outn;
    require(dut.setting == 1'b1, "LP selects the lower setting");
    require(vo_lower > 0.5 * 4.0 * VSTEP && vo_lower < 4.0 * VSTEP, "amplifying in the lower setting");
    require(near(dut.rf_ohm, dut.sets[1][1], 0.0), "the lower set in use");
    lp = 0.0;
    #3000;
    require(near(outp - outn, vo_normal, 1e-6), "back in the full setting");

    // ---- power-down: the outputs follow the network, then wake up ------------------------
    pd = vdd;
    #20000;
    dut.network_targets(target_p, target_n, tau_s);
    require(!dut.running && tau_s > 0.0, "off in power-down");
    require(near(outp, target_p, 1e-6) && near(outn, target_n, 1e-6), "outputs on the network in power-down");
    require(outn > outp, "OUTN follows INP through the network");
    pd = 0.0;
    #(500.0 * dut.wake_us);
    if (dut.wake_us > 0.2)
      require(!dut.running && near(outp, target_p, 1e-6), "still waking halfway through the wake-up time");
    #(500.0 * dut.wake_us + 3000.0);
    require(dut.running && near(outp - outn, vo_normal, 1e-6), "awake after the wake-up time");

    // ---- supply below the power-on threshold: states reset, then a fresh start --------------
    vdd = 0.5;
    #20000;
    require(!dut.running && dut.vo == 0.0 && dut.vx == 0.0 && dut.v1 == 0.0 && dut.vc == 0.0,
           "states reset below the power-on threshold");
    vdd = 1.8;
    #(1000.0 * dut.wake_us + 3000.0);
    require(dut.running && near(outp - outn, vo_normal, 1e-6), "amplifying again after power-on");

    $display("hailin_edge_tb: %0d checks", checks);
    $display("hailin_edge_tb: PASS");
    $finish;
  end

endmodule
