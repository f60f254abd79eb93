# hailin

hailin is a fully differential ADC driver for SKY130 (sky130A, 1.8 V devices
only). It takes a low-side shunt signal (input common mode 0 to 0.4 V, about
1 kohm of source per side), amplifies it by +4 and drives the ADC's 2 pF
sampling capacitors with 1.6 Vppd around VOCM = 0.8 V, from 1.62 to 1.98 V over
-40 to 125 C, on at most 1.2 mA at typical. Offset is untrimmed, and the mode pins
drive transistor inverters inside the blocks (no standard cells). Every transistor is sized by gm/Id resource allocation (section 6).

The whole amplifier meets every row of the specification at the three
corners in ngspice. It has a lower-current setting (pin LP, 0.57 mA at tt)
and power-down (pin PD, 14 nA at tt). LP may change while the amplifier runs,
though the output CM still jumps far beyond its row when it does, and the CM loop recovers from an overload at either rail within 2 us in the
full setting. The folded-cascode stage is drawn, and every bench simulates
its extracted netlist; the other blocks are schematic. A real-number
SystemVerilog model with the same pins, fitted at each corner and setting
from block benches, settles within 4 % of the transistors; its parameter
files are committed, so a chip team runs it without this repository's tools.
The datasheet is `doc/datasheet.md`. What is not met yet is in section 10.

## 1. Pins

The top cell is `hailin` in `ip/hailin.spice`.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | OUTP - OUTN = +4 (INP - INN); 5 kohm to the summing nodes |
| OUTP, OUTN | output | 0.4 to 1.2 V each, into 2 pF |
| VOCM | input | output common-mode reference, 0.8 V; gates only, no DC load |
| LP | input | lower-current setting at VDD, full setting at VSS; a gate only, may change while the amplifier runs |
| PD | input | power-down at VDD; a gate only; the outputs are left to the feedback network |

## 2. Block diagram

```
            hailin_fb (res_high_po)                 hailin_fc         hailin_cs
 INP ──Rg──┬── VIP ───────────────────────────►┐  folded cascode  ┌► O1P ─► CS ─┬─► OUTP
           Rsh      Rf ◄── OUTN                 │  PMOS input      │     Cc+Rz   │
 INN ──Rg──┼── VIN ───────────────────────────►┘  (drawn)         └► O1N ─► CS ─┼─► OUTN
           Rsh      Rf ◄── OUTP                        ▲ VCMFB                  │
          VSS                                          └──── hailin_cmfb ◄──────┘ (R sense, VOCM)
 hailin_bias (beta multiplier + start-up) ──► VBP VBPC VBPT VBN VBNC VBNT to the stages
```

The five blocks are listed below with their design currents at tt.

| block | file | what it is | tt current |
|---|---|---|---|
| hailin_bias | `ip/hailin_bias.spice` | beta multiplier with its core in weak inversion (I0 from the core resistor `hailin_bias/XR1` (5 uA), I0 R about n Vt ln 8), start-up injector, six lines from unit-finger replicas of their consumers under cascodes | 45 uA |
| hailin_fc | `ip/hailin_fc.spice`, `layout/hailin_fc.py` | folded cascode, PMOS pair (gm/Id 16.5, body at its source), tail `hailin_fc/XMT` (140 uA), fold sources `hailin_fc/XMSP` (120 uA), fixed sinks `hailin_fc/XMFP` (100 uA) and CMFB sinks `hailin_fc/XMKP` (90 uA) a side | 380 uA |
| hailin_cs | `ip/hailin_cs.spice` | NMOS common source, PMOS loads (gm/Id 10), 3 pF MIM Miller capacitor with a 1.2 kohm nulling resistor a side | 400 uA |
| hailin_cmfb | `ip/hailin_cmfb.spice` | 120 kohm resistive sense, NMOS error pair in weak inversion against VOCM, direct path to the VCMFB diode, integrating trim, load diode | 190 uA |
| hailin_fb | `ip/hailin_fb.spice` | res_high_po network: Rg 2 series x 2 units (5 kohm), Rf 4 units in series (20 kohm), Rsh 3 series x 3 units (5 kohm) | (in stage 2's) |

## 3. Results

The figures below are from `signoff run signoff/hailin.toml` as `.ci/run`
ran it (`make test`) on 2026-12-22, at the three corners of the locked limits:
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff,
1.98 V, 125 C, R and C low). Every row simulates hailin_fc **extracted** from
its layout (capacitance only) and the other four blocks as **schematic**, except
resistor_noise (a lone resistor). signoff's table words every row "on the
schematic" for this mixed netlist; its notes name the four blocks without a
layout, and each run's `cells.spice` holds the extracted stage. Each figure is
the worst over the row's conditions (vicm 0 and 0.4 where the row names them).
The verdict of that run is SIGNOFF PASS.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function: gain error, 20 kHz, 1.6 Vppd | <= 1 % | 0.010 % | 0.008 % | 0.019 % | met |
| output CM error while amplifying | <= 10 mV | 0.92 mV | 0.85 mV | 1.11 mV | met |
| supply current, idle, from a transient | <= 1.2 mA (tt) | 1.017 mA | - | - | met |
| THD, 1.6 Vppd, 20 kHz | <= -75 dBc | -104.8 dBc | -107.9 dBc | -91.5 dBc | met |
| open-loop DC gain | >= 78 dB | 100.3 dB | 102.4 dB | 95.1 dB | met |
| DM phase margin | >= 55 deg | 69.3 deg | 72.2 deg | 64.2 deg | met |
| CM phase margin | >= 45 deg | 60.9 deg | 62.1 deg | 57.3 deg | met |
| 0.1 % settling, 1 V differential step | <= 400 ns | 113.5 ns | 123.2 ns | 109.1 ns | met |
| dynamic range, 100 Hz-1 MHz (.noise) | >= 68 dB | 71.4 dB | 71.9 dB | 71.1 dB | met |
| offset sigma, 30 fixed-seed samples | <= 3 mV | 1.50 mV | 1.56 mV | 1.41 mV | met |
| bias start-up, ramps 1 us / 100 us / 10 ms | >= 1 uA | 4.98 uA | 3.58 uA | 7.24 uA | met |
| model settling against transistors | <= 10 % | 1.89 % | 0.26 % | 3.98 % | met |
| stretch: THD at tt | <= -85 dBc | -105.0 dBc | | | met (gates nothing) |
| stretch: dynamic range | >= 74 dB | 71.4 dB | 71.9 dB | 71.1 dB | missed (gates nothing) |

The project's own rows, from the same run, are listed next.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| headroom: least Vds - Vdsat over every stage (op) | >= 50 mV | 91.9 mV | 82.1 mV | 96.1 mV |
| bias replicas: worst group current over its design value | <= 3 % | 1.18 % | 1.51 % | 1.40 % |
| output CM error, 30 mismatch samples, every sample | <= 10 mV | 4.38 mV | 4.38 mV | 4.58 mV |
| gain error, 30 mismatch samples, every sample | <= 1 % | 0.41 % | - | - |
| recovery from either rail, 1 us ramp | <= 10 mV | 0.92 mV | 0.85 mV | 1.11 mV |
| power-up: VDD final to output CM within 10 mV | <= 12 us | 4.6 us | 11.2 us | 1.0 us |
| start-up from a held-off core | >= 1 uA | 4.98 uA | 3.58 uA | 7.24 uA |
| start-up injector once running | <= 0.01 uA | 5e-8 uA | 3e-11 uA | 2e-5 uA |
| current into VOCM | <= 1 nA | 2e-9 nA | 2e-6 nA | 8e-10 nA |
| one res_high_po unit's .noise over 4kTR | 0.95-1.05 | 1.000 | 1.000 | 1.000 |

The model's rows come from the benches `model` and `model_thd`, which fit the
model at the corner and run it in Icarus beside the transistors (hailin_fc
extracted).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model's own phase margin (model_pm) | >= 55 deg | 69.3 deg | 72.4 deg | 64.1 deg |
| model's own 0.1 % settling (model_settle_time) | <= 400 ns | 115.3 ns | 119.3 ns | 112.5 ns |
| model PM less stb_dm PM, absolute (model_loop_match) | <= 0.3 deg | 0.07 deg | 0.23 deg | 0.07 deg |
| transistors' 0.9 and 1.1 mV settling apart (model_band_check) | <= 5 % | 2.1 % | 1.3 % | 4.2 % |
| model less transistor THD, 2/20/100 kHz at 1.6 Vppd (thd_agreement) | <= 3 dB | 2.44 dB | 1.33 dB | 0.14 dB |
| model less transistor THD, 1 MHz at 1.6 Vppd (thd_agreement_1mhz) | <= 3 dB | 1.11 dB | 1.58 dB | 0.00 dB |
| model less transistor THD, 0.2 and 2.4 Vppd at 20 kHz (thd_agreement_amplitude) | <= 3 dB | 2.68 dB | 1.22 dB | 1.85 dB |

The planted fault `cc_sense_size` (Cc drawn at 1.5 pF) takes the model's phase
margin to 46.9 / 51.4 / 39.6 deg and is caught by model_pm at every corner,
while model_settle still agrees within 1.5 %.

The drawn stage's own run (`signoff run signoff/hailin_fc.toml`, same CI run)
ends SIGNOFF PASS: zero DRC errors in the KLayout deck and in Magic, an LVS
match, C extraction, the stage's transconductance 1.14 / 1.01 / 1.32 mS at
tt / ss_cold / ff_hot (>= 1 mS), and the layout fault caught by LVS. The cell
is 22,732 um^2 with 2,361 fF of wiring capacitance. The circuit fault
(`cc_other_side`) takes pm_dm to -66 to -69 deg at the three corners and is
caught. The crossings (`make crossings`, doc/crossings.md) meet every row at
twelve corners except the 10 ms recovery with the outputs held at VDD at
ss_cold (11.4 mV against 10 mV), which stays in `signoff/pending`. `.ci/run`
took 17 min 54 s on 8 cores, most of it the model's fit and its THD runs.

## 4. How to run

    make          # every bench once at the typical corner, then the results table
    make test     # what CI runs: the gm/Id table, the tests, the layout, then signoff run
    make layout   # the drawn stage (build/layout/hailin_fc.gds)
    make split    # the split search: doc/sizing.md and sizing/choice.json
    make crossings  # the crossing corners and the 300-sample offset run: doc/crossings.md
    make sweeps     # THD against amplitude and frequency on the model: doc/thd_sweeps.md
    make datasheet  # doc/datasheet.md and its curves, from what make test and make crossings left
    make model-params  # model/params/ from a sign-off run (MODEL_RUN, default build/signoff/hailin)
    make model-edge    # the model's self-checking bench of its pins' edge cases
    make model-speed   # the model's wall time over 100 us of held steps

Tools this project needs: ngspice 45, the sky130A kit at `$PDK_ROOT`, Magic,
Netgen and KLayout, Icarus Verilog and Verilator (`.ci/run` installs them
when missing), Python 3 with numpy, pytest and the klayout module (`.ci/run`
installs the last three; `make datasheet` and `make sweeps` also need
matplotlib), GNU make, and `signoff`, the project's
sign-off command (`signoff help`). The last line of a `signoff run` is its
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## 5. Configurations

`signoff/hailin.toml` (kind models) holds every row of the specification, on
the whole amplifier with hailin_fc extracted from its layout (capacitance
only) and the other blocks as schematic. It includes the project's own rows
by concern: `signoff/hailin/modes.toml` (the lower setting, power-down,
wake-up and the change of setting, with the settings fault),
`signoff/hailin/cmfb.toml` (recovery from overload and the trim's window
under mismatch) and `signoff/hailin/model.toml` (the model against the
transistors, and the datasheet's rows). `signoff/hailin_fc.toml` (kind
analog) holds the drawn stage: DRC with the kit's KLayout deck and Magic, LVS
with Magic and Netgen, C extraction, and the stage's transconductance row.
`crossings/hailin.toml` adds the crossing corners and is run by
`make crossings`, outside CI.

`model/hailin.sv` is the real-number model for chip simulation, with the top
cell's ports as reals (VSS, LP and PD among them) and its parameters read
from a file for each corner and setting. The committed files are in
`model/params/` (generated by `make model-params` from a sign-off run; each
names its run and carries the settling time that run printed), so the model
runs in any simulator that reads SystemVerilog reals, without this
repository's tools. The benches `model` and `model_thd` fit the file for
their corner from the fit's block benches, and `tests/test_model.py` runs
the model in Icarus against known answers. `make model-edge` runs the
model's self-checking bench of its pins' edge cases, and `make model-speed`
times 100 us of held steps on the committed tt files.

## 6. Sizing: gm/Id resource allocation

The supply current is fixed at 1.0 mA at tt. A split vector (bias, stage 1,
stage 2, CMFB, reserve), summing to 1 in steps of 0.05, gives each stage its
share, and each device group takes a gm/Id by its role and its size from a
gm/Id table of nfet_01v8 and pfet_01v8 made in ngspice. The idea follows
"RFAmpDesigner: A Self-Evolving Multi-Agent LLM Framework for Automated Radio
Frequency Amplifier Design" (Lu et al., 2026), Section II-B1, Active Device
Sizing and Bias Selection.

- `sizing/characterise.py` runs `sizing/gmid.sp` at tt 27 C, ss -40 C and
  ff 125 C and writes `sizing/gmid_table.csv` (generated; CI rebuilds it and
  holds the committed copy to it).
- `sizing/gmid.py` looks up (device, corner, L, gm/Id, Vds) and returns id/W,
  Vgs, Vdsat, gm/gds and fT.
- `sizing/split.py` realises a split at a candidate L within the kit's widths,
  each group's area floor and every headroom line at tt, ss and ff.
- `sizing/search.py` (`make split`) simulates, for each split, only its
  shortest and its longest feasible L, at tt, ss_cold and ff_hot with the
  short benches, and ranks the candidates by their normalised margins sorted
  from the worst, each figure at its worst corner. Current sources drawn in
  unit fingers change their finger count with the share, rounded up to whole
  layout rows. The record is `doc/sizing.md`.
- The choice is stage 1 0.35, stage 2 0.40, CMFB 0.15, bias 0.05 and reserve
  0.05, with the current sources at the split's L (`hailin_fc/XMSP` (L 2 um)). Its sizes are in `ip/*.spice`,
  each device with a tag line (`* [group] share, gm/Id, L: reason`), and
  `tests/test_netlists.py` holds the netlists to `sizing/choice.json`.
  Devices outside the search's groups (bias cascodes, the CMFB's bulk,
  integrator and load diode, Cc and Rz) were designed by hand afterwards
  (doc/design-notes.md).

## 7. Layout of hailin_fc

`layout/hailin_fc.py` draws the stage with klayout.db from the sizes in
`ip/hailin_fc.spice`. The input pair is a common-centroid array (ABBA / BAAB
over two rows, dummies at each end of each row) in its own n-well at TAIL. The
sinks and fold sources are interdigitated and mirrored row to row, the
cascodes sit beside them, and every port is labelled on metal in the top cell.

The picture is made by `layout/hailin_fc.py --png doc/hailin_fc_layout.png`.

![hailin_fc layout](doc/hailin_fc_layout.png)

## 8. What the simulations leave out

- The kit's combined models, which signoff loads, have no voltage coefficient
  for res_high_po (only tc1 and tc2 remain), while the kit's reference model of
  the same resistor holds body and end voltage coefficients. The THD figures
  therefore leave out the resistors' nonlinearity.
- Noise is ngspice .noise, since devices are silent in transient. A lone
  res_high_po unit is checked to make 4kTR noise (resnoise bench).
- The blocks other than hailin_fc carry estimated wire loads on their
  high-impedance nodes.

## 9. Repository

`ip/` netlists, `layout/` the drawing script, `benches/` decks, `measure.py` and
post scripts, `sizing/` table, look-up and split search, `signoff/`
configurations, locked limits and `pending`, `crossings/` the crossing
configuration and its report, `model/` the real-number model, its testbench,
runner, fit decks, fit and sweeps, `tests/` (`cases/`, `faults/`), `doc/` datasheet, design
notes, review table (`design_review.rst`), sizing and crossings records and
the layout picture, `Makefile`, `.ci/run`.

## 10. Open items

`signoff/pending` lists every row not met and every part not built yet, each
with its reason and best figure, and CI prints it. In short:

- **Change of setting while amplifying**: the output CM jumps 0.42 to
  0.93 V (limit 50 mV) at every corner; four attempts recorded.
- **Recovery in the lower setting**: 2.6 to 3.4 us from a rail at tt and
  ss_cold (limit 2 us); the VBP line's kick at release sets it.
- **CMRR under mismatch** (3 of 30 samples at 45 to 48 dB, limit 50 dB) and
  **the VOCM range** (0.65 to 0.95 V at the worst corners, rows 0.6 and
  1.0 V), the project's own datasheet rows.
- **The model's THD at 1.2 Vppd**, 6.3 dB from the transistors' (limit 3 dB).
- **The 10 ms recovery crossing**: 11 of 12 cases met; the last one did not
  finish in 30 minutes, and `make crossings` was not rerun in full.
- **Not built yet**: the integrator's rail-to-rail input stage, the
  symmetric VCMFB route (LR-14), the drawn top's loop breaks (PR-10), and
  the other four blocks' layout.
- **CI time** is about twice the plan's 30 minutes.
