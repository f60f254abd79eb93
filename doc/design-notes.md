# hailin: design notes

Each design failure met while building hailin, with its cause and its fix.
Each note names the run that showed it.

## 1. Layout of hailin_fc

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

The drawn widths are the schematic's finger widths on the 5 nm grid (8.975
against 8.9731 um for the pair, 9.59 against 9.5922 for the tail); LVS merges
the fingers and compares the totals within 1 %, and the largest difference
is 0.05 % (the sinks, 3.11 against 3.1115 um).
