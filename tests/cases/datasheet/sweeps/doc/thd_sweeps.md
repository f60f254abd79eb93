# THD sweeps

The compared points follow.

| corner | 2 kHz, 1.6 Vppd | 20 kHz, 1.6 Vppd |
|---|---|---|
| tt | -1.00 dB | -2.00 dB |
| ss_cold | +0.50 dB | +1.50 dB |
| ff_hot | +0.00 dB | -0.40 dB |

The sweeps follow.

| amplitude (Vppd) | THD (dBc) |
|---|---|
| 0.8 | -110 |
| 1.6 | -100 |

End.
