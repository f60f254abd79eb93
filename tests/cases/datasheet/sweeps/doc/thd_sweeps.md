# THD sweeps

The sweeps follow.

| amplitude (Vppd) | THD (dBc) |
|---|---|
| 0.8 | -110 |
| 1.6 | -100 |

End.
