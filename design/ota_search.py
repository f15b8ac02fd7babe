# ==============================================================================
# ota_search.py        Constrained search for the least-power design point
# ==============================================================================

import math
import multiprocessing
import os
import time

# the matrices are 3 x 3, so threads only add overhead
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
from scipy import optimize

import ota_report as report
import ota_sizing as sizing
from ota_sizing import Choice, Topology

# ------------------------------------------------------------------------------
# Constraints: the specification's rows with their design margins
# ------------------------------------------------------------------------------
T_SETTLE_MAX   = 34e-9        # row 40 ns at ss_cold
GAIN_MIN       = 71.0         # row 70 dB, every corner
NOISE_MAX      = 285e-6       # row 300 uVrms at 125 C, whole estimate
PM_MIN         = 58.0         # row 55 deg, every corner, before extraction
CM_PM_MIN      = 45.0         # both common-mode loops and the test-mode loop
OUT_CM_MAX     = 10e-3        # outputs off vcm
POWER_IP_MAX   = 3.5e-3       # row 3.6 mW at tt
HEADROOM_MIN   = report.MARGIN
G2_SHARE_MIN   = 0.25         # stage-2 conductance kept, with the mismatch allowance

CONSTRAINT_NAMES = ("settling", "gain", "noise", "phase_margin", "cm_loops", "test_loop",
                    "output_cm", "power", "pairs_loads", "tails", "o1_window", "stage2_conductance")
PENALTY = 1e3                 # constraint value of a point that fails to bias
SEED = 20240517

# ------------------------------------------------------------------------------
# Search space
# ------------------------------------------------------------------------------
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
TAIL_LENGTHS = (0.5, 1.0, 2.0)
SEARCH_ITERATIONS = 20        # placement passes a search point gets; a rebuild takes up to 60

#          alpha        zeta         |z2|        z1/|z2|      log10 wn
BOUNDS = [(0.3, 8.0), (0.4, 0.99), (0.3, 6.0), (1.03, 5.0), (8.0, 9.6),
          (5.0, 24.0), (3.0, 16.0), (5.0, 24.0), (4.0, 22.0), (3.0, 22.0),  # gm/ID 1, 3, 6, 8, 10
          (0, 5), (0, 5), (0, 5), (0, 5), (0, 5), (0, 5),      # length index 1, 3, 6, 7, 8, 10
          (0, 2),                                               # tail length index
          (-0.15, 0.25), (0.5, 6.0)]                            # o1 drop, vcmi replica density
INTEGRAL = [False] * 10 + [True] * 7 + [False] * 2


def choice_of(x):
    length = [LENGTHS[int(round(v))] for v in x[10:16]]
    return Choice(alpha=x[0], zeta=x[1], z1=x[2] * x[3], z2=-x[2], wn=10 ** x[4],
                  gmid1=x[5], gmid3=x[6], gmid6=x[7], gmid8=x[8], gmid10=x[9],
                  l1=length[0], l3=length[1], l6=length[2], l7=length[3], l8=length[4],
                  l10=length[5], l_tail=TAIL_LENGTHS[int(round(x[16]))],
                  o1_drop=x[17], cmi_ratio=x[18])


def nearest_index(values, value):
    return int(np.argmin([abs(math.log(v / value)) for v in values]))


def vector_of(choice):
    x = np.array([choice.alpha, choice.zeta, -choice.z2, choice.z1 / -choice.z2,
                  math.log10(choice.wn), choice.gmid1, choice.gmid3, choice.gmid6,
                  choice.gmid8, choice.gmid10]
                 + [nearest_index(LENGTHS, v) for v in (choice.l1, choice.l3, choice.l6,
                                                         choice.l7, choice.l8, choice.l10)]
                 + [nearest_index(TAIL_LENGTHS, choice.l_tail), choice.o1_drop,
                    choice.cmi_ratio], dtype=float)
    low, high = np.array(BOUNDS, dtype=float).T
    return np.clip(x, low, high)


# ------------------------------------------------------------------------------
# Constraint values
# ------------------------------------------------------------------------------
def _finite(value, fallback):
    return value if math.isfinite(value) else fallback


def violations(fig):
    """Constraint values, each <= 0 when met, scaled to about 1 per unit miss.

    A figure that the model cannot give (a loop that never crosses unity, a
    latched stage 2) counts as a large miss.
    """
    corners = report.CORNERS
    hot = fig[report.HEADROOM_CORNER]["headroom"]
    return np.array([
        _finite((fig["t_settle"] - T_SETTLE_MAX) / 1e-9, 100.0),
        max(_finite(GAIN_MIN - fig[c]["gain_db"], 50.0) for c in corners),
        (fig["noise"]["total"] - NOISE_MAX) / 10e-6,
        max(_finite(PM_MIN - fig[c]["pm"], 90.0) for c in corners),
        max(_finite(CM_PM_MIN - pm, 90.0) for c in corners for pm in fig[c]["cm_pm"].values()),
        max(_finite(CM_PM_MIN - fig[c]["test_pm"], 90.0) for c in corners),
        (fig["out_cm"] - OUT_CM_MAX) / 1e-3,
        (fig["power_ip"] - POWER_IP_MAX) / 0.1e-3,
        -min(hot["m1"], hot["m7"]) / 0.01 + HEADROOM_MIN / 0.01,
        -hot["m5"] / 0.01,
        max(-(hot["m3"] - HEADROOM_MIN), -(hot["m6"] - HEADROOM_MIN), -hot["m9"]) / 0.01,
        max(G2_SHARE_MIN - fig[c]["g2_share"] for c in corners) / 0.1,
    ])


def misses(fig):
    return [name for name, value in zip(CONSTRAINT_NAMES, violations(fig)) if value > 0]


def penalty(stage):
    """Constraint values of a point that fails to bias, graded by how far the
    sizing got (0 placement, 1 sizing, 2 figures), so the search still ranks
    those points."""
    return np.full(len(CONSTRAINT_NAMES), PENALTY * (3 - stage))


# ------------------------------------------------------------------------------
# Problem
# ------------------------------------------------------------------------------
class Problem:
    def __init__(self, lib, topology=Topology(), workers=1):
        self.lib = lib
        self.topology = topology
        self.scale = sizing.bias_scale(lib)
        self.cache = {}
        self.count = 0
        self.failures = 0
        self.pool = (multiprocessing.Pool(workers, _start_worker, (topology,))
                     if workers > 1 else None)

    @staticmethod
    def key(x):
        return tuple(np.round(x, 12))

    def run(self, x):
        """(OTA power, constraint values) of a point; never raises for a bad point."""
        stage = 0
        try:
            choice = choice_of(x)
            stage = 1
            sizes = sizing.design(self.lib, choice, self.scale, self.topology,
                                  iterations=SEARCH_ITERATIONS)
            stage = 2
            fig = report.figures(self.lib, sizes, self.scale)
            return fig["power_ip"], violations(fig)
        # every failure of a trial point, whatever raised it, is a penalised
        # point and not an end of the search
        except Exception:
            self.failures += 1
            return 1.0, penalty(stage)

    def evaluate(self, x):
        key = self.key(x)
        if key not in self.cache:
            self.count += 1
            if len(self.cache) > 200000:
                self.cache.clear()
            self.cache[key] = self.run(x)
        return self.cache[key]

    def evaluate_all(self, columns):
        """Results for each column of an (N, S) array, new ones spread over the pool."""
        points = list(np.asarray(columns, dtype=float).T)
        new = list({self.key(x): x for x in points if self.key(x) not in self.cache}.values())
        if self.pool and new:
            for x, result in zip(new, self.pool.map(_evaluate_in_worker, new)):
                self.count += 1
                self.failures += bool(np.all(result[1] >= PENALTY))
                self.cache[self.key(x)] = result
        return [self.evaluate(x) for x in points]

    def objective(self, x):
        x = np.asarray(x, dtype=float)
        if x.ndim == 1:
            return self.evaluate(x)[0]
        return np.array([power for power, _ in self.evaluate_all(x)])

    def constraints(self, x):
        x = np.asarray(x, dtype=float)
        if x.ndim == 1:
            return self.evaluate(x)[1]
        return np.array([margins for _, margins in self.evaluate_all(x)]).T

    def close(self):
        if self.pool:
            self.pool.close()
            self.pool.join()


_WORKER = None


def _start_worker(topology):
    global _WORKER
    _WORKER = Problem(report.library(), topology)


def _evaluate_in_worker(x):
    return _WORKER.evaluate(x)


def search(lib, maxiter, popsize, workers=1, start=None, topology=Topology(), log=None,
           every=10):
    problem = Problem(lib, topology, workers)
    constraint = optimize.NonlinearConstraint(problem.constraints, -np.inf, 0.0)
    began = time.time()
    generation = [0]

    def callback(x, convergence=None):
        generation[0] += 1
        if log and generation[0] % every == 0:
            power, margins = problem.evaluate(x)
            worst = int(np.argmax(margins))
            state = ("feasible" if margins[worst] <= 0 else
                     f"worst {CONSTRAINT_NAMES[worst]} {margins[worst]:+.2f}")
            log(f"generation {generation[0]:4d}  {time.time() - began:6.0f} s  "
                f"{problem.count} points ({problem.failures} failed)  best "
                f"{power * 1e3:.3f} mW, {state}")
    # whole generations are evaluated at once, which spreads them over the
    # processes and keeps a fixed seed's result the same for any number of them
    try:
        result = optimize.differential_evolution(
            problem.objective, BOUNDS, constraints=(constraint,), integrality=INTEGRAL,
            seed=SEED, maxiter=maxiter, popsize=popsize, polish=False, tol=1e-4, x0=start,
            mutation=(0.5, 1.0), recombination=0.7, updating="deferred", vectorized=True,
            callback=callback)
    finally:
        problem.close()
    return problem, result


# ------------------------------------------------------------------------------
# Nearest design point of existing sizes
# ------------------------------------------------------------------------------
def fit_choice(lib, sizes, scale):
    """The Choice nearest to a set of sizes.

    The poles and zeros come from the sizes' closed loop at the design corner,
    the densities and lengths from their tt operating points, the o1 drop from
    the loads against the pcm diode and the replica ratio from vcmi's diode.
    """
    model = sizing.corner_model(lib, sizes, sizing.DESIGN_CORNER, scale)
    poles = model.amplifier.poles()
    real = poles[np.argmin(np.abs(poles.imag))]
    pair = poles[np.argmax(poles.imag)]
    wn = abs(pair)
    zeta = min(max(-pair.real / wn, 0.4), 0.99)
    alpha = -real.real / (zeta * wn)
    zeros = model.amplifier.zeros()
    z_lhp = -zeros.real.min() / (zeta * wn)
    z_rhp = -zeros.real.max() / (zeta * wn)
    if z_rhp >= 0 or z_lhp <= -z_rhp:
        z_rhp = -0.9 * abs(z_lhp)

    tt = sizing.corner_model(lib, sizes, "tt", scale)
    p = tt.points

    def gmid(name):
        return p[name].gm / {"m1": tt.currents["i5"] / 2, "m3": tt.currents["i5"] / 2,
                             "m6": tt.currents["i9"] / 2, "m8": tt.currents["i8"],
                             "m10": tt.currents["i8"]}[name]

    pmos = lib.table("pmos", "tt")
    vsg_pcm = pmos.at_density(sizes.pcm.l_um, scale["tt"] * sizing.I_REF * 1e6 / sizes.pcm.w_um)["vgs"]
    d1 = tt.currents["i5"] / 2 * 1e6 / sizes.m1.w_um / scale["tt"]
    return Choice(alpha=alpha, zeta=zeta, z1=z_lhp, z2=z_rhp, wn=wn,
                  gmid1=gmid("m1"), gmid3=gmid("m3"), gmid6=gmid("m6"), gmid8=gmid("m8"),
                  gmid10=gmid("m10"),
                  l1=sizes.m1.l_um, l3=sizes.m3.l_um, l6=sizes.m6.l_um, l7=sizes.m7.l_um,
                  l8=sizes.m8.l_um, l10=sizes.m10.l_um, l_tail=sizes.m5.l_um,
                  o1_drop=p["m3"].vgs - vsg_pcm,
                  cmi_ratio=(sizing.I_REF * 1e6 / sizes.cmi.w_um) / d1)
