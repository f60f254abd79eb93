# hailin: design notes

Each design failure met while building hailin, with its cause and its fix.
Figures are from the schematic in ngspice unless a note says otherwise, and
each section names the runs that showed them.

## 1. Sizing and the gm/Id table


- **Every gm/Id column but Id came out constant along the sweep.** The table
  deck saved `@m[...]` vectors once and then reset the circuit for each Vds;
  `reset` drops the save list, so only the first saved vector was recorded per
  point. Fix: the save list is given again after each `reset`
  (`sizing/gmid.sp`).
- **The sky130 models ran without their compatibility mode** ("No compatibility
  mode selected"). Fix: the table's run folder gets a `.spiceinit` with
  `set ngbehavior=hsa` (`sizing/characterise.py`).
- **At ff 125 C the look-up put gm/Id 20 at Vgs 0.1-0.2 V**, on the leakage
  floor, where gm/Id rises again and means nothing. Fix: the falling branch of
  each curve starts at the highest gm/Id above 1 nA/um (`sizing/gmid.py`,
  `ID_FLOOR`).
- **The plan's pair gm/Id of 18-24 is not reachable with pfet_01v8.** The table
  at tt shows gm/Id 16 at 0.18 uA/um (L 1 um) and 18 only at 0.009 uA/um, a
  20x jump in width (`make gmid`, pfet_01v8 tt, Vds 0.45 V). Fix: the pair is
  sized at gm/Id 15-16 (`sizing/split.py` role `pair`).
- **The sinks could not meet their 100 um^2 area floor at twice the pair's L**
  (41 um x 2 um = 82 um^2 at 100 uA, gm/Id 10). Fix: the sink role takes three
  times the candidate L (`sizing/split.py`).
- **Headroom is tighter than the plan's device figures suggested**: nfet_01v8
  in the table needs 0.77 V at gm/Id 10, L 1 um (tt), so O1 sits near 0.85 V,
  which eases the O1 stack (DR-4) but makes the CMFB NMOS pair under VOCM =
  0.8 V the tightest line at ff_hot (`python3 sizing/split.py` diagnostics).

## 2. Bias generator (hailin_bias)

These notes are from the first cut, whose reference widths were trimmed at tt;
section 7 replaces them with unit-finger replicas.

From runs of `benches/startup.sp` and of one-off decks at tt, ss_cold and
ff_hot that were not kept (branch currents, consumer replicas), schematic.

- **Core current 8.1 uA instead of 6 uA.** I0 R is n Vt ln K (72 mV at tt),
  not Vt ln K (54 mV). Fix: R from simulation, one res_high_po_1p41 unit of L
  51 um (12.0 kohm).
- **Cascode drop of 6 R units gave 0.43 V.** Each unit drops 72 mV, not 54 mV.
  Fix: 4 units (0.285 V at tt).
- **PMOS self-cascode held its lower device at 0.18-0.22 V** instead of ~0.1 V:
  the upper-to-lower W/L ratio was too large, and the upper device's body at its
  source made it worse. Fix: ratio about 6, body at VDD (0.12 V).
- **Consumers carried 13-16 % too little on VBP, 9 % too much on VBN and 11 %
  too little on the VBPT tail.** Narrow one-finger references against wide
  consumer fingers at other drain voltages. Fix: reference widths set against
  consumer-sized replicas at their working drain voltages.
- **The start-up pull-up drew 1.1 uA.** Fix: its L from 10 to 20 um (0.54 uA).
- **Without the injector the core starts from leakage at tt with a 10 ms ramp
  and at ff_hot**, so the start-up row tests the injector only at tt (1 us and
  100 us ramps) and at ss_cold. Kept as it is: the row still shows start-up
  at every corner, and the injector's release is a row of its own
  (`startup_release`).
- **Start-up bench: `{}` expressions inside `.control` are not evaluated**, and
  a fixed 10 us averaging window held no points at the 10 ms ramp. Fix: `.tran`
  in the netlist, averages over the last 5 % of the run.

## 3. Benches and measurement


From `signoff sim` runs of the benches named, at tt, schematic.

- **`save` before `.noise` gave "no data saved for Noise analysis".** Fix: the
  noise deck saves nothing.
- **Vectors of the operating-point plot are not visible after `setplot
  noise1`.** Fix: the value is carried across in a variable.
- **A railed amplifier gave an offset of ~0 mV**, which would have passed the
  offset row. Fix: the offset deck prints no figure when the output common mode
  is more than 50 mV from VOCM or the output still drifts; the thd post script
  fails when the swing is off 1.6 Vppd by more than 10 %, and the noise post
  script when the operating point is off.
- **The first main bench drove +/-0.1 V a side through 1 kohm**, which leaves
  only 0.333 Vppd at the pins (1.33 Vppd out). Fix: +/-0.12 V a side, 0.4 Vppd
  at the pins, 1.6 Vppd out.
- **A 2 mA overload did not rail the outputs upward** (the output CM rose only
  50 mV: the stage-2 NMOS sinks 2 mA easily). Fix: 10 mA in the recover bench,
  which drives the outputs past either rail.
- **`show` truncates device paths to 21 characters.** Fix: the top cell's
  instances have short names (XB, XN, X1, X2, XCM), and the op bench reads the
  block from the path.

## 4. Signal path and common-mode loop (hailin_fc, hailin_cs, hailin_cmfb)


From `signoff sim` runs of ol, stb_dm, stb_cm and settle and of a one-off op
deck, on the first cut with ideal stand-in bias currents (never committed) and
then with hailin_bias, schematic.

- **CMFB with a static attenuation (diode fed by I(E2) + 0.5 I(E1), 27 uA):**
  the VCMFB pole (about 1.1 pF of CMFB-sink gates) sat near 40 MHz, and the CM
  phase margin was 55 deg at tt and 48 deg at ff_hot (stb_cm). Fix: the diode
  current raised and the static attenuation replaced by a lag (direct path
  plus a low-passed path).
- **A lag made by cancellation** (a copy of I(E1) coupled in through a capacitor
  and subtracted) left a small difference that was very sensitive to phase: PM
  50 deg. Fix: a split mirror, a direct part and a low-passed part.
- **CMFB tail in triode at ss_cold** (common source at 0.087 V with an error
  pair of W 32 um): the tail current collapsed and the CM error was 35 mV. Fix:
  error pair widened to W 64 um (now 82.7 um at L 0.75 um).
- **The first version did not converge at ss_cold** (.op), and the transient
  operating point landed at an output CM of 0.773 V. It converges since the
  CMFB change above.
- **Probes by hierarchical name broke** when the top cell's instance names
  changed. Fix: loop-breaking benches instantiate the five leaves directly.

## 5. Integration at tt


From `signoff sim signoff/hailin.toml BENCH --corner tt` (main, stb_cm, op)
and a one-off deck printing branch currents, schematic; the ff_hot figure from
`signoff run signoff/hailin.toml`.

- **After the split search's choice (L 1.5 um, sinks at L 3 um) the output CM
  error rose to 13 mV at tt** (main). The first cut's reference widths had been
  trimmed against the first cut's fingers and drain voltages; with the new
  sizes the consumers carried tail +16 %, fold sources +11 %, fixed sinks -6 %,
  CMFB tail +20 %, and the CMFB had to absorb the difference with about 95 mV
  of CM error per 100 % of sink current. Fix: the four reference widths
  (XRP, XRN, XRPT, XRNT) re-trimmed in simulation until each consumer carries
  its design current within 0.5 % in the whole amplifier: 4.2 mV at tt.
- **CMFB tail at 28-49 mV from saturation** (op, BSIM Vdsat at gm/Id 14 and
  20 % over its current). Fix: tail at gm/Id 16 (W x 1.58) with its VBNT
  reference: 72 mV at tt, 60 mV at ss_cold.
- **CM phase margin fell to 48 deg when the sinks went to L 3 um**: their gates
  (about 3 pF) on the 50 uA VCMFB diode put a pole near 22 MHz. Fix: the diode
  and the mirrors feeding it doubled to 100 uA (CMFB share 0.15): 55 deg at tt.
- **A smaller direct path (0.25x instead of 0.4x of I(E2)) lowered the CM
  crossover but also the margin (43 deg)**: the lag's phase dip moved up to the
  crossover. Kept the direct-to-low-passed ratio at 0.4/2.1 (now 0.8/4.2).
- **The op row read -38 mV at tt** on the lower devices of the VBNT and VBPT
  self-cascode replicas, which sit at ~0.1 V on purpose (the tails' working
  point), where BSIM's Vdsat reads 0.12-0.14 V. Fix: those two replicas carry
  "no-headroom" with the reason in their tag and are left out of the row; the
  tails they bias are in it.
- **Output CM error 12.8 mV at ff_hot** (limit 10): the replicas track the
  consumers to about 13 % at 125 C with the diode-loaded error stage's 95 mV per
  100 % sensitivity. Open, in `signoff/pending`, for the corners issue.

## 6. The split search


- **The first ranking simulated only the four splits with the most headroom**,
  all with the least stage-1 current. Fix: every feasible split's two
  candidates are simulated (112 candidates, five benches each, about 2.5 minutes on 7
  workers).
- **Ranking by the smallest normalised margin alone chose between candidates by
  0.1 dB of dynamic range**, the smallest margin of nearly all of them. Fix:
  candidates within 1 % (of a limit) of the best smallest margin count as tied,
  and the next-smallest margin decides (`sizing/split.py`, `rank`), tested in
  both orders.

## 7. Common-mode loop and bias


From `signoff sim signoff/hailin.toml BENCH --corner CORNER` runs of op,
stb_cm, stb_dm, main, recover, cm_mismatch (with `--samples 30`) and
startup_hold, and of a scratch configuration under build/ (not committed)
that printed the CM loop gain at fixed frequencies, schematic.

- **Output CM error 35 mV at ff_hot once the first stage was re-fingered**
  (op, `vcm_end` 0.765 V). The CMFB's only DC gain was its diode-loaded error
  stage, about 95 mV of error per 100 % of sink-current gap, and the bias
  references had been trimmed against the old fingers. Fix: an integrating
  trim path (a 5-transistor OTA on SNS and VOCM into 8 pF on G2, driving a
  PMOS trim into the VCMFB diode), so the error is the OTA's offset. Now
  below 0.6 mV at the three corners (op, main).
- **The bulk of the VCMFB diode's current copied from D1 and D2 cost 8 deg of
  pm_cm** (44 / 41 deg at tt / ff_hot, stb_cm): the extra gates slowed the
  error-pair diodes. Fix: the bulk comes from a VBNT finger through its own
  PMOS diode (XBN, XBP, XPB) and carries no signal.
- **pm_cm stayed near 52 deg at tt and 49 deg at ff_hot after that**, with a
  flat phase from 1 to 5 MHz (scratch loop-gain print). Lowering the direct
  path made it worse, a huge integrating capacitor gained only 2 deg. The
  cause was the sense node: 0.5 pF across each 120 kohm sense resistor
  against the gates on SNS gives a pole-zero pair near 2 MHz. Fix: 1.5 pF
  across each sense resistor, a smaller integrator pair and the 8 pF
  integrator: 60.8 / 57.8 / 60.4 deg at tt / ff_hot / ss_cold. Cost: pm_dm
  falls by about 3 deg (the sense caps load each output).
- **A self-cascode on the VCMFB diode, to hold it at the sinks' drain
  voltage, put the diode in triode** (Vds 0.10 V, op at tt) and the outputs
  railed high. Fix: a real cascode (XDC) on a local copy of the VBNC recipe
  (VKC: 5 uA through a cascode-density diode on 4 units of the core
  resistor), since hailin_cmfb has no VBNC pin. The CMFB sinks now carry
  their diode's current within 0.3 % (they were 3.2 % low).
- **The output CM was still 45 mV off at 30 us at ss_cold** (op): the
  integrating capacitor to VDD started G2 at the rail and the 0.4 uA OTA
  slewed for about 20 us. Fix: the 8 pF split 2:3 between VDD and VSS, so G2
  starts near 0.4 VDD, close to where it rests.
- **The VBNT replica on its self-cascode sat in triode** (Vds 0.077 V at tt),
  and the CMFB tail carried 27 % too much. A cascode on VBNC tracked within
  1 % but had only 19 mV of Vds - Vdsat at ff_hot (op row limit 50 mV), and a
  plain diode replica at VBNT's 0.55-0.64 V read the tail, whose drain CT sits
  at 0.14-0.24 V, 3-7 % high (op). A wide self-cascode cannot reach CT either:
  even at 80 um its Vgs at 5 uA leaves the replica's drain at 0.08 V.
  Fix: the tail takes its own line VTL, made in hailin_cmfb, where VOCM is:
  5 uA through an error-pair copy on VOCM (XEC, the pair's density) into one
  tail finger (XTL), so the replica's drain sits where CT sits. The tail now
  carries its design value within 0.4 % at every corner, and VBNT is a plain
  diode that only sets the replica's 5 uA and the integrator's tail.
- **The CMFB tail had 48 mV of headroom at ss_cold** (op). Fix: its fingers
  twice as wide (21.6 um, gm/Id 19), with the VBNT replica, the bulk
  reference and the integrator tail on the same finger: 76 mV.
- **The tail replica at a self-cascode's 0.14 V read the tail 6 % high at
  tt**, where the tail works at 0.69 V. Fix: the replica under a cascode on
  VBPC, at 4 I0 R (0.28 V at tt): within 1.5 % at every corner.
- **One VBP replica serves the fold sources (Vsd 0.28 V) and the stage-2
  loads (Vsd 0.8-1.2 V)**; held at the fold sources' drain voltage, the loads
  ran 3.5 % high at ss_cold. A narrow cascode to move the replica made it
  worse (its Vsg rises, so the replica's Vsd falls, and ff_hot railed). Fix:
  a wide cascode with its body at its source holds the replica at ~0.43 V,
  between the two: fold sources -1.4 %, loads +2.1 % at worst.
- **Under 30 mismatch samples the CM error reached 103 mV at ss_cold and
  24 mV at tt** (cm_mismatch): with 70 uA of bulk and a 12 uA trim, samples
  that needed less current than the bulk and direct paths gave turned the
  trim fully off. Fix: bulk 50 uA, trim about 37 uA at tt; worst sample
  6.6 mV at ss_cold.
- **Start-up from a held-off core at full supply** (startup_hold) starts at
  every corner with the injector as it was: XS2, one finger of M1, releases
  X only when the core carries more than about 0.4 I0 against XS1's pull-up.
  No change was needed.

## 8. Feedback network and benches


From `signoff sim` runs named in each note, schematic.

- **Offset sigma 2.40 mV at ss_cold, vicm 0.4 V** (30 samples,
  `signoff sim signoff/hailin.toml offset --corner ss_cold --at vicm=0.4`),
  with Rg and Rsh each one unit of 0.38 % mismatch. Rsh carries VX / Rsh of DC
  current, so its mismatch reaches the pins as VX x Rf / Rsh per unit of
  mismatch. Fix: Rg from 2 series x 2 units and Rsh from 3 series x 3 units,
  same values: 1.90 mV at ss_cold and 1.53-1.90 mV over the three corners and
  vicm 0 and 0.4. The core's own V(VIP,VIN), 0.81-0.90 mV sigma, times the
  noise gain over 4 (2.07) is now about 1.8 mV of it, so the next step is in
  the first stage, not the network.
- **Rsh of 7.5 kohm (3 series x 2) lowered the noise gain to 7.0** and the
  offset to 1.19-1.39 mV, but pm_dm fell to 65.4 deg at ff_hot
  (`signoff sim signoff/hailin.toml stb_dm --corner ff_hot --at vicm=0.0,0.4`),
  which leaves no room for extraction and the crossings. Kept 5 kohm.
- **The THD source amplitude followed the resistor corner** (1.545 to
  1.648 Vppd), and post_thd accepted 10 %. Fix: the deck reads Rg from a
  replica of the network and scales each source by (Rg + 1 k) / Rg; out_vppd is
  1.5998 / 1.5998 / 1.5995 at tt / ss_cold / ff_hot, and post_thd rejects more
  than 1 %. Convergence at ff_hot (the worst THD) by halving tmax from 20 ns to
  10 ns (`signoff sim signoff/hailin.toml thd --corner ff_hot --at tmax=10n`):
  -89.855 and -89.855 dBc at vicm 0, -89.1498 and -89.1499 dBc at vicm 0.4 on
  the first network; on the final design with the drawn stage, -92.196 and
  -92.196 dBc at vicm 0, -91.519 and -91.519 dBc at vicm 0.4.
- **CMRR under mismatch was 45.2 dB at worst** (char_ac at tt, 30 samples,
  signoff run of 2026-12-22; 3 samples under the project's 50 dB). With the
  network replaced by ideal resistors, the worst sample read 101 dB, so the
  network sets it. With the amplifier ideal, the input CM reaches the output
  as (0.6 dGg - 0.4 dGf - 0.4 dGsh) / Gf, where dG is a group's P/N
  difference; a unit's sigma is 0.43 % (0.38 % body, 0.24 % heads in the
  kit's model), so Rg of 4 units and Rsh of 9 gave a sigma of 6.1e-3 V/V
  (54.7 dB against the 3.33 V/V gain at 20 kHz). Fix: Rg and Rsh 4 series x 4,
  Rf 8 series x 2, 16 units each, same values: 54.3 to 95.9 dB over the 30
  samples (`signoff sim signoff/hailin.toml char_ac --corner tt`).
- **`let x = (a > b) * a` failed in the gain deck**: `>` is read as output
  redirection in a control line. Fix: `gt` and `le`.
- **The recover bench cannot run a 10 ms ramp**: it stops at 40 us. Fix: a
  recover_ramp bench whose times follow tramp. Its first cut averaged the
  last 2 us, which held no point once the step had grown after the release;
  it now reads the error at one instant 1 us before the end.

## 9. Layout of hailin_fc


The stage is drawn by `layout/hailin_fc.py` (`make layout`) and checked by
`signoff run signoff/hailin_fc.toml`. Every device is a row of two-finger
units (source, gate, drain, gate, source) or a strip of fingers, with its tap
below, drain buses in metal 2 under the row and gate buses above it. Buses
reach vertical metal-3 trunks at both sides of the cell, one trunk a net, with
the P half of each symmetric net (VIP, O1P, FP, SP) on the left and its N half
at the mirrored place on the right.

- **Via1 merged at every row tap** (KLayout via.1a_b and via.2, Magic
  via.2 - 2 * via.4a; 48, 68 and 84 places). The source straps to the body
  bus dropped a via1 onto the metal-1 strip of the tap, where the tap's own
  via1 line already sat, and the two cuts overlapped. Fix: a strap whose net
  is the row's body joins the tap's metal 1 and gets no via1 of its own.
- **The stage row failed because the bias block has no layout.** With
  hailin_bias listed as a cell with an empty layout, signoff judged the stage
  row "met on the schematic" and failed it. Fix: the configuration lists
  hailin_fc alone, and the bench includes the bias schematic as its fixture;
  signoff notes the 32 kit devices that are in no layout.
- **FP and FN wiring differed by 18 %** (168 against 198 fF, first
  extraction, `signoff extract signoff/hailin_fc.toml`). The drain buses were
  sorted by name, so FN sat next to the VSS tap bus in every sink row. Fix:
  the two halves of each symmetric net swap bus places every other row; FP
  and FN now differ by 0.2 % and O1P and O1N by 0.3 %.
- **VIN coupled 4 fF more to TAIL than VIP did.** TAIL had one trunk, on the
  right, and in the first pair row the top gate bus (VIN) faced the second
  row's TAIL tap bus. Fix: TAIL, VBPC and VBNC get a trunk on each side, and
  the dummies' gate bus (TAIL) is the top bus of each pair row, so it shields
  the input buses from the next row. VIP and VIN now carry 81.0 and 80.8 fF.

The drawn widths are the schematic's finger widths on the 5 nm grid (in the
first sizes, 8.975 against 8.9731 um for the pair, 9.59 against 9.5922 for the
tail); LVS merges
the fingers and compares the totals within 1 %, and the largest difference
is 0.05 % (the sinks, 3.11 against 3.1115 um).

## 10. Integration of the drawn stage

From `signoff sim signoff/hailin.toml BENCH --corner CORNER` runs with the
extracted hailin_fc, and `make split`.

- **The headroom row read -43 mV once the stage was extracted**: the op
  script counted the drawn dummies (all terminals on one net, Vds 0), and it
  found bias consumers by schematic name, which the extraction renumbers
  (X0 to X401, one a finger). Fix: benches/post_op.py reads the netlists that
  the run simulated (cells.spice in the run folder), leaves out devices whose
  drain is their source, and finds each consumer group by its gate and drain
  nets, summing its fingers.
- **The split search, rerun with the ranking by margins sorted from the
  worst, chose the same split at L 2 um** (pm_dm 64.4 deg at tt on the
  schematic). With the drawn stage at that L, pm_dm fell to 56.6 deg and
  pm_cm to 47.5 deg at ff_hot (stb_dm, stb_cm): the search had judged the
  candidates at tt alone. Fix: every candidate is simulated at tt, ss_cold
  and ff_hot, and each figure is taken at its worst corner (`make split`).
- **The search scaled unit-finger current sources in width**, which breaks
  their replicas, and its finger counts (21 fold-source fingers, 17.5 sink
  fingers) did not fit the drawn rows. Fix: a group drawn in unit fingers
  changes its finger count with its share, rounded up to whole layout rows
  (tail and sinks 4, fold sources 8); every other group changes its width.
  The first cut applied the rows' multiple to the bias block's one-finger
  replicas too, which then carried four times their current, and every
  candidate failed. Fix: the multiple binds only the drawn consumers.
- **The search, judged at three corners, chose stage 1 0.35, stage 2 0.40
  at L 2 um** (s35_40_15_L2), and the netlists took its sizes. On the drawn
  stage pm_cm was then 48.9 deg at ff_hot (stb_cm): the CMFB sinks and the
  VCMFB diode at L 4 put about 6 pF on VCMFB, a pole near 25 MHz against a
  7.9 MHz CM crossover. Three changes were tried at ff_hot on copies:
  1.5 pF sense capacitors raised to 2.5 and 3.5 pF gave 48.2 and 47.8 deg;
  a 5 kohm degeneration of the direct path gave 44.2 deg (its lower
  crossover met the integrator's phase); twice the integrator capacitor gave
  49.3 deg. Fix: a load diode on VCMFB (10 sink fingers, 50 uA of its own
  bulk) lowers the node's impedance, so its pole rises and the crossover
  falls: 62.0 / 63.7 / 58.3 deg at tt / ss_cold / ff_hot, and 56.6 deg at
  the worst crossing. It costs 50 uA (1.02 mA at tt). The search's figures
  in doc/sizing.md are from before this diode.
- **One sample in 300 left the output CM 50 mV high** (sample 244 of the
  300-sample offset run at tt, every vicm; `make crossings`). Its integrator
  output G2 sat at 1.76 V with the trim off: with the load diode's 50 uA of
  bulk the trim rested at about 19 uA and had no more downward range than
  that. Fix: the load diode's bulk at 25 uA, so the trim rests near 44 uA;
  the sample now sits 0.6 mV from VOCM (the same deck rerun with the new
  hailin_cmfb, ngspice in hsa mode as signoff runs it).
- **At ss_cold the outputs sit near VSS for about 7 us of the power-up**
  (main, vicm 0.4: output CM 0.78 V below VOCM from 9 to 16 us), while the
  integrator's 0.56 uA tail slews its 8 pF; power-up ends at 11.2 us against
  the 12 us row. Kept: it is inside the row, and a faster integrator moves
  its zero toward the CM crossover. A slew-boosted integrator is the next
  step if the row tightens.
- **The VOCM pin drew 2.28 nA at ss_cold, vicm 0.4** (vocm_load row, limit
  1 nA, in the first whole CI run after the changes above). It was no DC
  load: main read it 9 to 14 us after the supply, while the slow power-up at
  ss_cold was still charging the gates on VOCM (7.2 nA at 17 us, below
  1e-13 A by 25 us, from the same deck with i(VOC) printed). Fix: main reads
  its idle figures 19 to 24 us after the supply and steps VOCM after them,
  with the sine from 50 us; the pin now draws 1e-6 nA or less.
- **Recovery from outputs held at VDD through a 10 ms ramp misses at
  ss_cold** (recover_ramp, `make crossings`): 11.37 mV at vicm 0 and 10.10 mV
  at vicm 0.4, 29 us after release, against 10 mV. The integrating OTA's PMOS
  mirror needs about 1.25 V at ss_cold, so its input range ends near 1.0 V:
  with SNS held near VDD its input device falls into triode, G2 sinks to the
  OTA's common source and the trim turns fully on, the wrong way, until the
  outputs are released. Three changes were tried, none kept:
  1. twice the integrator tail (1.6 uA): the outputs latched high at ss_cold
     in main and in recover_ramp (775 mV), and pm_cm fell to 53.4 deg at
     ff_hot;
  2. mirror loads of 40 um for a lower Vsg: 162 mV in recover_ramp;
  3. copies of the error pair's currents (1/40 each) steering G2 at any
     error: power-up did not end by 20 us at any corner and pm_cm fell to
     49.6 deg at ff_hot.
  The miss stayed in `signoff/pending` with its figure. The CM loop's
  recovery work of section 13 cured it: with the integrator's input stage
  taking SNS from VSS to VDD, all twelve cases read 0.17 to 1.08 mV, the
  worst at ss_cold (`signoff sim crossings/hailin.toml recover_ramp` at tt,
  ss_cold and ff_hot, 2026-12-23, commit fb92e12). The case at tt with the
  outputs held at VDD, which had run past 30 minutes, took 20 s.
- **Choosing the circuit fault.** Cc returned to the other side's O1 gives
  pm_dm -56.5 deg at ss_cold and -59.8 deg at ff_hot (stb_dm on a patched
  copy), far past the 55 deg row at the corner with the most margin; Cc of
  1 pF instead of 3 pF would leave 47.6 deg at ss_cold, caught by 7 deg only.
  The first is the planted fault `cc_other_side`.

## 11. Real-number model and its fit

The model (`model/hailin.sv`) holds the loop as node equations in
differential form: the summing node with the network's resistances and the
pair's capacitance, stage 1 as gm1 into R1 and C1 with a tanh that saturates
at its current limit in each direction, stage 2 as gm2 into R2 and C2 with an
odd output nonlinearity (a cubic and a rail term, section 14), and Cc with Rz
between them. The linear part
advances by its exact matrix exponential at 0.1 ns. The output common mode is
a first-order loop to VOCM, and each pin is clipped at its swing limits.

`model/fit.py` (benches `model` and `model_thd`) takes gm1, R1, gm2 and R2 from
the low-frequency ends of two AC runs that break the loop at AC only
(`model/fit_open.sp`, `model/fit_stage2.sp`), and fits Cx, C1, C2, Cc and Rz
together to both runs' responses from 1 kHz to 50 MHz. The model's phase
margin is then compared with stb_dm's. Stage 1's current limits come from its
static transfer curve at the idle levels (`model/fit_stage1.sp`), the swing
limits and those levels from a DC sweep (`model/fit_swing.sp`), the odd terms
from the amplifier driven open loop with its CM loop closed at 0.4, 1.6 and
2.4 Vppd (`model/fit_distortion.sp`), and the CM bandwidth from VOCM to the
outputs (`model/fit_cm.sp`). A 2 V step (`model/fit_step.sp`) gives the
transistors' slew rates, which are printed beside the model's.

Notes from its design:

- **Each stage alone did not give the loop.** Cc and Rz read from the
  stage-2 run alone (3.17 pF, 1.29 kohm at tt) put 66.4 pF of Miller load on
  O1 where the open-loop run showed 64.1 pF, so C1 came out too large and the
  model's phase margin was 71.0 deg against stb_dm's 69.3 deg. Fitting the
  five values to both runs at once gives 69.33 deg against 69.26 deg
  (`signoff sim signoff/hailin.toml model --corner tt`, extracted stage).
- **The ol bench's copy network doubled the outputs' DC load.** Its copy of
  the network on the outputs carries DC current as well, so stage 2 ran at
  27 uA less and its gain read 18.6 instead of 19.9 (fit_open at tt,
  extracted stage). The ol bench and the fit's open-loop run now couple the
  copy through 1 F, so the outputs carry one network's current, as in the
  amplifier: dc_gain reads 100.3 / 102.4 / 95.1 dB at tt / ss_cold / ff_hot
  against 99.5 / 101.2 / 94.4 dB before (`signoff sim signoff/hailin.toml ol
  --corner tt,ss_cold,ff_hot`, extracted stage). The crossings record was made
  before this change and keeps the old bench's figures.
- **The corner's supply was lost in the first fit.** Each fit deck holds
  `.param vdd = 1.8` for running by hand, and it came after the corner's
  header, so every block ran at 1.8 V (the swing limits at ss_cold read an
  output 0.13 V above its 1.62 V supply). The fit now repeats the header's
  `.param` lines after each deck, and a test holds it.
- **Settling agrees within 4 %.** Model against transistors (after the third
  fit below): 115.3 / 113.2 ns at tt, 119.3 / 119.0 ns at ss_cold,
  112.5 / 108.2 ns at ff_hot
  (`signoff sim signoff/hailin.toml model --corner tt,ss_cold,ff_hot`). The
  transistors' times to the 0.9 and 1.1 mV bands differ by 2.1, 1.3 and 4.2 %,
  so the 1 mV time is not read on a jump.
- **THD agreement took three fits of the nonlinearity.** The rows compare
  model and transistor THD at 1.6 Vppd at 2, 20 and 100 kHz (thd_agreement),
  at 1 MHz (thd_agreement_1mhz) and at 20 kHz at 0.2 and 2.4 Vppd
  (thd_agreement_amplitude), each within 3 dB, on the same model_thd run.
  1. One cubic output conductance, read from stage 2 driven open loop at its
     input (stage 1 cut off through 1 GH) at 1.6 Vppd. Within 1.6 dB at 2, 20
     and 100 kHz at tt and 1.3 dB at ss_cold, but 7.5 to 8.5 dB low at
     ff_hot, 3.6 to 8.9 dB low at 1 MHz, +3.8 dB at 0.2 Vppd and -19.6 dB at
     2.4 Vppd (tt). With stage 2's input forced, the outputs' common mode at
     twice the frequency is not held by the CM loop, and it mixes with the
     differential swing to cancel part of the third harmonic: stage 2's input
     carried -35 dB of third harmonic in that model at ff_hot against -28.8 dB
     in the closed amplifier. One cubic also cannot follow the compression near
     0.2 and 1.4 V a pin, where the fifth harmonic passes the third.
  2. Odd terms of third, fifth and seventh order, read from the amplifier
     driven open loop at the pair's gates with its CM loop closed
     (`model/fit_distortion.sp`), from the output node's current balance at
     the third, fifth and seventh harmonics, at 1.6 and 2.4 Vppd. ff_hot came
     within 0.7 dB and 2.4 Vppd within 0.9 dB, but the two large swings left
     g3 six times too large: +12.8 to +20.1 dB at 0.2 Vppd.
  3. The same with a 0.4 Vppd run added and each run weighted by its swing
     cubed, and stage 1's current limits from its static curve
     (`model/fit_stage1.sp`) in place of the large step: the 1 MHz point had
     stayed 6.8 dB low at ss_cold, where stage 1's distortion leads and the
     tanh fitted to the step's slope (117 uA) was softer than the stage's own
     curve (97 uA). Every point now holds: 2, 20 and 100 kHz within 2.4 dB,
     1 MHz within 1.6 dB, 0.2 and 2.4 Vppd within 2.7 dB
     (`signoff sim signoff/hailin.toml model model_thd --corner
     tt,ss_cold,ff_hot`). The model's large-step slope is now 26.3 V/us
     against the transistors' 30.5 V/us at ss_cold (39.8 / 40.8 at tt,
     59.1 / 58.1 at ff_hot), and its settling agrees better (0.3 % at
     ss_cold).
- **The fault that moves the model.** Cc drawn at the CMFB sense capacitors'
  size (W = L = 27.4 um, about 1.5 pF) takes the model's phase margin to
  46.9 / 51.4 / 39.6 deg at tt / ss_cold / ff_hot (the faults check of
  `signoff run signoff/hailin.toml`, extracted stage); the fit reads the
  smaller Cc, so model_settle alone would not see it (within 1.5 %). It is the
  planted fault `cc_sense_size`, caught by the project row model_pm.

## 12. Lower-current setting and power-down

From `signoff sim signoff/hailin.toml BENCH --corner CORNER` runs of op,
main, mode_change, wakeup and pd_current, hailin_fc extracted and the other
blocks schematic.

- **An nfet of W 0.42 um and L 20 um stopped every bench at ss_cold.** The
  slow inverters that drive the switch gates had one such pull-down; the
  kit's model bin for that size gives a negative Pclm at ss, and ngspice ended
  with "Transient op failed" and NaN node voltages. Fix: two W 0.42 L 10
  devices in series, in hailin_bias and hailin_cmfb.
- **Wake-up in the lower setting took 10.9 to 12.3 us at ss_cold.** One
  2.5 uA feed half charges about 19 pF of gates on VBP. Fix: both halves feed
  the lines through power-down (a NOR of LP and PD before the slow gate), so
  the lines come up at the full setting's slew (9.1 to 9.3 us at ss_cold).
- **An NMOS drain switch starved the trim at ss_cold.** With its source at
  VCMFB (0.74 V) and its gate at 1.62 V it was barely on, the trim sat in
  triode, power-up did not settle (output CM 27 mV off at 30 us) and G2 held
  on the window's low edge. Fix: a PMOS drain switch whose gate is at VSS when
  on; it works as a cascode with its source about |Vtp| above VSS, which
  leaves the trim about 0.45 V.
- **Each change of setting throws the output CM to a rail** (mode_change:
  0.75 to 1.14 V peak at every corner when first built, 0.42 to 0.93 V in
  the signoff run of 2026-12-22 with the recovery clamps merged; limit
  50 mV). Once a drain switch
  crosses, its line changes within about 0.2 us, and the switches cross at
  different gate voltages (the NMOS-fed PMOS lines near 0.7 V, the PMOS-fed
  NMOS lines and the trim near 1.4 V). For 0.05 to 0.5 us the fold sources,
  sinks, stage-2 loads and trim are out of balance by tens of uA, beyond the
  direct path's 16 uA, and the outputs rail. Three attempts failed:
  1. One slow gate for every half, at 0.25, 1, 2.5 and 4 pF: 0.77 to 0.96 V at
     tt. The ramp's speed cannot close the gap between the crossing voltages.
  2. The VBP line at 4 I0, so its time constant is near the others': 0.76 to
     0.95 V at tt.
  3. A separate, tuned slow gate for the VBP and VBPT halves, with attempt 2:
     94 mV rising and 271 mV falling at tt, 477 to 778 mV at ss_cold; a 20 %
     change of that gate's fall moved the peak by 300 to 600 mV, and the 4 I0
     line left the lower setting's output CM at 0.50 V at ss_cold. Undone.
  4. An RC on every switched line (res_high_po, and a MIM on the NMOS lines)
     of 1.1 to 1.5 us, the switch gates fast, the trim half's pull-down four
     L 10 devices in series: 179 to 583 mV at tt (mode_settle 2.6 to 4.7 us).
     Better, still ten times the limit, and not merged: the filters sit in
     every line's start-up and wake-up path, which it was not run against.
  The next step is to move the currents by a ramp rather than a switch: a
  slow current-steering pair in each feed half, so no line waits on a
  switch's threshold.
- **The settings fault could not be caught.** mode_cm_peak, its first row,
  fails without the fault. mode_settle passes without it, but with the VBN
  half left on the lower setting holds the outputs at a rail, and the post
  script stopped with "the twin's output carries no signal", which signoff
  counts as no value rather than a failure (CI run of 2026-12-22). Fix: an
  output that never settles, or a twin without signal, reads the record's
  10 us after the change as a lower bound, so the row fails with a value
  (10 us at tt under the fault, `signoff sim` on a patched copy).
- **The outputs dipped to -0.285 V on wake-up at ss_cold** with LP high
  through power-down (wakeup, limit -0.1 V). Power-up had not finished when
  PD rose at 25 us, so O1 sat near 1.5 V; its clamp pulled it to VSS in
  about 0.1 us and Cc coupled the step into the outputs. With the PMOS trim
  switches and the recovery clamps merged, the signoff run of 2026-12-22
  reads a least of +0.009 V (ss_cold, lower setting, 50 ns down) and
  mode_settle 4.7 us at worst; no run isolated which change moved them.

## 13. Common-mode loop recovery

From recover, cm_mismatch (30 samples) and stb_cm runs, with the lower
setting's bias block merged.

- **The CM loop oscillated rail to rail under mismatch** (cm_mismatch, tt:
  three samples of 30 at 46 to 498 mV, period about 1.2 us, G2 bouncing
  between the window's ends). The window spanned 0.34 to 1.7 times the trim's
  rest, wider than the direct path's 16 uA can hold, and a boost of 6 times
  the excess acted through that delay. Fix: the bulk from stage replicas
  (trim sigma 6.1 to 3.3 uA), the window narrowed to 0.82 to 1.23 times the
  rest, the boost at 4 times: no sample oscillates.
- **Recovery from VDD stays 1.5 to 3.4 us after the window and boost**
  (recover, lower setting 2.74 us at tt and 3.44 us at ss_cold, limit 2 us).
  The 10 mA sources hold the outputs near 2.6 V; at release they fall 2.5 V in
  50 ns and VBP is kicked from 0.60 to 0.24 V at tt, so the fold sources and
  stage-2 loads carry several times their current and O1 stays high until VBP
  recovers (0.7 to 1.5 us). The CM stays railed whatever G2 does. Attempts on
  the CMFB side (boost at 2 and 4 times, a narrower window) did not move it;
  the fix lies in the VBP line (more current or a bypass to VDD).
- **The VBP replica gave the line back too slowly after an overload**
  (recover, lower setting: 2.74 us at tt, 3.44 us at ss_cold). The stage-2
  loads kick VBP about 0.45 V down at the release; the one-finger replica
  then sat in triode (Vsd 0.32 V) and gave only about 40 uA back, so the line
  took 0.7 to 1.5 us to return, and the fold sources held O1 high all that
  time. Fix: four replica fingers on a fourfold feed (20 uA full, 10 uA
  lower), the cascode and switches scaled with them, for 15 uA more in the
  full setting: 1.73 us at tt, 1.25 us at ff_hot, 3.07 us at ss_cold
  (release from VDD, lower setting; `signoff sim signoff/hailin.toml recover`
  at each corner). Wake-up and power-up got faster too (wake 2.47 us at tt,
  5.53 us at ss_cold). At ss_cold the rest is the CM loop's: O1, wound to
  1.52 V during the hold, falls at about 1 V/us, since in the lower setting
  the loop can pull the sinks only a few uA above the fold sources, and the
  boost's overshoot (+90 to +100 mV) then takes the integrator about 1 us.
  Attempts in short decks of their own (16 us record, CM band only, ss_cold,
  lower setting, release from VDD unless named), none merged:
  1. A separate line for the stage-2 loads made inside hailin_cs: 2.11 us
     (1.91 from VSS; 1.96 at tt), the best found; with the four-finger
     replica as well, 2.25 us.
  2. An ideal clamp on O1 with that line: 1.08 to 2.31 us for a clamp level
     of 1.15 to 1.25 V, too sensitive to the level; transistor clamps
     oscillated during the hold or were overrun while VBP was kicked
     (2.26 to 2.95 us).
  3. The replica at 2 or 8 fingers (2.84, 2.97 us), a 20 pF MIM from VBP to
     VDD (2.72 us), the VBPC line at 4 I0 (2.87 us), a PMOS anti-windup from
     O1 to VSS gated by the output (2.39 us).
- **The headroom rows failed on the window and boost comparators** (op,
  signoff run of 2026-12-22: -160 to -174 mV at ff_hot in XWLS, with XWHR,
  XBU1 and XBD2 below zero at every corner, and the trim switches XSA and XSB
  at 32 mV at ff_hot). Each comparator rests with one device at a rail by
  design, and a conducting switch sits in triode, so none of them is meant to
  be saturated. Fix: their tags say no-headroom, as the bias switches' do;
  every other device keeps 60 mV or more in both settings.
- **The output CM stops following VOCM below 0.65 V** (char_vocm, vocm_low
  0.65 V at tt and ss_cold, row 0.6 V). At ss_cold the output CM falls from
  0.649 V at VOCM 0.65 V to 23 mV at 0.60 V, sweeping either way. Operating
  points there show the boost's up comparator tripped (BU at 0.02 V), the
  window's high edge low (VH 0.20 V) and O1 at 1.52 V, while at 0.65 V BU
  has already fallen from 1.59 to 1.21 V: the boost's threshold, set against
  a copy of the error pair's tail, moves with the pair's input CM. Not fixed
  yet; the boost's threshold wants a reference that follows the pair.
- **The output CM stopped following VOCM above 0.95 V at ss_cold**
  (char_vocm, row 1.0 V). XI2, the integrator pair's VOCM side, had its
  drain on G2, which rests at 0.335 V at ss_cold (the trim's Vsg is 1.29 V
  there), while its source CI sits at VOCM - 0.63 V: at VOCM 1.0 V 18 mV was
  left across it, the integrator lost its gain and the output CM settled
  19.8 mV low. Fix: the integrator's input stage from VSS to VDD. The NMOS
  pair folds both halves through PMOS diodes (XI2's through an NMOS mirror
  that pulls from G2), so its source may rise past G2, and a PMOS pair on
  VBPT (0.17 uA) works beside it for SNS near VSS. The current into G2 has
  the right sign at every SNS from 0 to VDD at the three corners (a DC
  sweep with G2 held at rest: -876 to +797 nA at tt); its gm at SNS = VOCM
  is 8.95 / 6.2 / 11.4 uA/V at tt / ss_cold / ff_hot against 8.5 / 6.9 /
  10.1 before. The old stage had the right sign too; what it lacked was the
  VOCM range. The PMOS pair's tail sits in triode at VOCM 0.8 V and is
  tagged no-headroom. VOCM 1.0 V now settles 1.06 mV low at ss_cold.
- **The output CM stopped following VOCM below 0.65 V** (above). Three
  attempts, each with the input stage:
  1. The boost's comparators weigh copies of E2's current against copies of
     E1's, so the threshold is a share of what the tail carries: the false
     trip at VOCM 0.6 V went, but the range did not move. Below 0.65 V at
     ss_cold the error pair's tail leaves saturation (E pair Vgs 0.657 V at
     20 uA), E2's current is set by its gate alone, the direct path carries
     no CM signal, and a transient at VOCM 0.6 V rang from -520 to +90 mV.
  2. A wider low window edge: still rang at 0.6 V (-480 to +220 mV). Undone.
  3. Attempt 1 and a fifth of E1's current taken out of VCMFB, with one
     more bulk finger to give the trim back its 4 uA, so the direct path
     keeps the CM signal when the tail starves: VOCM 0.6 V settles 1.24 mV
     low at ss_cold. Kept: pm_cm moved -0.4 / +0.9 / -1.1 deg, the supply
     rose 8 uA, and the worst mismatch sample's CM error rose from 4.4 to
     6.1 mV at tt (a wider NMOS mirror brings it back but slowed the full
     setting's recovery at ss_cold to 2.04 us).
- **char_vocm read a range wider than a power-up reaches.** Its low end was
  the least good point, so good points below a gap counted (0.1 V at
  ss_cold after attempt 3), and even an unbroken DC sweep held the output
  CM at VOCM 0.45 to 0.55 V at ss_cold, where a power-up settles 12 to
  31 mV low: each operating point follows its branch from the point before.
  Fix: each grid point is a power-up with VOCM held, read 18 to 20 us in,
  and the range is the unbroken run around 0.8 V (benches/post_vocm.py,
  tested).
- **stb_cm's gain margin voided the run** once the trim was split and switched: the
  phase no longer crosses -180 deg inside the sweep. Fix: the gain margin is
  the largest loop gain from ten times the crossover to 1 GHz.

## 14. Model for integrators

From the model and model_thd benches at tt and ff_hot and Icarus runs of the
model's own benches.

- **The input checks made a sine run three times slower** (0.87 against
  0.34 s a simulated us): nine function calls with string arguments a step.
  Fix: the control pins (VDD, VSS, VOCM, LP, PD) and the signals (INP, INN,
  load currents) raise separate events, and finite signals well inside their
  limits take a short path; the outputs are bit-identical.
- **Sleeping with a loose threshold left stale outputs.** At 1e-6 V a step
  the outputs froze 120 uV short of their final value while the model slept.
  Fix: 1e-9 V a step.
- **A 10 ohm kickback switch rang in the model**, which reads the load
  current one step late. Fix: the model's kickback bench uses the on
  resistance that the transistor bench prints (about 200 to 400 ohm), and the
  datasheet says that a load's time constant must span several 0.1 ns steps.
- **A failed fit deck left the others running for 11 minutes.** Fix: the fit
  ends its running decks as soon as one fails.
- **Every fit deck stopped at ss_cold** (model and model_thd, signoff run of
  2026-12-22): fit_open's first operating point failed every stepping
  method, and in the lower setting fit_stage2 took ngspice's transient
  fallback, which through the 1 GH loop-break inductors stopped with O1 at
  0.13 V and stage 2's input at 0.88 V, so the capacitance fit found
  R2 = 0.5 kohm and did not converge. A hint on OUTP and OUTN alone cured
  one setting and broke the other. Fix: a .nodeset on the outputs and O1
  (and stage 2's input) at their DC values in fit_open, fit_stage2,
  fit_swing and the ol bench, whose vicm 0.4 run at ss_cold failed the same
  way; every model row is met at ss_cold and tt in both settings
  (`signoff sim signoff/hailin.toml model --corner ss_cold,tt`).
- **char_vocm took 6 minutes at tt** on a 10 mV grid. Fix: a 50 mV grid.
- **The model's THD against amplitude missed at 1.2 Vppd** (6.30 dB at tt,
  3.05 dB at ff_hot, limit 3 dB; 3.51 dB at 0.2 Vppd at tt) after the fit
  moved to seven amplitudes. The open-loop runs held the right harmonic
  currents (their effective cubic, 4 I3 / A^3, within 1 dB of what the
  closed loop needs up to 2.0 Vppd), but terms of third, fifth and seventh
  order cannot follow a curve that is flat to 0.8 Vppd and then rises like
  A^8: the least squares set g5 against g3 and g7 and dug a null near
  1.2 Vppd that the transistors do not have (their H3 grows steadily, its
  phase fixed at -98 deg). Attempts: 1. the fit over seven amplitudes
  (above); 2. a cubic and a rail term, rail_g rail_v (sinh(vo / rail_v) -
  vo / rail_v), whose series has one sign, fitted with each harmonic weighted
  by the model's output impedance at its frequency and each run by its own
  size. Fix: attempt 2, worst 0.81 / 0.74 / 1.39 dB at tt / ss_cold / ff_hot
  (`signoff sim signoff/hailin.toml model_thd` at each corner); thd_agreement
  0.95 / 0.94 / 0.31 dB, thd_agreement_1mhz 2.18 / 1.86 / 0.21 dB. On the
  recorded tt data, the free three-term polynomial, the same with
  non-negative terms, and one with a ninth-order term all missed at
  2.4 Vppd (-4.3, -5.7 and -3.4 dB).
- **The rail term held the outputs off their swing limits**: fitted up to
  1.2 V of differential peak, the exponential reached about 2 mA at the
  limits (make model-edge: "OUTP at its upper limit" failed at 1.67 V). Fix:
  its argument is held at 1.25 V of vo, and where its held slope would
  overshoot in one 0.1 ns step.
- **model_thd gave no value in CI** (CI run of 2026-12-23 on commit 037882d):
  its fit and comparison decks ran two at a time, and on a machine busy with
  the other benches the tt run had not finished when signoff stopped it at
  30 minutes (its decks from 04:07 to 04:37; 15 minutes in the CI run of
  2026-12-22, before the network's 16-unit groups and the CM loop's new
  devices). A first fix, `minutes = 20`, stopped the fit at 19.5 minutes in
  the CI run on commit e377046: an explicit time-out is the whole of it, the
  tool's patience does not multiply it. Fix: one bench, `model`, fits the
  full setting with its distortion and the lower setting without it, three
  decks at a time, with `minutes = 60`. The full setting's fit had run twice,
  once in each bench, at every corner.
- **fit_swing took 9 minutes of each fit** under CI load (170 s alone at
  tt): each of its 42 DC points needed gmin stepping. Fix: 11 levels a
  sweep, 0.1 V apart, in 79 s alone; on the run of e377046 at tt the levels
  that both grids share agree to 0.2 uV.
- **model_kickback rose to 12.8 % at ss_cold** (same CI run; 9.40 % before
  the bias line's replica, the network and the CM loop's changes were
  merged; 6.77 % at tt). The model settled in 133.2 ns against the
  transistors' 118.1 ns. The bench's sampling switch, a kit transmission
  gate, reads 10.1 kohm on at 0.8 V at ss_cold (399 ohm at tt): with 1.62 V
  at -40 C neither device has overdrive at mid-supply, and over the kick its
  resistance moves several times, which the model's linear switch cannot
  follow. Attempt 1, analysis on that run's ss_cold folder: with the same
  linear switch on both sides the transistors settle in 129.4 ns against
  the model's 133.2 ns (2.9 %) at 10.1 kohm, and in 88.6 against 90.5 ns
  (2.1 %) at 200 ohm, so the model's output was not the cause. Attempt 2,
  the fix: the bench's sampling switches are bootstrapped NMOS, each gate
  VDD above its output, as an ADC's sampler at this supply is; they read 93,
  105 and 131 ohm at ss_cold, tt and ff_hot, and the model is 6.6, 7.7 and
  2.7 % slower than the transistors (84.5 / 101.7 / 96.1 ns) on the same
  run's folders, raw ngspice and the model in Icarus.
- **cm_mismatch ran the idle point twice over**: its output-CM row had no
  setting, its trim row both, so every sample ran at the default and again
  at lp 0 (270 runs, 78.8 CPU-minutes in the run of e377046), and the offset
  bench ran the same 30 us power-up at the same samples. Fix: the offset
  bench reads the CM error and the trim's rest point too, and each CM row
  has a lower-setting twin (`output_cm_mismatch_lp`, `trim_window_lp`); the
  output-CM row in the lower setting is new.
