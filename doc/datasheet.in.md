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
res_high_po network. The offset is untrimmed. The mode pins drive transistor
inverters inside the blocks; there are no standard cells.

The amplifier has five blocks: a beta-multiplier bias generator with start-up,
a folded-cascode first stage with a PMOS input pair, a common-source second
stage with Miller compensation and a nulling resistor, a resistive-sense
common-mode feedback loop with an integrating trim, and the gain-of-4 feedback
network. The block diagram follows.

```
@DIAGRAM@
```

A real-number SystemVerilog model (`model/hailin.sv`) with the pins of the top
cell, each a real, stands in for the transistors in chip simulation. It holds
the feedback network with the summing node's pole, stage 1 with its slew
limits, stage 2 with its Miller capacitor, nulling resistor and an odd
output term (a cubic and a term that rises toward the rails), each output's
swing limits relative to VSS and
the common-mode loop, stepped at 0.1 ns. Its parameters are fitted from block
benches at each corner and setting, and one file for each is committed in
`model/params/`, chosen per instance. In power-down, or with the supply below
its power-on threshold, the outputs follow the feedback network and the
model's states are reset; it wakes up in the fitted time. A load that draws
charge (an ADC's sampling capacitor) drives the ports IOUTP and IOUTN, so the
closed-loop output impedance acts on it. The model reads those currents one
step late, so the load's own time constant (switch resistance times its
capacitance) should span several 0.1 ns steps. The model warns when the supply,
the input common mode, VOCM or a pin leaves its range, and holds the last
finite value of an input that is not a number. Its rows in section 6 are
marked "model".

## 2. Pins

The top cell is `hailin` in `ip/hailin.spice`. Its pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | positive supply, 1.62 to 1.98 V |
| VSS | supply | ground |
| INP, INN | input | differential input; OUTP - OUTN = +4 (INP - INN) |
| OUTP, OUTN | output | differential output, 0.4 to 1.2 V each, into 2 pF |
| VOCM | input | output common-mode reference; a gate only, with no DC load |
| LP | input | lower-current setting at VDD, full setting at VSS; a gate only |
| PD | input | power-down at VDD; a gate only |

## 3. Absolute maximum ratings

@RATINGS@

## 4. Recommended operating conditions

The characteristics in section 6 hold over the conditions below. Every bench
drives the inputs from 1 kohm per side, feeds VOCM through 1 kohm and loads
each output with 2 pF to VSS.

@CONDITIONS@

## 5. Modes

@MODES@

## 6. Characteristics

@CHARACTERISTICS@

## 7. Typical curves

@CURVES@

## 8. Layout

@LAYOUT@

## 9. Verification

@VERIFICATION@
