"""The Y-parameter model of the neutralized pair (Annulet architecture, section The Y-parameter model)

The reference (A 60 GHz CMOS Power Amplifier Using Capacitive Cross-Coupling Neutralization with 16 %
PAE, section II) writes one side of the pair as a two-port, its Eqs. (1) to (4):

    Y11 = 1/RG + jw Cgs + jw (Cgd + Cx)
    Y12 = -jw (Cgd - Cx)
    Y21 = gm - jw (Cgd - Cx)
    Y22 = 1/RD + jw Cdb + jw (Cgd + Cx)

The kit's models give a Cdg of their own, not Cgd, in Y21, and the extracted pair has a gate resistance
between the gate line, where RG and Cx join, and the channel. The model here takes both: the channel
sees Cgs, Cgd, Cdg, Cdb and gm behind a series gate resistance Rgate, and RG, RD, Cx and the gate line's
own capacitance Cline (RG's end, the wiring ahead of the gate resistance) join outside it. With
Cdg = Cgd, Rgate = 0 and Cline = 0 it is the reference's form exactly.

Beside the model stand the general forms that take any two-port Y matrix, Rollett's k (Eq. 5), G_MA
(Eq. 7, only where k >= 1) and G_MS (Eq. 9), and the reference's closed forms (6), (8) and (10).
Every Rollett k of the project is ymodel.rollett.
"""

import math
from dataclasses import dataclass


class ModelError(Exception):
    """A figure that the model cannot give, or a sweep it cannot be fitted to."""


@dataclass(frozen=True)
class Pair:
    """One side of the pair, in SI units: the reference's half circuit with Cdg and the gate resistance."""
    gm: float          # S
    cgs: float         # F
    cgd: float         # F
    cdg: float         # F, the drain's response to the gate, -dQd/dVg; Cgd in the reference's form
    cdb: float         # F, the drain's own capacitance, the load's excluded
    rg: float          # Ohm, the bias resistor RG from the gate line to vcm
    rd: float          # Ohm, the drain's load, RL || ro
    rgate: float = 0.0  # Ohm, the gate's own resistance between the gate line and the channel
    cline: float = 0.0  # F, the gate line's capacitance ahead of the gate resistance


def y(pair, f, cx):
    """The two-port Y matrix (Y11, Y12, Y21, Y22) of one side at f in Hz with Cx in F, the reference's signs."""
    w = 2 * math.pi * f
    # The channel at its own gate
    a11 = 1j * w * (pair.cgs + pair.cgd)
    a12 = -1j * w * pair.cgd
    a21 = pair.gm - 1j * w * pair.cdg
    a22 = 1j * w * (pair.cdb + pair.cgd)

    # The gate resistance in series with port 1
    d = 1 + pair.rgate * a11
    b11, b12, b21 = a11 / d, a12 / d, a21 / d
    b22 = a22 - pair.rgate * a12 * a21 / d

    # RG, the gate line, RD and Cx join at the gate line and the drain. Cx runs to the other side's drain
    # and gate, which carry -V2 and -V1, so it adds jwCx to all four entries
    cx_y = 1j * w * cx
    return (1 / pair.rg + 1j * w * pair.cline + b11 + cx_y, b12 + cx_y, b21 + cx_y, 1 / pair.rd + b22 + cx_y)


def from_dd(matrix):
    """A mixed-mode matrix of the block, as its benches form it, in the reference's signs for one side.

    The benches take Id as half the difference of the two currents and put M1's drain on outn, so
    Y11,dd = Y11/2, Y12,dd = -Y12/2, Y21,dd = -Y21/2 and Y22,dd = Y22/2.
    """
    y11, y12, y21, y22 = matrix
    return (2 * y11, -2 * y12, -2 * y21, 2 * y22)


# The general forms, on any Y matrix

def rollett(matrix):
    """Rollett's k, Eq. (5); undefined where Y12 Y21 = 0."""
    y11, y12, y21, y22 = matrix
    product = y12 * y21
    if abs(product) == 0:
        raise ModelError("Rollett k is undefined where Y12 Y21 = 0")
    return (2 * y11.real * y22.real - product.real) / abs(product)


def g_ms(matrix):
    """The maximum stable gain |Y21 / Y12|, Eq. (9), as a power ratio."""
    _, y12, y21, _ = matrix
    if abs(y12) == 0:
        raise ModelError("G_MS is unbounded where Y12 = 0")
    return abs(y21 / y12)


def g_ma(matrix, f):
    """The maximum available gain, Eq. (7), as a power ratio; only where k >= 1."""
    k = rollett(matrix)
    if k < 1:
        raise ModelError(f"G_MA is undefined at {f / 1e6:g} MHz, where k = {k:.4g} < 1")
    return g_ms(matrix) * (k - math.sqrt(k * k - 1))


# The reference's closed forms, from Eqs. (1) to (4)

def k_eq6(pair, f, cx):
    """Eq. (6)."""
    w = 2 * math.pi * f
    d = pair.cgd - cx
    return ((2 + (w * d) ** 2 * pair.rg * pair.rd)
            / (w * abs(d) * pair.rg * pair.rd * math.sqrt((w * d) ** 2 + pair.gm ** 2)))


def g_ms_eq10(pair, f, cx):
    """Eq. (10)."""
    w = 2 * math.pi * f
    d = pair.cgd - cx
    return math.sqrt((w * d) ** 2 + pair.gm ** 2) / (w * abs(d))


def g_ma_eq8(pair, f, cx):
    """Eq. (8)."""
    k = k_eq6(pair, f, cx)
    if k < 1:
        raise ModelError(f"G_MA is undefined at {f / 1e6:g} MHz, where k = {k:.4g} < 1")
    return g_ms_eq10(pair, f, cx) * (k - math.sqrt(k * k - 1))


# Reading the model's parameters from a Y sweep of the block without Cx

# The low frequency for the capacitances and the conductances, and the band of the gate resistance's fit
READ_AT = 100e6
FIT_BAND = (1e9, 10e9)


def _nearest(frequencies, wanted):
    index = min(range(len(frequencies)), key=lambda i: abs(math.log(frequencies[i] / wanted)))
    if abs(frequencies[index] / wanted - 1) > 1e-6:
        raise ModelError(f"the sweep holds no point at {wanted:g} Hz")
    return index


def extract(frequencies, matrices, load=0.0):
    """The model's parameters from driver_nocx's mixed-mode Y sweep, each netlist read on its own.

    The gate resistance delays everything behind it by tau = Rgate Cin, Cin being the channel's gate
    capacitance, and both Y12 = -jw Cgd / (1 + jw tau) and the gm term of Y21 carry that delay, while Y11
    gains a real part w^2 tau Cin / (1 + (w tau)^2). Cdg and the gate resistance are therefore fitted
    together from 1 to 10 GHz: tau from the phase of Y12, Cin from Re Y11 above 1/RG, and Cdg and gm from
    Y21 with the delay taken out, each the mean over the band's points, so the delay is counted once.
    RG comes from the sweep's lowest point, RD, Cgd, Cdb and the gate line's capacitance from 100 MHz.
    load is the capacitance that the bench puts on each output, taken out of Cdb.
    """
    if len(frequencies) != len(matrices) or not frequencies:
        raise ModelError("the sweep's frequencies and matrices differ in number, or the sweep is empty")
    for f, matrix in zip(frequencies, matrices):
        if not (math.isfinite(f) and all(math.isfinite(v.real) and math.isfinite(v.imag) for v in matrix)):
            raise ModelError(f"the sweep is not finite at {f:g} Hz")
    ys = [from_dd(matrix) for matrix in matrices]
    low = min(range(len(frequencies)), key=lambda i: frequencies[i])
    if ys[low][0].real <= 0:
        raise ModelError(f"Re Y11 at {frequencies[low]:g} Hz is not positive, so there is no RG")
    rg = 1 / ys[low][0].real

    band = [i for i, f in enumerate(frequencies) if FIT_BAND[0] <= f <= FIT_BAND[1]]
    if len(band) < 2:
        raise ModelError("the sweep holds fewer than two points from 1 to 10 GHz")
    taus, inners = [], []
    for i in band:
        w = 2 * math.pi * frequencies[i]
        q = -ys[i][1] / (1j * w)
        taus.append(-q.imag / (w * q.real))
        excess = ys[i][0].real - 1 / rg
        inners.append(excess * (1 + (w * taus[-1]) ** 2) / (w * w * taus[-1]) if taus[-1] > 0 else 0.0)
    tau = max(sum(taus) / len(taus), 0.0)
    inner = sum(inners) / len(inners)

    def undelayed(i):
        return 1 + 2j * math.pi * frequencies[i] * tau

    at = _nearest(frequencies, READ_AT)
    w = 2 * math.pi * frequencies[at]
    y11, y12, y21, y22 = ys[at]
    cgd = (-y12 * undelayed(at) / (1j * w)).real
    gm = (y21 * undelayed(at)).real
    rd = 1 / y22.real
    cgg = y11.imag / w
    cdb = y22.imag / w - cgd - load
    cdg = sum(-(ys[i][2] * undelayed(i)).imag / (2 * math.pi * frequencies[i]) for i in band) / len(band)
    if min(gm, rd, cgd, cgg) <= 0:
        raise ModelError(f"the sweep gives gm {gm:g} S, RD {rd:g} Ohm, Cgd {cgd:g} F and Cgg {cgg:g} F; "
                         "each must be positive")

    # With no delay, or a channel capacitance outside what the gate can hold, the gate resistance is taken as
    # nil, and the gate line and the channel cannot be told apart
    if tau * 2 * math.pi * FIT_BAND[1] < 1e-4 or not cgd < inner < cgg:
        return Pair(gm=gm, cgs=cgg - cgd, cgd=cgd, cdg=cdg, cdb=cdb, rg=rg, rd=rd)

    # The gate resistance also feeds the drain back on itself through Cgd and gm, which Y22 carries
    rgate = tau / inner
    a12, a21 = -1j * w * cgd, gm - 1j * w * cdg
    feedback = (-rgate * a12 * a21 / (1 + 1j * w * tau)).imag / w
    return Pair(gm=gm, cgs=inner - cgd, cgd=cgd, cdg=cdg, cdb=cdb - feedback, rg=rg, rd=rd, rgate=rgate,
                cline=max(cgg - inner, 0.0))
