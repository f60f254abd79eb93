// ============================================================================
// hailin_speed_tb.sv
// Wall-time bench of the model: steps held still
// ============================================================================
// A 1 V differential output step, alternating, every +hold_ns= for
// +t_end_ns=, with no record: an ADC driver between conversions. Time the
// run with the shell's `time` and divide by the simulated microseconds.
`timescale 1ns / 1fs

module hailin_speed_tb #(
  parameter PARAMS_FULL  = "model/params/hailin_tt_full.params",
  parameter PARAMS_LOWER = "model/params/hailin_tt_lower.params"
);

  real vdd, vss, inp, inn, vocm, lp, pd, outp, outn;
  real t_end_ns, hold_ns;
  int  holds;

  hailin #(.PARAMS_FULL(PARAMS_FULL), .PARAMS_LOWER(PARAMS_LOWER), .SOURCE_OHM(1000.0)) dut (
    .VDD (vdd), .VSS (vss), .INP (inp), .INN (inn), .OUTP (outp), .OUTN (outn),
    .VOCM (vocm), .LP (lp), .PD (pd), .IOUTP (0.0), .IOUTN (0.0)
  );

  initial begin
    if (!$value$plusargs("t_end_ns=%f", t_end_ns)) t_end_ns = 100000.0;
    if (!$value$plusargs("hold_ns=%f", hold_ns)) hold_ns = 5000.0;
    vdd   = 1.8;
    vss   = 0.0;
    vocm  = 0.8;
    lp    = 0.0;
    pd    = 0.0;
    inp   = 0.2 - 0.075;
    inn   = 0.2 + 0.075;
    holds = int'(t_end_ns / hold_ns);
    for (int k = 0; k < holds; k++) begin
      #(hold_ns + 0.05);
      inp = 0.2 + ((k % 2 == 0) ? 0.075 : -0.075);
      inn = 0.2 - ((k % 2 == 0) ? 0.075 : -0.075);
    end
    $display("hailin_speed_tb: %0d steps held %g ns each, OUTP - OUTN %g V", holds, hold_ns, outp - outn);
    $finish;
  end

endmodule
