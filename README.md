# hailin

hailin is a fully differential ADC driver for SKY130 (sky130A, 1.8 V devices
only). It takes a low-side shunt signal (input common mode 0 to 0.4 V, about
1 kohm of source per side), amplifies it by +4 and drives the ADC's 2 pF
sampling capacitors with 1.6 Vppd around VOCM = 0.8 V, from 1.62 to 1.98 V over
-40 to 125 C, on at most 1.2 mA at typical. Offset is untrimmed; there is no
logic. Every transistor is sized by gm/Id resource allocation (below).

Status: the whole amplifier works at every corner in ngspice on the schematic;
the layout of the first stage, the real-number model and the datasheet are not
built yet (see "Open items").

## Pins (top cell `hailin`, `ip/hailin.spice`)

| pin | dir | |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| INP, INN | in | OUTP - OUTN = +4 (INP - INN); 5 kohm to the summing nodes |
| OUTP, OUTN | out | 0.4-1.2 V each, into 2 pF |
| VOCM | in | output common-mode reference, 0.8 V; a gate only (no DC load) |

## Block diagram

```
            hailin_fb (res_high_po)                 hailin_fc         hailin_cs
 INP ──Rg──┬── VIP ───────────────────────────►┐  folded cascode  ┌► O1P ─► CS ─┬─► OUTP
           Rsh      Rf ◄── OUTN                 │  PMOS input      │     Cc+Rz   │
 INN ──Rg──┼── VIN ───────────────────────────►┘                  └► O1N ─► CS ─┼─► OUTN
           Rsh      Rf ◄── OUTP                        ▲ VCMFB                  │
          VSS                                          └──── hailin_cmfb ◄──────┘ (R sense, VOCM)
 hailin_bias (beta multiplier + start-up) ──► VBP VBPC VBPT VBN VBNC VBNT to the stages
```

| block | file | what it is | tt current |
|---|---|---|---|
| hailin_bias | `ip/hailin_bias.spice` | beta multiplier, core in weak inversion (I0 = 6 uA, I0 R ~ n Vt ln 8), start-up injector, six bias lines (cascode and tail lines from replicas) | 54 uA |
| hailin_fc | `ip/hailin_fc.spice` | folded cascode, PMOS pair (gm/Id 16.5, body at its source), tail 160 uA, sinks 100 uA fixed + 100 uA CMFB a side | 400 uA |
| hailin_cs | `ip/hailin_cs.spice` | NMOS common source, PMOS loads (gm/Id 10), Miller 3 pF MIM with a 1.2 kohm nulling resistor a side | 350 uA |
| hailin_cmfb | `ip/hailin_cmfb.spice` | 120 kohm resistive sense, NMOS error pair in weak inversion against VOCM, lag-lead mirror into the VCMFB diode | 140 uA |
| hailin_fb | `ip/hailin_fb.spice` | res_high_po units of 5 kohm: Rg 1, Rf 4, Rsh 1 (summing nodes held at 0.1-0.26 V for the PMOS pair's headroom) | (in stage 2's) |

## Results

From `signoff run signoff/hailin.toml` as `.ci/run` runs it (`make test`), on
2026-12-21, on the **schematic** of every block (no block is drawn yet), at the
three corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, R and C high), ff_hot (ff, 1.98 V, 125 C, R and C low). vicm is the input
common mode at the source. The verdict of that run is SIGNOFF OPEN: two rows
miss at ff_hot and the model row has no model yet, all three listed in
`signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function (gain error, 20 kHz, 1.6 Vppd), vicm 0 / 0.4 | <= 1 % | 0.015 / 0.015 % | 0.012 / 0.011 % | 0.030 / 0.029 % | met |
| output CM error while amplifying, vicm 0 / 0.4 | <= 10 mV | 4.2 / 3.9 mV | 2.9 / 3.5 mV | 12.8 / 12.5 mV | missed at ff_hot (pending) |
| supply current, idle, from a transient | <= 1.2 mA (tt) | 0.952 mA | - | - | met |
| THD, 1.6 Vppd, 20 kHz, vicm 0 / 0.4 | <= -75 dBc | -105.9 / -105.6 dBc | -106.9 / -107.4 dBc | -93.6 / -92.9 dBc | met (schematic; the row asks for the extracted stage) |
| open-loop DC gain | >= 78 dB | 95.7 dB | 97.6 dB | 90.3 dB | met |
| DM phase margin (crossover) | >= 55 deg | 75.1 deg (7.5 MHz) | 77.2 deg (6.1 MHz) | 71.0 deg (9.7 MHz) | met (schematic) |
| CM phase margin (crossover) | >= 45 deg | 55.0 deg (6.0 MHz) | 56.2 deg (4.8 MHz) | 51.4 deg (7.2 MHz) | met (schematic) |
| 0.1 % settling, 1 V diff step, vicm 0 / 0.4 | <= 400 ns | 101 / 104 ns | 140 / 144 ns | 53 / 55 ns | met (schematic) |
| dynamic range, 100 Hz-1 MHz (.noise) | >= 68 dB | 71.0 dB | 71.4 dB | 70.8 dB | met |
| output noise: total / flicker / white | - | 159 / 107 / 118 uV | 152 / 105 / 110 uV | 163 / 103 / 126 uV | (printed) |
| offset sigma, 30 fixed-seed samples | <= 3 mV | 2.23 mV | 2.29 mV | 2.13 mV | met |
| bias start-up, ramps 1 us / 100 us / 10 ms | >= 1 uA | 6.0 uA | 4.3 uA | 8.7 uA | met |
| model settling against transistors | <= 10 % | - | - | - | no model yet (pending) |
| stretch: THD at tt | <= -85 dBc | -105.8 dBc | | | met (stretch, gates nothing) |
| stretch: dynamic range | >= 74 dB | 71.0 dB | 71.4 dB | 70.8 dB | missed (stretch, gates nothing) |

The project's own rows, same run: least Vds - Vdsat over every stage (op bench)
69.8 / 59.6 / 66.0 mV at tt / ss_cold / ff_hot (>= 50 mV, met); recovery from a
10 mA overload to either rail during a 1 us supply ramp, output CM error 28 us
after release 4.2 / 3.5 / 12.8 mV (<= 10 mV, missed at ff_hot by the same CM
error as above); start-up injector after start 4e-8 / 3e-11 / 1.6e-5 uA
(<= 0.01 uA, met); current into VOCM <= 7e-10 nA (<= 1 nA, met); one
res_high_po unit's .noise against 4kTR: ratio 1.000 (0.95-1.05, met).

The main bench at tt alone (`make`, which runs each bench once with
`signoff sim signoff/hailin.toml BENCH --corner tt`) gives the same tt column.

## How to run

    make          # every bench once at the typical corner, then the results table
    make test     # what CI runs: the gm/Id table from source, the Python tests,
                  # then signoff run on every configuration in signoff/
    make gmid     # the gm/Id table (build/sizing/gmid_table.csv)
    make split    # the split search: docs/sizing.md and sizing/choice.json
    make signoff  # signoff run on every configuration

Tools this project needs: ngspice 45, the sky130A kit at `$PDK_ROOT`, Python 3
with numpy and pytest (`.ci/run` installs the last two), GNU make, and
`signoff`, the project's sign-off command (`signoff help`). The last line of a
`signoff run` is its verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

## Sizing: gm/Id resource allocation (`sizing/`)

The supply current is fixed at 1.0 mA at tt and a split vector (bias, stage 1,
stage 2, CMFB, reserve), summing to 1 in steps of 0.05, gives each stage its
share; each device group takes a gm/Id by its role and its size from a gm/Id
table of nfet_01v8 and pfet_01v8 made in ngspice. The idea follows "RFAmpDesigner:
A Self-Evolving Multi-Agent LLM Framework for Automated Radio Frequency Amplifier
Design" (Lu et al., 2026), Section II-B1, Active Device Sizing and Bias Selection.

- `sizing/characterise.py` runs `sizing/gmid.sp` at tt 27 C, ss -40 C and
  ff 125 C (W 10 um, L 0.15-4 um, Vgs 0-1.8 V by 10 mV, Vds 0.05-0.9 V) and
  writes `sizing/gmid_table.csv` (generated; CI rebuilds it and holds the
  committed copy to it).
- `sizing/gmid.py` looks up (device, corner, L, gm/Id, Vds) -> id/W, Vgs, Vdsat,
  gm/gds, fT, and the operating point at a given current density.
- `sizing/split.py` realises a split at a candidate L: each group's W from the
  table, within the kit's widths and the group's area floor (pair 150 um^2, sinks
  and sources 100 um^2), and every headroom line of the plan (pair and tail, O1
  stack, VBPC, stage-2 swing, CMFB pair) held by 50 mV at tt, ss and ff with the
  currents scaled as the bias generator scales them.
- `sizing/search.py` (make split) tries every split; for each, only the
  shortest and the longest feasible L are candidates, simulated at tt with the
  short benches (ol, stb_dm, stb_cm, settle, noise); candidates rank by their
  smallest normalised margin. The record is `docs/sizing.md`; the chosen split
  is stage 1 0.40, stage 2 0.35, CMFB 0.15, bias 0.05, reserve 0.05, at L
  1.5 um for the current sources.
- The chosen sizes are in `ip/*.spice`, each device with a tag line
  (`* [group] share, gm/Id, L: reason`); `tests/test_netlists.py` holds the
  netlists to `sizing/choice.json`. The bias block's reference widths are then
  trimmed in simulation (docs/design-notes.md).

## What the simulations leave out

- sky130's res_high_po model has no voltage coefficient in ngspice (the kit's
  file comments it out), so the THD figures leave out resistor nonlinearity.
- Noise is ngspice .noise (devices are silent in transient); a lone
  res_high_po unit is checked to make 4kTR noise (resnoise bench).
- Undrawn blocks carry estimated wire loads on their high-impedance nodes; no
  figure above comes from an extracted layout.

## Repository

`ip/` netlists · `benches/` decks, `measure.py` and post scripts · `sizing/`
table, look-up, split search · `signoff/` configuration, locked limits and
`pending` · `tests/` (`cases/` inputs written here, `fixtures/`, `faults/`) ·
`docs/` design notes, review table, sizing record · `Makefile` · `.ci/run`.

## Open items

`signoff/pending` lists every row not met and every part not built yet, each
with its reason; CI prints it. In short: the output CM error at ff_hot (12.8 mV
against 10 mV) and the same figure in the recovery row; the real-number model
and its row; the layout of hailin_fc with its DRC, LVS and extraction; the
datasheet; the three planted faults; the crossing runs; the lower-current
setting.
