#!/usr/bin/env python3
# ============================================================================
# linear.py
# Small-signal equations of the hailin model
# ============================================================================
# These are the node equations of model/hailin.sv with its limits taken out
# (i1 = gm1 vx, no odd-order terms, no clipping), solved at each frequency. The fit
# uses them to read the block benches and to compare loop gains; the model
# itself is the SystemVerilog file. Differential quantities throughout: node
# voltages are P minus N, currents are iP minus iN, and every capacitance and
# conductance is one side's.
#
# Nodes, with the current leaving each through its elements:
#   vx  summing node  Gin (vx - vi) + Gf (vx + vo) + Gsh vx + s cx vx
#   v1  O1            gm1 vx + G1 v1 + s c1 v1 + s cc (v1 - vz)
#   vz  Cc to Rz      s cc (vz - v1) + Gz (vz - vo)
#   vo  output        Gf (vo + vx) + G2 vo + s (c2 + load) vo + Gz (vo - vz) + gm2 v1
import numpy as np

X, O1, Z, OUT = 0, 1, 2, 3


class Linear:
    """The model's linear part for one parameter set (names as in the parameter file)."""

    def __init__(self, p, source_ohm=1000.0, load_f=2e-12):
        self.p = dict(p)
        self.g_in = 1.0 / (p["rg_ohm"] + source_ohm)
        self.g_f = 1.0 / p["rf_ohm"]
        self.g_sh = 1.0 / p["rsh_ohm"]
        self.g1 = 1.0 / p["r1_ohm"]
        self.g2 = 1.0 / p["r2_ohm"]
        self.gz = 1.0 / p["rz_ohm"]
        self.c2_total = p["c2_f"] + load_f

    # ---- node admittance matrix, one per frequency ---------------------------
    def matrix(self, f):
        p = self.p
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y = np.zeros((s.size, 4, 4), dtype=complex)
        y[:, X, X] = self.g_in + self.g_f + self.g_sh + s * p["cx_f"]
        y[:, X, OUT] = self.g_f
        y[:, O1, X] = p["gm1_s"]
        y[:, O1, O1] = self.g1 + s * (p["c1_f"] + p["cc_f"])
        y[:, O1, Z] = -s * p["cc_f"]
        y[:, Z, O1] = -s * p["cc_f"]
        y[:, Z, Z] = s * p["cc_f"] + self.gz
        y[:, Z, OUT] = -self.gz
        y[:, OUT, X] = self.g_f
        y[:, OUT, O1] = p["gm2_s"]
        y[:, OUT, Z] = -self.gz
        y[:, OUT, OUT] = self.g_f + self.g2 + s * self.c2_total + self.gz
        return y

    @staticmethod
    def _solve(y, rhs, free):
        """Solve the nodes in free (the others held at zero); rhs is (n, 4)."""
        sub = y[:, free][:, :, free]
        part = np.linalg.solve(sub, rhs[:, free][:, :, None])[:, :, 0]
        v = np.zeros(rhs.shape, dtype=complex)
        v[:, free] = part
        return v

    # ---- whole loop ------------------------------------------------------------
    def loop_gain(self, f):
        """Return ratio of gm1: gm1 driven by a test voltage of 1, source at zero."""
        y = self.matrix(f)
        y[:, O1, X] = 0.0
        rhs = np.zeros((y.shape[0], 4), dtype=complex)
        rhs[:, O1] = -self.p["gm1_s"]
        v = self._solve(y, rhs, [X, O1, Z, OUT])
        return -v[:, X]

    def output_impedance(self, f):
        """vo per unit of current into the output node, loop closed, source at zero."""
        y = self.matrix(f)
        rhs = np.zeros((y.shape[0], 4), dtype=complex)
        rhs[:, OUT] = 1.0
        return self._solve(y, rhs, [X, O1, Z, OUT])[:, OUT]

    # ---- fit_stage2: v1 driven, network on the output -----------------------------
    def stage2(self, f):
        """vo / v1 with v1 driven, the summing node free."""
        y = self.matrix(f)
        rhs = -y[:, :, O1]
        v = self._solve(y, rhs, [X, Z, OUT])
        return v[:, OUT]

    def stage2_short(self, f):
        """Current into the output short per volt of v1 (vo held at zero)."""
        y = self.matrix(f)
        rhs = -y[:, :, O1]
        v = self._solve(y, rhs, [X, Z])
        return -(y[:, OUT, X] * v[:, X] + y[:, OUT, O1] + y[:, OUT, Z] * v[:, Z])

    # ---- fit_open: vx driven, a copy of the network on the output ------------------
    def _open_matrix(self, f):
        y = self.matrix(f)
        g_load = 1.0 / (self.p["rf_ohm"] + 1.0 / (self.g_sh + self.g_in))
        y[:, OUT, X] = 0.0
        y[:, OUT, OUT] += g_load - self.g_f
        return y

    def open_loop(self, f):
        """(v1 / vx, vo / vx) with vx driven."""
        y = self._open_matrix(f)
        rhs = -y[:, :, X]
        v = self._solve(y, rhs, [O1, Z, OUT])
        return v[:, O1], v[:, OUT]

    def network(self, f):
        """vx / vfb: the summing node driven through Rf from the other side's end."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return -self.g_f / (self.g_in + self.g_f + self.g_sh + s * self.p["cx_f"])
