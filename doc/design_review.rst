.. ============================================================================
.. design_review.rst
.. Review findings of hailin, with fix and test
.. ============================================================================

===========================
hailin: design review table
===========================

1. Scope
========

The plan was reviewed before any circuit (DR-1 to DR-13), the plan's model
was reviewed again (R2-1, R2-2), the first whole circuit was read and
simulated at its corners (LR-1 to LR-9), and the plan for corners, layout and
model was reviewed by hand analysis (PR-1 to PR-5). Each finding has a failing
case, a severity, the fix or the reason for none, and the test or run that
answers it. "CI" is ``signoff run`` on every configuration in ``signoff/``
as ``.ci/run`` calls it; its figures are in the README. Severity: high (a
binding row fails), medium (a row fails at a corner or crossing, or a figure
is not what it claims), low (margin or method).

2. Review of the plan
=====================

The first table holds the findings on the plan.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Input pair out of headroom at ss_cold, vicm 0.4 V (summing nodes 0.49 V)
     - high
     - Rsh from each summing node to VSS (``hailin_fb``), summing nodes 0.26 V at vicm 0.4 V
     - Row ``headroom`` (op) at the three corners, vicm 0 and 0.4, in CI; crossings record
   * - DR-2
     - A PMOS CMFB error pair cannot take 0.8 V at ss_cold
     - high
     - NMOS error pair in weak inversion; VOCM drives gates only
     - Rows ``headroom`` and ``output_cm`` in CI
   * - DR-3
     - Offset budget left out the noise-gain referral and the network
     - high
     - Pair `hailin_fc/XM1P` (W*L 493 um^2), sinks `hailin_fc/XMFP` (W*L 334 um^2) and fold sources `hailin_fc/XMSP` (W*L 424 um^2), each above its area floor; Rg and Rsh as series-parallel groups of units
     - Row ``offset`` (30 samples) in CI; 300-sample run at vicm 0, 0.2, 0.4 in the crossings record
   * - DR-4
     - O1 has no room for sink and cascode at ff_hot
     - high
     - O1 stack line in the split search; stage-2 NMOS `hailin_cs/XM2P` (L 2 um) at gm/Id 8, sinks `hailin_fc/XMFP` (L 4 um) at gm/Id 10
     - Rows ``headroom`` and ``dc_gain`` in CI; fast, hot, 1.62 V crossings
   * - DR-5
     - THD budget used the loop gain at 20 kHz instead of at the harmonics
     - medium
     - Stage-2 loads at gm/Id 10; DM crossover near 8 MHz
     - Row ``thd`` at vicm 0 and 0.4 in CI, extracted stage
   * - DR-6
     - Noise budget counted white noise only
     - medium
     - Sinks `hailin_fc/XMFP` (L 4 um, W*L 334 um^2) by their area floor; the noise bench prints flicker and white parts
     - Row ``dynamic_range`` in CI
   * - DR-7
     - Tails shared the fold sources' bias
     - medium
     - Own tail lines VBPT (bias block) and VTL (a CT replica inside ``hailin_cmfb``)
     - Row ``headroom`` at ss_cold in CI
   * - DR-8
     - CM crossover never budgeted
     - high
     - Direct path sets the CM crossover; an integrating trim path gives the DC accuracy
     - ``stb_cm`` (pm_deg, ugf_mhz) and ``main`` (vocm_err_mv, vocm_step_pct) in CI
   * - DR-9
     - Stability held at tt only (strong-inversion constant-gm bias)
     - high
     - Beta-multiplier core in weak inversion, I0 R about n Vt ln 8
     - Row ``pm_dm`` at ff_hot, extracted stage, in CI
   * - DR-10
     - Headroom judged at tt only
     - medium
     - gm/Id table at tt, ss -40 C and ff 125 C from Vds 0.05 V; split-search lines at the three corners
     - Row ``headroom`` in CI; ``make crossings``
   * - DR-11
     - Power-up with railed outputs could latch
     - high
     - Fixed sink `hailin_fc/XMFP` (100 uA) below the fold source `hailin_fc/XMSP` (120 uA); attenuating direct CMFB path
     - Row ``recover`` (10 mA overload to either rail) in CI; 10 ms ramps in the crossings record
   * - DR-12
     - The planned Rz fault moves pm_dm by 2.5 deg only
     - medium
     - Split summing to 1; a compensation fault that moves pm_dm far
     - ``[[fault]] cc_other_side`` (Cc returned to the other side's O1), ``fails = "spec:pm_dm"``
   * - DR-13
     - The large pair makes a pole at the summing nodes
     - medium
     - Pair `hailin_fc/XM1P` (L 1 um); the summing-node pole counted against the crossover
     - Row ``pm_dm`` at ff_hot on the extracted stage in CI
   * - R2-1
     - The model's distortion is not tied to the transistors
     - medium
     - The cubic term in the modelled second stage inside the loop; THD compared with the transistors before sweeps
     - Rows ``thd_agreement`` (2, 20, 100 kHz), ``thd_agreement_1mhz`` and ``thd_agreement_amplitude`` (0.2 and 2.4 Vppd) on bench ``model_thd`` in CI; ``make sweeps`` publishes only what they bound
   * - R2-2
     - A divided-down CMFB would load VOCM
     - medium
     - No divider; VOCM drives gates only (error pair, integrator pair, tail-line replica)
     - Row ``vocm_load`` (current into VOCM at most 1 nA) in CI

3. Review of the first whole circuit
====================================

The second table holds the findings on the first circuit at its corners.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-1
     - Output CM error 12.8 mV at ff_hot; 20 of 30 mismatch samples over 10 mV
     - high
     - Integrating trim path (OTA on SNS and VOCM into 8 pF driving a PMOS trim) with downward range for 300 mismatch samples; bulk current without signal
     - Rows ``output_cm``, ``recover`` and ``output_cm_mismatch`` (30 samples, every sample) in CI
   * - LR-2
     - Bias replicas do not track their consumers over corners
     - medium
     - Unit-finger replicas at the consumers' drain voltage, no trimmed width
     - Row ``bias_replicas`` (every group within 3 %) in CI; op prints each group's ratio and gm/Id
   * - LR-3
     - CMFB tail out of headroom with passives against transistors
     - medium
     - Tail fingers at gm/Id 19 with their own replica at CT
     - ``make crossings`` (doc/crossings.md)
   * - LR-4
     - Offset and gain error come from single resistor units
     - medium
     - Rg 2 series x 2, Rsh 3 series x 3 of the same unit
     - Rows ``offset`` and ``gain_mismatch`` (30 samples, every sample within 1 %) in CI
   * - LR-5
     - The start-up injector never acts at slow ramps; no case holds the core off
     - medium
     - Injector released by one core finger against the pull-up (about 0.4 I0)
     - Row ``startup_held`` (core held off, then released) in CI
   * - LR-6
     - Power-up has no figure
     - low
     - None needed once bounded
     - Row ``power_up`` (at most 12 us) in CI
   * - LR-7
     - The THD bench does not hold 1.6 Vppd
     - medium
     - Source amplitude from an Rg replica; post script rejects more than 1 %
     - Row ``thd``; halved-tmax run in the design notes
   * - LR-8
     - The split search ranked by a tie
     - low
     - Candidates rank by their margins sorted from the worst
     - ``tests/test_sizing.py`` synthetic tie; doc/sizing.md
   * - LR-9
     - Little CM phase margin left for extraction
     - medium
     - 1.5 pF sense capacitors against the SNS gates; a load diode on VCMFB that raises its pole
     - Row ``pm_cm`` on the extracted stage in CI; crossings record

4. Review of the plan for corners, layout and model
===================================================

The third table holds the findings on the plan for the later work.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR-1
     - A two-pole model settles 10 to 17 % late; the 0.1 % time jumps near a band edge
     - high
     - A pole in the modelled network; poles fitted to the block benches' AC and checked against stb_dm's phase margin; 0.1 ns step with an exact update
     - Rows ``model_settle``, ``model_loop_match`` (at most 0.3 deg) and ``model_band_check`` (0.9 and 1.1 mV bands within 5 %) on bench ``model`` in CI
   * - PR-2
     - A bare cubic in stage 2 gets THD against frequency wrong
     - medium
     - Stage 2 with its own Miller capacitor and Rz in the model
     - Row ``thd_agreement`` at 2, 20 and 100 kHz in CI
   * - PR-3
     - An integrator on the 3 pF lag capacitor is unstable at natural current scale
     - high
     - Integrator tail `hailin_cmfb/XIT` (0.8 uA) into 8 pF, its zero far below the CM crossover; trim current bounded by its mirror
     - Rows ``pm_cm``, ``output_cm_mismatch``, ``recover``, ``power_up`` in CI
   * - PR-4
     - Neither circuit fault is sure to be caught
     - medium
     - pm fault chosen by its shift at ss_cold, the corner with the most margin; project rows on absolute figures of the model (``model_pm`` against 55 deg, ``model_settle_time`` against 400 ns)
     - ``[[fault]] cc_other_side`` and ``[[fault]] cc_sense_size`` (Cc at the sense capacitors' size, caught by ``model_pm``) at every corner
   * - PR-5
     - Mismatch rows on the main bench would double CI
     - low
     - Mismatch rows on short benches (cm_mismatch, gain)
     - ``.ci/run`` time in the closing record
