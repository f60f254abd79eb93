# hailin: design notes

Each design failure met while building hailin, with its cause and its fix.
Figures are from the schematic in ngspice unless a note says otherwise; each
names the run that showed it.

## Sizing and the gm/Id table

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

## Bias generator (hailin_bias)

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

## Benches and measurement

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

## Signal path and common-mode loop (hailin_fc, hailin_cs, hailin_cmfb)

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

## Integration at tt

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

## The split search

- **The first ranking simulated only the four splits with the most headroom**,
  all with the least stage-1 current. Fix: every feasible split's two
  candidates are simulated (112 candidates, five benches each, about 2.5 minutes on 7
  workers).
- **Ranking by the smallest normalised margin alone chose between candidates by
  0.1 dB of dynamic range**, the smallest margin of nearly all of them. Fix:
  candidates within 1 % (of a limit) of the best smallest margin count as tied,
  and the next-smallest margin decides (`sizing/split.py`, `rank`), tested in
  both orders.

## Feedback network and benches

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
  -89.855 and -89.855 dBc at vicm 0, -89.1498 and -89.1499 dBc at vicm 0.4.
- **`let x = (a > b) * a` failed in the gain deck**: `>` is read as output
  redirection in a control line. Fix: `gt` and `le`.
- **The recover bench cannot run a 10 ms ramp**: it stops at 40 us. Fix: a
  recover_ramp bench whose times follow tramp. Its first cut averaged the
  last 2 us, which held no point once the step had grown after the release;
  it now reads the error at one instant 1 us before the end.
