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
     - Rows ``thd_agreement`` (2, 20, 100 kHz), ``thd_agreement_1mhz`` and ``thd_agreement_amplitude`` (0.2 and 2.4 Vppd) on bench ``model`` (full setting) in CI; ``make sweeps`` publishes only what they bound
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
     - Rg and Rsh 4 series x 4, Rf 8 series x 2 of the same unit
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
     - Integrator tails `hailin_cmfb/XIT` (0.65 uA) and `hailin_cmfb/XJT` (0.17 uA) into 8 pF, its zero far below the CM crossover; trim current bounded by its mirror
     - Rows ``pm_cm``, ``output_cm_mismatch``, ``recover``, ``power_up`` in CI
   * - PR-4
     - Neither circuit fault is sure to be caught
     - medium
     - pm fault chosen by its shift at ss_cold, the corner with the most margin; project rows on absolute figures of the model (``model_pm`` against 55 deg, ``model_settle_time`` against 400 ns)
     - ``[[fault]] cc_other_side`` and ``[[fault]] cc_sense_size`` (Cc at the sense capacitors' size, caught by ``model_pm``) at every corner
   * - PR-5
     - Mismatch rows on the main bench would double CI
     - low
     - Mismatch rows on short benches (offset, gain)
     - ``.ci/run`` time in the closing record

5. Review of the drawn stage and the model
==========================================

The fourth table holds the findings on the landing with hailin_fc drawn and
the model fitted (LR-10 to LR-14, MR-1 to MR-7).

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-10
     - Outputs held at a rail by 10 mA: the trim winds up and after release the output CM swings to the other rail, 3.6 to 21 us to return
     - high
     - G2 clamped between two trim-replica comparators on I0 (`hailin_cmfb/XWLR`, `hailin_cmfb/XWHR`), a slew boost that weighs copies of E2's current against copies of E1's beyond a quarter and three quarters of the pair (`hailin_cmfb/XBU4`, `hailin_cmfb/XBD4`), the integrator's input from VSS to VDD (`hailin_cmfb/XI1`, `hailin_cmfb/XJ1`), the VBP line's replica at four fingers (`hailin_bias/XRP`)
     - Row ``recover_time`` (recover bench, release to the output CM within 10 mV and the output within 0.1 %), both rails, both settings, three corners, in CI; the bench prints G2 at release and the CM peak. Met in eleven cases of twelve; the lower setting at ss_cold from VDD misses (pending)
   * - LR-11
     - The trim carries a third to a half of the CMFB current at rest, and at ss_cold G2 sits 40 mV above its floor
     - medium
     - The bulk from replicas of the fold sources, tail and sinks (`hailin_cmfb/XQF`, `hailin_cmfb/XQT`, `hailin_cmfb/XQS`), so the trim rests near the middle of its window at every corner
     - Rows ``trim_window`` and ``trim_window_lp`` (offset bench, 30 samples, three corners) in CI
   * - LR-12
     - Documents quote sizes and currents that the netlists do not hold
     - medium
     - Sizes and currents are quoted only with their device; the stale ones corrected
     - ``tests/test_documents.py`` reads every W, L, nf, area and current quoted in this table and the README against ``ip/*.spice``, in CI
   * - LR-13
     - Stability and gain judged at vicm 0.2 V only, while the summing nodes move from 0.09 to 0.27 V
     - medium
     - The project's own rows at vicm 0 and 0.4 on the short AC benches
     - Rows ``pm_dm_vicm``, ``pm_cm_vicm`` and ``dc_gain_vicm`` at the three corners in CI
   * - LR-14
     - VCMFB couples 8.8 fF to one fold node and 11.5 fF to the other in the extracted stage
     - low
     - Not fixed yet: the symmetric VCMFB route belongs to the drawing of the other blocks
     - Pending: the P/N coupling test comes with the other blocks' layout
   * - MR-1
     - The model's parameter file exists only under ``build/``; a global plusarg makes every instance share one corner
     - high
     - One parameter file a corner and setting under ``model/params/``, written by ``make model-params`` from a run and naming it; each instance takes its files as parameters
     - ``tests/test_model.py`` runs a committed file in a bare Icarus bench and compares its settling time with the file's own record
   * - MR-2
     - The model has no VSS pin and an absolute floor
     - medium
     - The model takes the top cell's pins (VSS, LP and PD included); floor and ceiling relative to VSS
     - ``tests/test_model.py``: a second instance with every pin raised by 0.2 V gives the same outputs plus 0.2 V
   * - MR-3
     - A supply, input CM or VOCM out of range is silent, and a NaN input leaves the outputs NaN for good
     - medium
     - Warnings for a supply, input CM, pin or VOCM out of range; a power-on threshold that resets the states; a non-finite input reported and its last value held
     - The self-checking edge bench (``make model-edge``), run by ``tests/test_model.py``
   * - MR-4
     - The odd polynomial is fitted through exactly three amplitudes; between them the model's HD3 leaves the 3 dB band
     - medium
     - Stage 2's odd term as a cubic and a rail term whose series has one sign, fitted to the harmonic currents of seven amplitudes; model and transistors compared at every amplitude that the sweep publishes
     - Row ``thd_agreement_amplitude`` at the three corners in CI
   * - MR-5
     - The datasheet has no ratings, input impedance, bandwidth, slew rate, VOCM range, PSRR, CMRR, noise density or swing, and "typical" is a worst value
     - medium
     - Min, typical and max columns over the corners; ratings, recommended conditions, the modes, bandwidth, input impedance, noise density, CMRR, PSRR, VOCM range, swing and slew from benches ``char_ac`` and ``char_vocm``
     - ``tests/test_datasheet.py`` tests the tables' readings; rows ``bandwidth``, ``input_impedance``, ``noise_density``, ``cmrr``, ``psrr``, ``vocm_low``, ``vocm_high``, ``output_swing``, ``slew_rise`` and ``slew_fall`` in CI; CMRR from a network of 16 units a group, the VOCM range from a power-up at each grid point
   * - MR-6
     - The model's output is an ideal voltage, so an ADC's sampling kickback cannot be simulated
     - medium
     - The load currents enter the model's output and CM nodes, so the fitted closed loop is the output impedance
     - Row ``model_kickback`` (2 pF at VOCM +/- 0.4 V switched onto each output by a bootstrapped NMOS, since a transmission gate at 1.62 V and -40 C reads 10 kohm at mid-supply and its resistance moves over the kick) at the three corners in CI
   * - MR-7
     - A 1 V differential input gives 1.566 Vppd in the model and 1.711 Vppd on the transistors
     - low
     - Each pin clipped on its own: the CM loop gives way until the other pin reaches its own limit
     - Row ``model_swing`` against the fit's swing bench at the three corners in CI

6. Review of the plan for modes, drawing and the top
====================================================

The fifth table holds the findings on the plan for the two settings, the
drawing of every block and the top (PR-6 to PR-10).

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR-6
     - A 10 mV drop at a switched feed half's source cuts that half by 9 to 18 %, and the replica row fails in the full setting
     - high
     - A drain switch on each cut half and an always-on twin of it on the other half (`hailin_bias/XW7A`), so the full setting's line currents stay within 0.02 %
     - Rows ``bias_replicas`` and ``bias_replicas_lp`` (op) at the three corners in CI; op prints each line in both settings
   * - PR-7
     - The CMFB's own cascode line follows the switched VBNT and halves in the lower setting, so the VCMFB diode's drain falls below the sinks'
     - medium
     - ``hailin_cmfb`` takes VBNC as a pin; the local rebuild is gone
     - Rows ``headroom_lp``, ``trim_window_lp`` and ``output_cm_mismatch_lp`` in the lower setting in CI
   * - PR-8
     - Each change of setting throws the outputs to a rail for 0.7 to 1.4 us, because the trim follows G2 on its 8 pF
     - high
     - The trim in two matched halves (`hailin_cmfb/XTRA`, `hailin_cmfb/XTRB`), one cut with the lines; the switch gates slowed by an RC of about 2 us
     - Rows ``mode_cm_peak``, ``mode_settle``, ``mode_g2_shift`` and ``mode_core_current`` (mode_change), three corners, in CI; the CM peak is missed and pending
   * - PR-9
     - A bound on the trim's current does not stop wind-up; no trim window lets the direct and bulk paths hold the CM
     - high
     - As LR-10: a two-sided clamp on G2 from replicas and a slew boost while the error pair is saturated
     - Rows ``recover_time``, ``trim_window`` and ``pm_cm`` in CI
   * - PR-10
     - A drawn top listed alone leaves the loop-breaking benches nothing to break
     - medium
     - Not fixed yet: the top is drawn in a later step, as a core whose break nets are pins inside a schematic wrapper
     - Pending with the drawn top

7. Review of the plan for power-down
====================================

The sixth table holds the findings on power-down (PD-1 to PD-4).

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PD-1
     - With every line clamped the trim still draws 44.5 uA at tt and up to 0.78 mA with G2 at VSS
     - high
     - A PMOS drain switch on each trim half (`hailin_cmfb/XSA`, `hailin_cmfb/XSB`), open in power-down
     - Row ``pd_current`` (10 us after PD, G2 at rest or wound to either end) at tt, printed at every corner, in CI
   * - PD-2
     - With the lines cut and nothing clamped, O1 floats to 1.79 V and on release Cc pulls the outputs to -0.43 to -0.51 V
     - high
     - Shunt clamps in power-down on every line, VCMFB, O1P and O1N
     - Rows ``pd_current`` and ``wake_out_min`` in CI
   * - PD-3
     - Wake-up takes 10 to 31 us with G2 reset to VDD
     - medium
     - G2 held on its capacitor, the window and boost idle until the lines are up, VBN and VCMFB released late
     - Rows ``wake_time``, ``wake_out_min`` and ``wake_core_current`` after 50 ns, 100 us and 2 ms of power-down, both settings and LP changed at release, in CI
   * - PD-4
     - X held at VSS leaves the start-up pull-up drawing 0.55 to 0.84 uA; X left high lets the injector fight the VPC pull-up at 125 uA
     - medium
     - An NMOS switch at the injector's source (`hailin_bias/XS4`), open in power-down
     - Rows ``pd_current`` and ``wake_core_current`` in CI
