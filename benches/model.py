#!/usr/bin/env python3
# ==============================================================================
# model.py       Real-number model against the transistors
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import sfdr as spectrum  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "sutor_sh.sv"
MODEL_BENCH = ROOT / "model" / "sutor_sh_tb.sv"

# Settle row
SETTLE_BAND = 0.5e-3
FINAL_DELAY = 400e-9

# Sample timing of the 10 MHz clocks
PERIOD = 100e-9
SAMPLE_DELAY = 48e-9

# 4096-point record
RECORD = 4096
RECORD_BIN = 321
RECORD_SKIP = 8
RECORD_AMPLITUDE = 0.45

# Hold-loop fit
FIT_LOW = 1e5
FIT_HIGH = 5e8
FIT_TOLERANCE = 0.03


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def netlist_cells(netlist):
    """Names of the subcircuits that the signoff netlist defines."""
    text = Path(netlist).read_text(errors="replace")
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def flatten(path, cells, depth=0):
    """Lines of a deck file with its includes written out.

    Subcircuits that the signoff netlist brings are dropped, and so is the kit's
    standard-cell file, so the blocks come from the corner's netlist (extracted
    where drawn) while parameter files and the top level are kept.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    return flatten_lines(path.read_text(errors="replace").splitlines(), path.parent, cells, depth, path)


def flatten_lines(lines, folder, cells, depth=0, source="deck"):
    if depth > 8:
        raise BenchError(f"{source}: includes nest too deep")
    result = []
    skipping = False
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if skipping:
            skipping = not ENDS.match(line)
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in cells:
            skipping = True
            continue
        include = INCLUDE.match(line)
        if include:
            name = include.group(1).strip("'\"")
            if Path(name).name != "sg13g2_stdcell.spice":
                result.extend(flatten((Path(folder) / name).resolve(), cells, depth + 1))
            continue
        result.append(line)
    if skipping:
        raise BenchError(f"{source}: a .subckt has no .ends")
    return result


def bench_parts(path, cells):
    """The parts of a bench deck, each with its includes written out.

    netlist: the lines between the title and .tran; tran: that line; save: the
    control lines before run; measure: those between run and the shared
    hold_settle.inc (empty without it); analysis: the rest of the control section.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    lowered = [line.strip().lower() for line in lines]

    def index(text, start=0):
        try:
            return lowered.index(text, start)
        except ValueError:
            raise BenchError(f"{path}: no {text!r} line") from None

    control = index(".control")
    run = index("run", control)
    end = index(".endc", run)
    trans = [i for i in range(control) if lowered[i].startswith(".tran")]
    if len(trans) != 1:
        raise BenchError(f"{path}: {len(trans)} .tran lines, expected one")
    settle = [i for i in range(run, end) if INCLUDE.match(lines[i]) and "hold_settle.inc" in lines[i]]
    middle = settle[0] if settle else run
    analysis_start = settle[0] + 1 if settle else run + 1

    def part(first, last):
        return flatten_lines(lines[first:last], path.parent, cells, 1, path)

    return {
        "netlist": part(1, trans[0]),
        "tran": lines[trans[0]],
        "save": part(control + 1, run),
        "measure": part(run + 1, middle),
        "settle": part(settle[0], settle[0] + 1) if settle else [],
        "analysis": part(analysis_start, end),
    }


def replace_line(lines, pattern, new, path):
    """Lines with the one line that starts with pattern replaced."""
    expression = re.compile(pattern, re.IGNORECASE)
    hits = [i for i, line in enumerate(lines) if expression.match(line)]
    if len(hits) != 1:
        raise BenchError(f"{path}: {len(hits)} lines match {pattern!r}, expected one")
    result = list(lines)
    result[hits[0]] = new
    return result


def insert_after(lines, pattern, new, path):
    """Lines with new lines placed after the first that starts with pattern."""
    expression = re.compile(pattern, re.IGNORECASE)
    for i, line in enumerate(lines):
        if expression.match(line):
            return lines[:i + 1] + new + lines[i + 1:]
    raise BenchError(f"{path}: no line matches {pattern!r}")


# ------------------------------------------------------------------------------
# Block deck: hold loop, open-loop gain, noise, slew and track phase
# ------------------------------------------------------------------------------

TRACK_FILE = "model_track.txt"
LOOP_FILE = "model_loop_gain.txt"
TRANSISTOR_FILE = "model_transistor.txt"

# Differential input of the block deck, sampled in the tracks that start at
# 100.6, 200.6, 300.6, 400.6 and 500.6 ns. The tracks open from a spread of held
# levels and plate jumps. The last sample is zero, so the held operating point
# of the small-signal runs is that of the loop bench.
BLOCK_INPUT = [(0.0, -0.5), (175e-9, 0.25), (275e-9, -0.5), (375e-9, 0.5), (475e-9, 0.0)]
TRACK_COUNT = 5

# Slew test: a differential step in series with the OTA inputs, up at 172 ns and
# back at 186 ns, in the hold that starts at 150.6 ns and settles first. 0.45 V a
# side moves the held -0.5 V output by about 1 V, as the settle row's step does.
SLEW_STEP = 0.45
SLEW_TIMES = (172e-9, 186e-9)
EDGE = 0.1e-9


def pwl(points, scale, offset):
    """PWL text of steps between levels, each edge EDGE long."""
    def level(value):
        return f"{{{offset}{scale * value:+.6g}}}"

    words = [f"0 {level(points[0][1])}"]
    for (_, before), (time, after) in zip(points, points[1:]):
        words.append(f"{time:.6g} {level(before)}")
        words.append(f"{time + EDGE:.6g} {level(after)}")
    return "pwl(" + " ".join(words) + ")"


def slew_pulse(sign):
    up, down = SLEW_TIMES
    level = sign * SLEW_STEP
    return (f"pwl(0 0 {up:.6g} 0 {up + EDGE:.6g} {level:.6g} "
            f"{down:.6g} {level:.6g} {down + EDGE:.6g} 0)")


# The open-loop gain at 1 MHz, where the loop gain is read as well, gives the
# feedback factor as their ratio
OPEN_LOOP_1MEG = [
    "alter @vbreakp[acmag] = 0.5", "alter @vbreakn[acmag] = 0.5", "alter @vbreakn[acphase] = 180",
    "ac lin 1 1meg 1meg",
    "let open_1meg_db = db((v(outp) - v(outn)) / (v(xp_amp) - v(xn_amp)))",
    "print open_1meg_db",
    "alter @vbreakp[acmag] = 0", "alter @vbreakn[acmag] = 0", "alter @vbreakn[acphase] = 0",
]


def block_deck(header, netlist, cells, supplies):
    loop = bench_parts(BENCHES / "loop.sp", cells)
    openloop = bench_parts(BENCHES / "openloop.sp", cells)
    noise = bench_parts(BENCHES / "noise.sp", cells)
    for name, parts in (("openloop.sp", openloop), ("noise.sp", noise)):
        if parts["tran"].split() != loop["tran"].split():
            raise BenchError(f"{name}: its transient differs from loop.sp's, so the benches cannot share one")
        if parts["netlist"][:len(loop["netlist"])] != loop["netlist"]:
            raise BenchError(f"{name}: its circuit is not loop.sp's hold configuration")
        if not parts["settle"]:
            raise BenchError(f"{name}: it does not settle through hold_settle.inc")

    # Hold configuration with the block stimulus
    circuit = loop["netlist"]
    circuit = replace_line(circuit, r"vinp\s", f"vinp inp_src 0 {pwl(BLOCK_INPUT, 0.5, 'vdd/2')}", "hold.inc")
    circuit = replace_line(circuit, r"vinn\s", f"vinn inn_src 0 {pwl(BLOCK_INPUT, -0.5, 'vdd/2')}", "hold.inc")
    circuit = replace_line(circuit, r"vbreakp\s", f"vbreakp xp_amp xp dc 0 ac 0 {slew_pulse(1)}", "hold.inc")
    circuit = replace_line(circuit, r"vbreakn\s", f"vbreakn xn_amp xn dc 0 ac 0 {slew_pulse(-1)}", "hold.inc")
    for parts in (openloop, noise):
        circuit = circuit + parts["netlist"][len(loop["netlist"]):]

    # The noise and open-loop parts read device values from the operating
    # point's plot, so each part starts from that plot
    loop_analysis = insert_after(loop["analysis"], r"print\s+pm_deg\b",
                                 [f"wrdata {LOOP_FILE} gain"], "loop.sp")
    control = (loop["save"] + openloop["save"] + noise["save"]
               + ["save v(ck2) v(ph2) v(inp) v(inn) v(vdda)", "run",
                  "meas tran block_supply find v(vdda) at=10n",
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {TRACK_FILE} v(outp)-v(outn) v(inp)-v(inn) v(ck2) v(ph2)"]
               + loop["measure"] + openloop["measure"] + noise["measure"]
               + loop["settle"] + ["set operating_plot = $curplot"]
               + noise["analysis"] + ["setplot $operating_plot"]
               + openloop["analysis"] + OPEN_LOOP_1MEG + ["setplot $operating_plot"] + loop_analysis)
    return "\n".join(["Sutor model blocks: parameters of the real-number model",
                      f".include {header}", f".include {netlist}"]
                     + circuit + supplies + [loop["tran"], ".control"] + control + [".endc", ".end", ""])


# The transistor step must resolve the hold loop's ringing, so its largest step
# is held at 0.1 ns, as in the settle bench, whatever that bench's .tran says.
TRANSISTOR_MAX_STEP = "0.1n"


def finer_tran(line, max_step):
    """A .tran line with its largest step set, keeping step, stop and start."""
    words = line.split()
    if len(words) < 3 or words[0].lower() != ".tran" or "uic" in (word.lower() for word in words):
        raise BenchError(f"unexpected transient line: {line!r}")
    words = (words + ["0"])[:4] if len(words) < 4 else words[:4]
    return " ".join(words + [max_step])


def settle_deck(header, netlist, cells, supplies):
    settle = bench_parts(BENCHES / "settle.sp", cells)
    settle["tran"] = finer_tran(settle["tran"], TRANSISTOR_MAX_STEP)
    control = (settle["save"] + ["run"] + settle["measure"] + settle["settle"] + settle["analysis"]
               + ["set wr_singlescale", "set wr_vecnames", f"wrdata {TRANSISTOR_FILE} vdiff v(ck2)"])
    return "\n".join(["Sutor model settle: the transistors' 1 V step, up and down",
                      f".include {header}", f".include {netlist}"]
                     + settle["netlist"] + supplies + [settle["tran"], ".control"] + control + [".endc", ".end", ""])


def run_ngspice(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {done.returncode}; see {log}")
    for marker in ("Error", "error:", "Simulation interrupted", "Timestep too small", "timestep too small"):
        for line in text.splitlines():
            if marker in line and "OSDI" not in line:
                raise BenchError(f"{deck.name}: {line.strip()}")
    return text


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


def figures(log_text):
    """Last value of each `name = number` line of an ngspice log."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} printed")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{source}: {', '.join(bad)} not finite")
    return [values[name] for name in names]


def read_columns(path, count):
    """Rows of a wrdata or model file with one header line and count columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two data lines")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise BenchError(f"{path}, line {number}: {len(words)} columns, expected {count}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}, line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}, line {number}: not a finite number")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the first column does not increase")
    return data


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    index = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def settling_time(time, value, edge, band=SETTLE_BAND, final_delay=FINAL_DELAY):
    """Settle row: time from edge to the last exit from the band around the value at edge + final_delay."""
    end = edge + final_delay
    if time[0] > edge or time[-1] < end:
        raise BenchError(f"the wave does not cover {edge:.6g} to {end:.6g} s")
    final = np.interp(end, time, value)
    window = (time >= edge) & (time <= end - 1e-9)
    t = time[window]
    error = np.abs(value[window] - final)
    if len(t) < 2:
        raise BenchError("no wave points inside the settling window")
    if error[0] <= band:
        raise BenchError(f"the output starts inside the band at {edge:.6g} s, so no step was seen")
    outside = np.where(error > band)[0]
    last = outside[-1]
    if last + 1 >= len(t):
        raise BenchError("the output never settles inside the band")
    leave = t[last] + (error[last] - band) * (t[last + 1] - t[last]) / (error[last] - error[last + 1])
    return leave - edge, final


def step_settling(time, value, clock, supply):
    """(worst, up, down) settling times of the settle row's two long holds."""
    edges = crossings(time, clock, supply / 2, True)
    long_edges = [edge for edge, after in zip(edges, list(edges[1:]) + [math.inf])
                  if after - edge > FINAL_DELAY and time[-1] >= edge + FINAL_DELAY]
    if len(long_edges) != 2:
        raise BenchError(f"{len(long_edges)} long holds in the wave, expected two")
    up, final_up = settling_time(time, value, long_edges[0])
    down, final_down = settling_time(time, value, long_edges[1])
    if not final_up > 0 > final_down:
        raise BenchError(f"the long holds end at {final_up:.4g} and {final_down:.4g} V, not up then down")
    return max(up, down), up, down, long_edges


def track_jumps(time, value, vin, clock, supply):
    """(held, jump, kick) of each track: the output held 1 ns before the hold ends,
    the plate jump (input minus held output) and the output's move by the next hold."""
    edges = crossings(time, clock, supply / 2, True)
    if len(edges) < TRACK_COUNT:
        raise BenchError(f"{len(edges)} holds in the block wave, expected {TRACK_COUNT}")
    rows = []
    for edge in edges[:TRACK_COUNT]:
        held = np.interp(edge - PERIOD + SAMPLE_DELAY, time, value) if edge > PERIOD else value[0]
        jump = np.interp(edge - PERIOD / 2, time, vin) - held
        rows.append((held, jump, np.interp(edge, time, value) - held))
    return np.array(rows)


def fit_track(rows):
    """(held, jump, cubic) coefficients of kick = a held + b jump + c jump^3."""
    basis = np.column_stack([rows[:, 0], rows[:, 1], rows[:, 1] ** 3])
    if np.linalg.matrix_rank(basis) < 3:
        raise BenchError("the track samples do not spread enough to fit the track phase")
    coefficients, *_ = np.linalg.lstsq(basis, rows[:, 2], rcond=None)
    return coefficients


def slew_rates(time, value, start, stop, window=1e-9):
    """(rise, fall) in V/s: the steepest secant over window, each way, between start and stop."""
    grid = np.arange(start, stop, window / 20)
    level = np.interp(grid, time, value)
    slope = (level[20:] - level[:-20]) / window
    rise, fall = slope.max(), -slope.min()
    if not (rise > 0 and fall > 0):
        raise BenchError("the slew test did not move the output both ways")
    return rise, fall


def flip_delay(time, clock, switch, supply):
    """Mean delay from ck2 rising to ph2 rising, both at half the supply."""
    clock_edges = crossings(time, clock, supply / 2, True)
    switch_edges = crossings(time, switch, supply / 2, True)
    delays = [switch_edges[switch_edges > edge][0] - edge for edge in clock_edges
              if np.any(switch_edges > edge)]
    if not delays or not all(0 < delay < 5e-9 for delay in delays):
        raise BenchError("no ph2 edge follows each ck2 edge within 5 ns")
    return float(np.mean(delays))


# ------------------------------------------------------------------------------
# Closed-loop fit
# ------------------------------------------------------------------------------

def rational(coefficients, s):
    """K N(s) / D(s) with N = 1 + b1 s + b2 s^2 and D = 1 + a1 s + a2 s^2 + a3 s^3."""
    gain, b1, b2, a1, a2, a3 = coefficients
    return gain * (1 + b1 * s + b2 * s ** 2) / (1 + a1 * s + a2 * s ** 2 + a3 * s ** 3)


def fit_closed_loop(frequency, response, low=FIT_LOW, high=FIT_HIGH, tolerance=FIT_TOLERANCE):
    """Poles and zeros (rad/ns) of a three-pole, two-zero fit of a closed-loop response.

    A linear start (Levy) is refined by weighted iterations and a least-squares
    fit of the relative error, which must end within tolerance (rms). The DC
    gain is fitted too and left out of the result, because the model takes its
    gain error from the DC gain and the feedback factor.
    """
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 10:
        raise BenchError("fewer than ten points in the fit range")
    s = 2j * np.pi * frequency[keep] * 1e-9
    target = response[keep]

    # Unknowns K, K b1, K b2, a1, a2, a3 of K N = H D, linear in each
    weight = np.ones(len(s))
    for _ in range(8):
        rows = np.column_stack([np.ones(len(s)), s, s ** 2, -target * s, -target * s ** 2, -target * s ** 3])
        rows = rows * weight[:, None]
        right = target * weight
        solution, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                       np.concatenate([right.real, right.imag]), rcond=None)
        gain = solution[0]
        start = np.array([gain, solution[1] / gain, solution[2] / gain, *solution[3:]])
        weight = 1 / np.abs(1 + start[3] * s + start[4] * s ** 2 + start[5] * s ** 3)

    def residual(values):
        error = rational(values, s) / target - 1
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, start, method="lm", max_nfev=4000)
    if not result.success:
        raise BenchError(f"the closed-loop fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(np.abs(rational(result.x, s) / target - 1) ** 2)))
    if not rms <= tolerance:
        raise BenchError(f"the closed-loop fit leaves {100 * rms:.2f} % rms error, more than {100 * tolerance:.1f} %")
    _, b1, b2, a1, a2, a3 = result.x
    poles = np.roots([a3, a2, a1, 1])
    zeros = np.roots([b2, b1, 1])
    if len(poles) != 3 or len(zeros) != 2:
        raise BenchError("the closed-loop fit lost a pole or a zero")
    if np.any(poles.real >= 0):
        raise BenchError(f"the closed-loop fit has a pole in the right half-plane: {poles}")
    return sort_roots(poles), sort_roots(zeros), rms


def sort_roots(roots):
    """Real roots first, then the upper member of each conjugate pair before its mirror."""
    roots = np.array([complex(root.real, 0.0) if abs(root.imag) < 1e-9 * abs(root) else root for root in roots])
    return sorted(roots, key=lambda root: (abs(root.imag) > 0, abs(root), -root.imag))


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

SETTLE_WAVE = "model_settle_wave.txt"
SAMPLES_FILE = "model_samples.txt"


def run_model(folder, parameters, record=0, step=0.01):
    """Compile and run the model testbench in folder; return the vvp output."""
    overrides = [f"-Psutor_sh_tb.{name}={value!r}" for name, value in parameters.items()]
    if any("np." in word for word in overrides):
        raise BenchError("a model parameter is not a plain number")
    overrides += [f"-Psutor_sh_tb.record={record}", f"-Psutor_sh_tb.step={step!r}"]
    if record:
        overrides += [f"-Psutor_sh_tb.record_bin={RECORD_BIN}", f"-Psutor_sh_tb.skip={RECORD_SKIP}",
                      f"-Psutor_sh_tb.amplitude={RECORD_AMPLITUDE!r}"]
    image = Path(folder).resolve() / ("model_record.vvp" if record else "model_settle.vvp")
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", "sutor_sh_tb", *overrides,
                       str(MODEL_BENCH), str(MODEL_SOURCE)]
    done = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog exited {done.returncode}: {done.stderr.strip()[:2000]}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise BenchError(f"vvp exited {done.returncode} without finishing: {done.stderr.strip()[:2000]}")
    check_received(done.stdout, parameters)
    return done.stdout


def check_received(output, parameters):
    """Every parameter as the testbench printed it, because iverilog ignores an
    override that it cannot read and keeps the default."""
    received = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "parameter" and words[2] == "=":
            received[words[1]] = float(words[3])
    for name, value in parameters.items():
        if name not in received:
            raise BenchError(f"the model testbench did not print parameter {name}")
        if not math.isclose(received[name], value, rel_tol=1e-9, abs_tol=1e-15):
            raise BenchError(f"the model received {name} = {received[name]!r}, not {value!r}")


def model_parameters(track, delay, slew, poles, zeros, gain_error, offset, noise):
    """Module parameters of sutor_sh, in V, ns and rad/ns."""
    parameters = {"track_held": float(track[0]), "track_jump": float(track[1]),
                  "track_cubic": float(track[2]), "delay": float(delay) * 1e9,
                  "slew_rise": float(slew[0]) * 1e-9, "slew_fall": float(slew[1]) * 1e-9}
    for number, pole in enumerate(poles, start=1):
        parameters[f"pole{number}_re"] = float(pole.real)
        parameters[f"pole{number}_im"] = float(pole.imag)
    for number, zero in enumerate(zeros, start=1):
        parameters[f"zero{number}_re"] = float(zero.real)
        parameters[f"zero{number}_im"] = float(zero.imag)
    parameters.update({"gain_error": float(gain_error), "offset": float(offset),
                       "noise_rms": float(noise), "noise_seed": 1})
    return parameters


def write_parameters(path, parameters):
    with open(path, "w") as file:
        file.write("# Generated by benches/model.py: module parameters of sutor_sh (V, ns, rad/ns)\n")
        for name, value in parameters.items():
            file.write(f"{name:<12} {value!r}\n")


# ------------------------------------------------------------------------------
# Spectrum of the 4096-point record
# ------------------------------------------------------------------------------

def record_figures(path):
    """(sfdr_db, sndr_db, noise_floor_db, spur_bin, spectrum in dBc) of the held samples."""
    data = read_single_column(path)
    if len(data) != RECORD + RECORD_SKIP:
        raise BenchError(f"{path}: {len(data)} held samples, expected {RECORD + RECORD_SKIP}")
    held = data[RECORD_SKIP:]
    try:
        sfdr_db, spur = spectrum.sfdr(held, RECORD_BIN)
        sndr_db = spectrum.sndr(held, RECORD_BIN)
        floor_db = spectrum.noise_floor(held, RECORD_BIN)
    except spectrum.WaveError as error:
        raise BenchError(f"{path}: {error}") from None
    return sfdr_db, sndr_db, floor_db, spur, spectrum.spectrum_dbc(held, RECORD_BIN)


def read_single_column(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        try:
            value = float(line)
        except ValueError:
            raise BenchError(f"{path}, line {number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}, line {number}: not a finite number")
        values.append(value)
    return np.array(values)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

CELLS = ("sh_ota", "sh_bias", "sh_cmfb", "sh_flip", "sh_testmux", "sh_ctrl")
BLOCK_FIGURES = ("op_check_mv", "outp_settled", "outn_settled", "pm_deg", "gain_db",
                 "open_1meg_db", "vn_uvrms", "hold_uvrms", "sampled_uvrms")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])


def corner_supplies(analog, logic):
    """Parameter lines that set the corner's supplies after the benches' own defaults."""
    return [f".param vdd={analog:.6g}", f".param vddd={logic:.6g}"]


def check_supply(read, expected, source):
    if abs(read - expected) > 1e-3:
        raise BenchError(f"{source}: the supply reads {read:.4f} V, not the corner's {expected:.4f} V")


def block_parameters(folder, header, netlist, cells, analog, supply):
    text = block_deck(header, netlist, cells, corner_supplies(analog, supply))
    log = run_ngspice(folder, "model_blocks", text)
    values = figures(log)
    (block_supply,) = need(values, ("block_supply",), "model_blocks.log")
    check_supply(block_supply, analog, "model_blocks.log")
    (op_check, outp, outn, pm, gain_db, open_1meg_db, noise_uv, hold_uv, sampled_uv) = need(
        values, BLOCK_FIGURES, "model_blocks.log")

    wave = read_columns(folder / TRACK_FILE, 5)
    time, vdiff, vin, clock, switch = wave.T
    track = fit_track(track_jumps(time, vdiff, vin, clock, supply))
    slew = slew_rates(time, vdiff, SLEW_TIMES[0] - 2e-9, SLEW_TIMES[1] + 12e-9)
    delay = flip_delay(time, clock, switch, supply)

    loop = read_columns(folder / LOOP_FILE, 3)
    frequency, gain = loop[:, 0], loop[:, 1] + 1j * loop[:, 2]
    poles, zeros, rms = fit_closed_loop(frequency, gain / (1 + gain))
    loop_1meg = abs(np.interp(1e6, frequency, gain.real) + 1j * np.interp(1e6, frequency, gain.imag))
    beta = loop_1meg / 10 ** (open_1meg_db / 20)
    if not 0.5 < beta < 1.0:
        raise BenchError(f"feedback factor {beta:.3f} from the loop gain over the open-loop gain at 1 MHz")
    gain_error = 1 / (1 + 10 ** (gain_db / 20) * beta)

    return {
        "values": values, "track": track, "slew": slew, "delay": delay, "poles": poles,
        "zeros": zeros, "fit_rms": rms, "beta": beta, "gain_error": gain_error,
        "offset": outp - outn, "noise": noise_uv * 1e-6,
    }


def transistor_settling(folder, header, netlist, cells, analog, supply):
    log = run_ngspice(folder, "model_settle", settle_deck(header, netlist, cells, corner_supplies(analog, supply)))
    (printed, read_supply) = need(figures(log), ("t_settle_ns", "supply"), "model_settle.log")
    check_supply(read_supply, supply, "model_settle.log")
    wave = read_columns(folder / TRANSISTOR_FILE, 3)
    time, vdiff, clock = wave.T
    worst, up, down, edges = step_settling(time, vdiff, clock, supply)
    if abs(worst * 1e9 - printed) > 0.05:
        raise BenchError(f"the settling time read from the wave ({worst * 1e9:.3f} ns) is not the "
                         f"deck's ({printed:.3f} ns)")
    return printed * 1e-9, up, down, edges, time, vdiff


def model_settling(folder, parameters):
    run_model(folder, parameters)
    wave = read_columns(folder / SETTLE_WAVE, 3)
    time, vout, clock = wave[:, 0] * 1e-9, wave[:, 1], wave[:, 2]
    worst, up, down, edges = step_settling(time, vout, clock, 1.0)
    return worst, up, down, edges, time, vout


def write_settle_plot(path, model_run, transistor_run):
    """Model and transistor outputs from 2 ns before to 40 ns after the worst step's edge."""
    _, model_up, model_down, model_edges, model_time, model_out = model_run
    _, up, down, edges, time, vdiff = transistor_run
    step = 0 if up >= down else 1
    grid = np.arange(-2e-9, 40e-9 + 1e-12, 0.02e-9)
    model_wave = np.interp(model_edges[step] + grid, model_time, model_out)
    transistor_wave = np.interp(edges[step] + grid, time, vdiff)
    with open(path, "w") as file:
        file.write("# Generated by benches/model.py: differential output around the worst step, "
                   "time from the 50 % point of ck2\n")
        file.write("time_ns model_v transistor_v\n")
        for t, m, v in zip(grid, model_wave, transistor_wave):
            file.write(f"{t * 1e9:.3f} {m:.7f} {v:.7f}\n")


def write_spectrum_plot(path, spectrum_db):
    with open(path, "w") as file:
        file.write(f"# Generated by benches/model.py: {RECORD}-point spectrum of the model's held "
                   f"samples, bin {RECORD_BIN}, dB relative to the fundamental\n")
        file.write("bin db\n")
        for number, level in enumerate(spectrum_db):
            file.write(f"{number} {level:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Real-number model against the transistors at one corner.")
    parser.parse_args(argv)
    try:
        header, netlist, folder, analog, supply = environment()
        cells = netlist_cells(netlist)
        absent = [cell for cell in CELLS if cell not in cells]
        if absent:
            raise BenchError(f"the signoff netlist lacks {', '.join(absent)}")

        blocks = block_parameters(folder, header, netlist, cells, analog, supply)
        parameters = model_parameters(blocks["track"], blocks["delay"], blocks["slew"], blocks["poles"],
                                      blocks["zeros"], blocks["gain_error"], blocks["offset"], blocks["noise"])
        write_parameters(folder / "model_parameters.txt", parameters)

        transistor_run = transistor_settling(folder, header, netlist, cells, analog, supply)
        model_run = model_settling(folder, parameters)
        write_settle_plot(folder / "model_settle.txt", model_run, transistor_run)

        run_model(folder, parameters, record=RECORD, step=0.1)
        sfdr_db, sndr_db, floor_db, spur, spectrum_db = record_figures(folder / SAMPLES_FILE)
        write_spectrum_plot(folder / "model_spectrum.txt", spectrum_db)
    except BenchError as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1

    transistor = transistor_run[0]
    model = model_run[0]
    print(f"settle_error_pct = {100 * abs(model - transistor) / transistor:.3f}")
    print(f"t_settle_ns = {model * 1e9:.3f}")
    print(f"t_up_ns = {model_run[1] * 1e9:.3f}")
    print(f"t_down_ns = {model_run[2] * 1e9:.3f}")
    print(f"transistor_t_settle_ns = {transistor * 1e9:.3f}")
    print(f"transistor_t_up_ns = {transistor_run[1] * 1e9:.3f}")
    print(f"transistor_t_down_ns = {transistor_run[2] * 1e9:.3f}")

    # Spectrum figures are dB relative to the fundamental; the noise floor is the
    # mean of one bin (dBc per bin) of the 4096-point record
    print(f"sfdr_db = {sfdr_db:.3f}")
    print(f"spur_bin = {spur}")
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"noise_floor_db = {floor_db:.3f}")

    # Model parameters from the block benches
    rise, fall = blocks["slew"]
    print(f"slew_rise_v_per_us = {rise * 1e-6:.2f}")
    print(f"slew_fall_v_per_us = {fall * 1e-6:.2f}")
    print(f"delay_ns = {blocks['delay'] * 1e9:.4f}")
    for number, pole in enumerate(blocks["poles"], start=1):
        print(f"pole{number}_re_mhz = {pole.real / (2 * math.pi) * 1e3:.2f}")
        print(f"pole{number}_im_mhz = {pole.imag / (2 * math.pi) * 1e3:.2f}")
    for number, zero in enumerate(blocks["zeros"], start=1):
        print(f"zero{number}_re_mhz = {zero.real / (2 * math.pi) * 1e3:.2f}")
        print(f"zero{number}_im_mhz = {zero.imag / (2 * math.pi) * 1e3:.2f}")
    print(f"fit_rms_pct = {100 * blocks['fit_rms']:.3f}")
    print(f"dc_gain_db = {blocks['values']['gain_db']:.3f}")
    print(f"beta = {blocks['beta']:.4f}")
    print(f"gain_error_ppm = {1e6 * blocks['gain_error']:.2f}")
    print(f"offset_mv = {1e3 * blocks['offset']:.4f}")
    print(f"noise_uvrms = {1e6 * blocks['noise']:.2f}")
    print(f"track_held = {blocks['track'][0]:.5f}")
    print(f"track_jump = {blocks['track'][1]:.5f}")
    print(f"track_cubic = {blocks['track'][2]:.5f}")
    print(f"block_op_check_mv = {blocks['values']['op_check_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
