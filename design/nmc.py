# ==============================================================================
# nmc.py               Three-stage NMC settling, mapping and noise relations
# ==============================================================================
# Relations of "Design of CMOS three-stage amplifiers for fast-settling
# switched-capacitor circuits" (Golabi and Yavari), Sections 3.1 to 3.4, and a
# numeric nodal model of the amplifier that checks them.

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg, optimize

BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# Standard third-order form (Section 3.1, eq. 4 to 7)
# ------------------------------------------------------------------------------
def first_order_time_constants(psi):
    return math.log(1.0 / psi)


def gbw_hz(gm1, cm1):
    return gm1 / (2 * math.pi * cm1)


def standard_poles(alpha, zeta, wn):
    wd = wn * math.sqrt(1 - zeta * zeta)
    return np.array([-alpha * zeta * wn, complex(-zeta * wn, wd), complex(-zeta * wn, -wd)])


def standard_zeros(z1, z2, zeta, wn):
    return np.array([-z1 * zeta * wn, -z2 * zeta * wn])


def standard_polynomials(alpha, zeta, z1, z2, wn):
    """Numerator and denominator of eq. 4, ascending powers, unity at s = 0."""
    d0 = alpha * zeta * wn ** 3
    den = np.array([d0, (1 + 2 * alpha * zeta ** 2) * wn ** 2, (alpha + 2) * zeta * wn, 1.0]) / d0
    n0 = z1 * z2 * zeta ** 2 * wn ** 2
    num = np.array([n0, (z1 + z2) * zeta * wn, 1.0]) / n0
    return num, den


def settling_error(t, alpha, zeta, z1, z2, wn):
    """Eq. 6: relative error of the unit-step response."""
    t = np.asarray(t, dtype=float)
    common = z1 * z2 * (1 - 2 * alpha * zeta ** 2 + alpha ** 2 * zeta ** 2)
    a1 = (z1 - alpha) * (z2 - alpha) / common
    a2 = alpha * ((z1 + z2) - alpha + z1 * z2 * zeta ** 2 * (alpha - 2)) / common
    a3 = (alpha * (alpha * zeta ** 2 + z1 * z2 * zeta ** 2 * (1 - 2 * zeta ** 2 + alpha * zeta ** 2)
                   - 1 + zeta ** 2 * (1 - alpha) * (z1 + z2))
          / (common * zeta * math.sqrt(1 - zeta ** 2)))
    wd = wn * math.sqrt(1 - zeta ** 2)
    return (a1 * np.exp(-alpha * zeta * wn * t)
            + np.exp(-zeta * wn * t) * (a2 * np.cos(wd * t) + a3 * np.sin(wd * t)))


def standard_settling_time(alpha, zeta, z1, z2, wn, psi):
    """Eq. 7 for the standard form."""
    num, den = standard_polynomials(alpha, zeta, z1, z2, wn)
    return settling_time_of(num, den, psi)


# ------------------------------------------------------------------------------
# Mapping to the amplifier (eq. 8 to 12)
# ------------------------------------------------------------------------------
def map_ideal(alpha, zeta, z1, z2, wn, cl, beta):
    """gm1, gm2, gm3, Cm1, Cm2 of the NMC amplifier with C1 = C2 = 0."""
    p = z1 * z2
    m = alpha * (z1 + z2 - 2 * p * zeta ** 2) - p
    b = (p * (alpha * zeta ** 2 * (p - 2 * z1 - 2 * z2) + (alpha - z1 - z2))
         + 2 * p * p * zeta ** 2 + alpha * (z1 ** 2 + z2 ** 2))
    return {
        "gm1": alpha * wn * cl / (beta * zeta * abs(p)),
        "gm2": wn * cl * m * (z1 + z2) / (p * p * zeta),
        "gm3": wn * cl * b / (p * p * zeta),
        "cm1": cl * m / (p * p * zeta ** 2),
        "cm2": cl * (z1 + z2) * b / (abs(p) ** 3 * zeta ** 2),
    }


def closed_loop_ideal(gm1, gm2, gm3, cm1, cm2, cl, beta):
    """Eq. 1, ascending powers, with C1 = C2 = 0 and infinite stage gains.

    The printed eq. 1 (and D(s) of eq. 22) puts Cm1 Cm2 inside the numerator
    of the s^2 term and adds a stray Cm1 Cm2 CL term. Solving the nodal
    equations gives s^2 Cm1 Cm2 (gm3 - gm2 - beta gm1) / (beta gm1 gm2 gm3),
    which is used here and matches the numeric model.
    """
    g = beta * gm1 * gm2 * gm3
    num = np.array([1.0, -cm2 / gm3, -cm1 * cm2 / (gm2 * gm3)]) / beta
    den = np.array([1.0,
                    cm1 / (beta * gm1) - cm2 / gm3,
                    cm1 * cm2 * (gm3 - gm2 - beta * gm1) / g,
                    cm1 * cm2 * cl / g])
    return num, den


# ------------------------------------------------------------------------------
# Slew rates (Section 3.2)
# ------------------------------------------------------------------------------
def slew_rates(i5, i9, i8, cm1, cm2, cl):
    """Per-side output slew rates (V/s) limited by stages 1, 2 and 3.

    Each stage-1 load carries i5/2, so one side of Cm1 gets at most i5/2.
    Stage 2 likewise gives i9/2 to Cm2. Stage 3 sinks at most its quiescent
    current i8 and must charge CL, Cm1 and Cm2 at the common rate.
    """
    return i5 / (2 * cm1), i9 / (2 * cm2), i8 / (cl + cm1 + cm2)


# ------------------------------------------------------------------------------
# Noise (Section 3.3)
# ------------------------------------------------------------------------------
def noise_terms(alpha, zeta, z1, z2, cl, beta, kelvin, gamma=(1.0, 1.0, 1.0),
                load_ratio=(0.0, 0.0, 0.0)):
    """Differential output noise power (V^2) of stages 1, 2 and 3.

    gamma is the excess noise factor of each stage's driver, load_ratio the
    load noise over the driver noise (gamma_load gm_load / gamma gm).

    Eq. 20 as printed has zeta^4 in its last denominator factor; integrating
    the third-order form gives 1 + 2 alpha zeta^2 + alpha^2 zeta^2, the same
    factor as in eq. 26 and 29, which is used here. Eq. 26 integrates eq. 25,
    which drops the right-half-plane zero gm3/Cm2 of eq. 22. That zero is not
    far out when gm3 is only a few times gm1, so it is kept: it multiplies
    eq. 26 by 1 + (1 + 2 alpha zeta^2)(z1 + z2)^2 / (zeta^2 z1^2 z2^2).
    Eq. 29 is used as printed.
    """
    kt = BOLTZMANN * kelvin
    p = z1 * z2
    f = 1 + 2 * alpha * zeta ** 2 + alpha ** 2 * zeta ** 2
    m = alpha * (z1 + z2 - 2 * p * zeta ** 2) - p
    b = (p * (alpha * zeta ** 2 * (p - 2 * z1 - 2 * z2) + (alpha - z1 - z2))
         + 2 * p * p * zeta ** 2 + alpha * (z1 ** 2 + z2 ** 2))
    rhp_zero = 1 + (1 + 2 * alpha * zeta ** 2) * (z1 + z2) ** 2 / (zeta ** 2 * p * p)
    s1 = (kt * gamma[0] / (beta * cl) * (1 + load_ratio[0])
          * (alpha + alpha * zeta ** 2 * (z1 ** 2 + z2 ** 2 + 2 * alpha)
             + zeta ** 4 * p * p * (alpha + 2)) / (zeta ** 2 * f * abs(p)))
    s2 = kt * gamma[1] / cl * (1 + load_ratio[1]) * m / (f * (z1 + z2)) * rhp_zero
    s3 = kt * gamma[2] / cl * (1 + load_ratio[2]) * b * (1 + 2 * alpha * zeta ** 2) / (zeta ** 2 * p * p * f)
    return s1, s2, s3


def power_integral(num, den):
    """Integral of |N(jw)/D(jw)|^2 over all f (two-sided), third-order D.

    num and den are in ascending powers; num has at most three terms.
    """
    c = np.zeros(3)
    c[:len(num)] = num
    d0, d1, d2, d3 = den
    top = c[2] ** 2 * d0 * d1 + (c[1] ** 2 - 2 * c[0] * c[2]) * d0 * d3 + c[0] ** 2 * d2 * d3
    return top / (2 * d0 * d3 * (d1 * d2 - d0 * d3))


# ------------------------------------------------------------------------------
# Polynomial helpers
# ------------------------------------------------------------------------------
def _pmul(a, b):
    return np.convolve(a, b)


def _padd(*terms):
    size = max(len(t) for t in terms)
    out = np.zeros(size)
    for t in terms:
        out[:len(t)] += t
    return out


def settling_time_of(num, den, psi, points_per_period=40):
    """Last time the unit-step error of num/den leaves +-psi (ascending powers)."""
    poles = np.roots(den[::-1])
    if np.any(poles.real >= 0):
        return math.inf
    gain = num[0] / den[0]
    dden = np.polyder(den[::-1])
    residues = np.polyval(num[::-1], poles) / (poles * np.polyval(dden, poles))
    coef = -residues / gain

    def error(t):
        t = np.atleast_1d(t)
        return np.real(np.exp(np.outer(t, poles)) @ coef)

    slowest = np.min(-poles.real)
    envelope_total = np.sum(np.abs(coef))
    t_end = max(math.log(max(envelope_total, psi) / psi), 0.0) / slowest + 1e-15
    fastest = max(np.max(np.abs(poles.imag)), slowest)
    points = int(min(20000, max(400, points_per_period * t_end * fastest / (2 * math.pi))))
    grid = np.linspace(0.0, t_end, points)
    outside = np.nonzero(np.abs(error(grid)) > psi)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(grid) - 1:
        return t_end
    sign = math.copysign(1.0, error(grid[k])[0])
    return optimize.brentq(lambda t: sign * error(t)[0] - psi, grid[k], grid[k + 1],
                           xtol=1e-15)


# ------------------------------------------------------------------------------
# Numeric model of one half-circuit
# ------------------------------------------------------------------------------
_COLUMNS_FROM_C = np.array([[(mask >> j) & 1 for j in range(3)] for mask in range(8)], dtype=bool)
_ORDER = _COLUMNS_FROM_C.sum(axis=1)


@dataclass
class Amplifier:
    """Half-circuit of the fully differential NMC OTA.

    Nodes are the stage-1 output (v1), the stage-2 output (v2) and the output.
    c12 joins v1 to the opposite half's v2 (gate-drain of the stage-2 pair),
    which in the half-circuit acts as a capacitor to -v2.
    """
    gm1: float
    gm2: float
    gm3: float
    cm1: float
    cm2: float
    cl: float
    beta: float
    g1: float = 0.0
    g2: float = 0.0
    g3: float = 0.0
    c1: float = 0.0
    c2: float = 0.0
    c12: float = 0.0

    def matrices(self, closed=True):
        fb = self.beta if closed else 0.0
        g = np.array([[self.g1, 0.0, -fb * self.gm1],
                      [-self.gm2, self.g2, 0.0],
                      [0.0, self.gm3, self.g3]])
        c = np.array([[self.c1 + self.cm1 + self.c12, self.c12, -self.cm1],
                      [self.c12, self.c2 + self.cm2 + self.c12, -self.cm2],
                      [-self.cm1, -self.cm2, self.cl + self.cm1 + self.cm2]])
        return g, c

    def polynomials(self, closed=True):
        """Numerator and denominator of vo/vs in ascending powers of s."""
        g, c = self.matrices(closed)
        # det(G + sC): the s^k term sums the determinants with k columns from C
        dets = np.linalg.det(np.where(_COLUMNS_FROM_C[:, None, :], c, g))
        den = np.bincount(_ORDER, weights=dets, minlength=4)
        # cofactor of row 1, column 3: Y21 Y32 - Y22 Y31
        cofactor = np.array([
            g[1, 0] * g[2, 1] - g[1, 1] * g[2, 0],
            g[1, 0] * c[2, 1] + c[1, 0] * g[2, 1] - g[1, 1] * c[2, 0] - c[1, 1] * g[2, 0],
            c[1, 0] * c[2, 1] - c[1, 1] * c[2, 0]])
        return -self.gm1 * cofactor, den

    def normalized(self, closed=True):
        num, den = self.polynomials(closed)
        return num / num[0], den / den[0]

    def poles(self, closed=True):
        _, den = self.polynomials(closed)
        return np.sort_complex(np.roots(den[::-1]))

    def zeros(self):
        num, _ = self.polynomials(True)
        return np.sort_complex(np.roots(num[::-1]))

    def dc_gain(self):
        num, den = self.polynomials(closed=False)
        return num[0] / den[0]

    def response(self, freq, closed=False):
        num, den = self.polynomials(closed)
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return np.polyval(num[::-1], s) / np.polyval(den[::-1], s)

    def settling_time(self, psi):
        num, den = self.polynomials(True)
        return settling_time_of(num, den, psi)

    def loop_crossing(self):
        """Unity-gain frequency (Hz) and phase margin (deg) of beta A."""
        freq = np.logspace(3, 11, 321)
        loop = self.beta * self.response(freq)
        above = np.nonzero(np.abs(loop) >= 1)[0]
        if len(above) == 0 or above[-1] == len(freq) - 1:
            return math.nan, math.nan
        k = above[-1]
        f0 = optimize.brentq(lambda f: abs(self.beta * self.response([f])[0]) - 1,
                             freq[k], freq[k + 1], xtol=1.0)
        phase = np.unwrap(np.angle(self.beta * self.response(np.append(freq[:k + 1], f0))))
        return f0, 180.0 + math.degrees(phase[-1])

    def unity_gain_frequency(self):
        """Open-loop unity-gain frequency (Hz) of A itself."""
        return replace(self, beta=1.0).loop_crossing()[0]

    def node_transfer(self, freq, closed=True, output_admittance=None):
        """Output voltage per unit current into v1, v2 and the output, (3, F) complex.

        output_admittance (one value a frequency) is added at the output node.
        """
        g, c = self.matrices(closed)
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        y = g[None, :, :] + s[:, None, None] * c[None, :, :]
        if output_admittance is not None:
            y[:, 2, 2] += output_admittance
        # row 3 of Y^-1 is the solution of Y^T x = e3
        return np.linalg.solve(np.transpose(y, (0, 2, 1)),
                               np.broadcast_to(np.eye(3)[2], (len(s), 3))[..., None])[..., 0].T

    def open_loop_with(self, freq, output_admittance):
        """Open-loop gain A(jf) with an extra admittance at the output."""
        return -self.gm1 * self.node_transfer(freq, False, output_admittance)[0]

    def output_noise(self, node_psd):
        """Differential output noise power (V^2) for one-sided current PSDs.

        node_psd holds the noise current PSD (A^2/Hz) injected at v1, v2 and
        the output of one side. The two sides are independent, so the
        differential power is twice the single-ended one.
        """
        g, c = self.matrices(True)
        a = -linalg.solve(c, g)
        b = linalg.solve(c, np.eye(3))
        q = b @ np.diag(np.asarray(node_psd) / 2.0) @ b.T
        cov = linalg.solve_continuous_lyapunov(a, -q)
        return 2.0 * cov[2, 2]


# ------------------------------------------------------------------------------
# Pole placement on the numeric model
# ------------------------------------------------------------------------------
def place(alpha, zeta, z1, z2, wn, amplifier, guess=None):
    """gm1, gm2, gm3, Cm1, Cm2 that give the chosen poles and zeros.

    Everything else (C1, C2, c12, CL, output conductances) is taken from
    amplifier. Starts from guess (an Amplifier) or from eq. 8 to 12, and
    solves the five coefficient equations of the closed-loop transfer function.
    """
    num_t, den_t = standard_polynomials(alpha, zeta, z1, z2, wn)
    start = map_ideal(alpha, zeta, z1, z2, wn, amplifier.cl, amplifier.beta)
    names = ("gm1", "gm2", "gm3", "cm1", "cm2")
    if guess is None:
        x0 = np.log([start[n] for n in names])
    else:
        x0 = np.log([getattr(guess, n) for n in names])
    scale = np.array([wn ** k for k in range(4)])

    def residual(x):
        trial = replace(amplifier, **dict(zip(names, np.exp(x))))
        num, den = trial.normalized(True)
        return np.concatenate([(den[1:] - den_t[1:]) * scale[1:],
                               (num[1:] - num_t[1:]) * scale[1:3]])

    with np.errstate(all="ignore"):
        solution, info, status, message = optimize.fsolve(residual, x0, full_output=True,
                                                          xtol=1e-12)
    if status != 1 or np.max(np.abs(residual(solution))) > 1e-6:
        raise ArithmeticError(f"pole placement did not converge: {message}")
    return replace(amplifier, **dict(zip(names, np.exp(solution))))


# ------------------------------------------------------------------------------
# Frequency-domain helpers
# ------------------------------------------------------------------------------
def noise_grid(low=1e3, high=1e10, per_decade=40):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def integrate(freq, psd):
    """Integral of a PSD over a logarithmic frequency grid (trapezoids in ln f)."""
    values = np.asarray(psd) * freq
    return float(np.trapezoid(values, np.log(freq)))


def spectral_noise(amplifier, node_noise, freq):
    """Differential output noise power (V^2) of each node's sources, per node.

    node_noise holds, for v1, v2 and the output of one side, the white drain
    noise PSD (A^2/Hz) and the flicker PSD at 1 Hz (A^2), which falls as 1/f.
    The two sides are independent, so the differential power is twice the
    single-ended one.
    """
    h = np.abs(amplifier.node_transfer(freq, True)) ** 2
    return [2.0 * integrate(freq, (white + flicker / freq) * h[k])
            for k, (white, flicker) in enumerate(node_noise)]


def margin_of(freq, loop):
    """Crossing (Hz) and phase margin (deg) of a loop gain sampled on freq.

    The margin is taken at the last fall through unity; a loop that never
    reaches unity, or stays above it, gives nan.
    """
    magnitude = np.abs(loop)
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] == len(freq) - 1:
        return math.nan, math.nan
    k = above[-1]
    share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    f0 = math.exp(math.log(freq[k]) + share * math.log(freq[k + 1] / freq[k]))
    phase = np.unwrap(np.angle(loop[:k + 2]))
    at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
    return f0, 180.0 + math.degrees(at_crossing) - 360.0 * round(phase[0] / (2 * math.pi))


def common_mode_loops(amplifier, common, freq):
    """Loop gains of the stage-1 and output common-mode loops, each broken at
    its control node with the other loop closed.

    common holds the common-mode half-circuit: conductances g1, g2, g3 at o1,
    o2 and the output, gm2 of the stage-2 pair against its tail, gm_ctl1 and
    gm_ctl2 of the controlled devices and the capacitive dividers k1 and k2.
    The switched-capacitor loops act in hold as those dividers.
    """
    a = amplifier
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    n = len(s)

    def matrix(close1, close2):
        y = np.zeros((n, 3, 3), dtype=complex)
        y[:, 0, 0] = common["g1"] + s * (a.c1 + a.cm1 + a.c12)
        y[:, 0, 1] = -s * a.c12
        y[:, 0, 2] = -s * a.cm1
        y[:, 1, 0] = common["gm2"] - s * a.c12
        y[:, 1, 1] = common["g2"] + s * (a.c2 + a.cm2 + a.c12)
        y[:, 1, 2] = -s * a.cm2
        y[:, 2, 0] = -s * a.cm1
        y[:, 2, 1] = a.gm3 - s * a.cm2
        y[:, 2, 2] = common["g3"] + s * (a.cl + a.cm1 + a.cm2)
        # a closed loop's control current follows its sensed node
        if close1:
            y[:, 0, 0] += common["gm_ctl1"] * common["k1"]
        if close2:
            y[:, 2, 2] += common["gm_ctl2"] * common["k2"]
        return y

    loops = {}
    for name, node, gm, k, closed in (("stage1", 0, common["gm_ctl1"], common["k1"], (False, True)),
                                      ("output", 2, common["gm_ctl2"], common["k2"], (True, False))):
        drive = np.zeros((n, 3, 1), dtype=complex)
        drive[:, node, 0] = -gm
        v = np.linalg.solve(matrix(*closed), drive)[:, node, 0]
        loops[name] = -k * v
    return loops
