<!-- ============================================================================
datasheet.in.md
Template of the hailin datasheet
============================================================================ -->
@GENERATED@
# hailin: fully differential ADC driver

## 1. Description

hailin is a fully differential ADC driver for sky130A, built from 1.8 V devices
only. It takes a low-side shunt signal whose common mode lies between 0 and
0.4 V, amplifies it by +4 and drives the ADC's 2 pF sampling capacitors with
1.6 Vppd around an output common mode of 0.8 V. The gain is set on chip by a
res_high_po network. The offset is untrimmed and there is no logic.

The amplifier has five blocks: a beta-multiplier bias generator with start-up,
a folded-cascode first stage with a PMOS input pair, a common-source second
stage with Miller compensation and a nulling resistor, a resistive-sense
common-mode feedback loop with an integrating trim, and the gain-of-4 feedback
network. The block diagram follows.

```
@DIAGRAM@
```

A real-number SystemVerilog model with the same pins (VDD as a real) stands in
for the transistors in chip simulation. It holds the feedback network with the
summing node's pole, stage 1 with its slew limits, stage 2 with its Miller
capacitor, nulling resistor and odd terms of third, fifth and seventh order,
the output swing limits and the
common-mode loop, stepped at 0.1 ns. Its parameters are fitted from block
benches at each corner, and its rows in section 4 are marked "model".

## 2. Pins

The top cell is `hailin` in `ip/hailin.spice`. Its pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | positive supply, 1.62 to 1.98 V |
| VSS | supply | ground |
| INP, INN | input | differential input; OUTP - OUTN = +4 (INP - INN) |
| OUTP, OUTN | output | differential output, 0.4 to 1.2 V each, into 2 pF |
| VOCM | input | output common-mode reference; a gate only, with no DC load |

## 3. Operating conditions

The characteristics in section 4 hold over the conditions below. Every bench
drives the inputs from 1 kohm per side, feeds VOCM through 1 kohm and loads
each output with 2 pF to VSS.

@CONDITIONS@

## 4. Characteristics

@CHARACTERISTICS@

## 5. Typical curves

@CURVES@

## 6. Layout

@LAYOUT@

## 7. Verification

@VERIFICATION@
