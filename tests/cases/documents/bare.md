# Bare quotes

The pair `cell_a/XM1` (W 492.854 um, L 1 um) sits beside sinks at L 4, and the
current sources are drawn at L 2 um. The second pair is 323 um². The drawn
cell is 22,732 um^2.

| block | file | what it is | tt current |
|---|---|---|---|
| cell_a | `cells.spice` | tail 140 uA, pair `cell_a/XM1` (70 uA) | 210 uA |

The start-up row read 4.98 uA.
