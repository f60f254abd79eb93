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
