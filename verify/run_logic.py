#!/usr/bin/env python3
# ==============================================================================
# run_logic.py         Compile and run the logic benches in Icarus
# ==============================================================================
"""Run the self-checking bench or the reset test of sh_ctrl and echo its figures."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VERIFY = ROOT / "verify"
RTL = ROOT / "rtl" / "sh_ctrl.sv"
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

# ------------------------------------------------------------------------------
# Benches and their figures
# ------------------------------------------------------------------------------

BENCHES = {
    "bench": (VERIFY / "sh_ctrl_bench.sv", [VERIFY / "sh_ctrl_model.sv"], "failures"),
    "reset": (VERIFY / "sh_ctrl_reset.sv", [], "unknown_outputs"),
}

TIME_LIMIT_NS = 200000
WALL_LIMIT_S = 600

# Harmless lines of every compile of the kit's cell models
KNOWN_NOISE = (
    "sorry: ifnone with an edge-sensitive path is not supported",
    "warning: Timing checks are not supported",
)

# ------------------------------------------------------------------------------
# Cell delays
# ------------------------------------------------------------------------------

# Rise and fall delays (ns) from the kit's typical Liberty (1.2 V, 25 C) at a
# 0.1 ns input transition and each cell's load in sh_ctrl (the output buffers
# at 0.3 pF). The delay cell is what makes ph1e lead ph1, so the bench needs
# delays and not the zero delays of the cell models.
DELAYS = {
    "sg13g2_lgcp_1":        ("CLK", "GCLK", 0.12, 0.11),
    "sg13g2_dlygate4sd3_1": ("A",   "X",    0.40, 0.41),
    "sg13g2_buf_4":         ("A",   "X",    0.15, 0.13),
    "sg13g2_inv_8":         ("A",   "Y",    0.04, 0.04),
    "sg13g2_buf_16":        ("A",   "X",    0.15, 0.15),
}

INSTANCES = [("gate_ck1", "sg13g2_lgcp_1"), ("gate_ck2", "sg13g2_lgcp_1"),
             ("delay_ph1", "sg13g2_dlygate4sd3_1")]
DRIVER = [("split", "sg13g2_buf_4"), ("true_out", "sg13g2_buf_16"),
          ("invert", "sg13g2_inv_8"), ("comp_out", "sg13g2_buf_16")]
for output in ("ph1e", "ph1", "ph2", "cp1", "cp2", "tmu", "tmo", "tmb"):
    INSTANCES += [(f"drive_{output}.{name}", cell) for name, cell in DRIVER]


class RunError(Exception):
    pass


def write_sdf(path):
    lines = ['(DELAYFILE', '  (SDFVERSION "3.0")', '  (DESIGN "sh_ctrl")',
             '  (DIVIDER .)', '  (TIMESCALE 1ns)']
    for instance, cell in INSTANCES:
        pin_in, pin_out, rise, fall = DELAYS[cell]
        lines.append(f'  (CELL (CELLTYPE "{cell}") (INSTANCE {instance})')
        lines.append(f'    (DELAY (ABSOLUTE (IOPATH {pin_in} {pin_out} ({rise:.2f}) ({fall:.2f})))))')
    lines.append(')')
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Compile, run, read
# ------------------------------------------------------------------------------

def cell_models():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk) / CELLS
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise RunError(f"missing cell model {model}")
    return models


def quiet(text):
    return "\n".join(line for line in text.splitlines()
                     if line.strip() and not any(known in line for known in KNOWN_NOISE))


def compile_bench(sources, output):
    command = ["iverilog", "-g2012", "-gspecify", "-o", str(output)] + [str(s) for s in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=WALL_LIMIT_S)
    except FileNotFoundError:
        raise RunError("iverilog is not installed")
    messages = quiet(result.stdout + result.stderr)
    if messages:
        print(messages)
    if result.returncode != 0:
        raise RunError(f"compile failed (iverilog exit {result.returncode})")


def run_bench(simulation, folder, sdf, time_limit_ns):
    command = ["vvp", "-n", str(simulation), f"+sdf={sdf}", f"+time_limit_ns={time_limit_ns}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder,
                                timeout=WALL_LIMIT_S)
    except FileNotFoundError:
        raise RunError("vvp is not installed")
    except subprocess.TimeoutExpired:
        raise RunError(f"vvp still running after {WALL_LIMIT_S} s")
    return result.returncode, result.stdout + result.stderr


def read_figure(text, figure, returncode):
    if returncode != 0:
        raise RunError(f"vvp exit {returncode}")
    for line in text.splitlines():
        if re.search(r"\b(ERROR|SDF WARNING|SDF ERROR)\b", line) or "time limit" in line:
            raise RunError(f"simulation stopped: {line.strip()}")
    values = re.findall(rf"^\s*{figure}\s*=\s*(\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise RunError(f"{figure} printed {len(values)} times, expected once")
    return int(values[0])


def run(name, folder, rtl=RTL, bench=None, time_limit_ns=TIME_LIMIT_NS):
    default_bench, helpers, figure = BENCHES[name]
    bench = Path(bench) if bench else default_bench
    folder = Path(folder).resolve()
    simulation = folder / f"{name}.vvp"
    sdf = folder / "sh_ctrl_typ.sdf"
    write_sdf(sdf)

    compile_bench([bench] + helpers + [rtl] + cell_models(), simulation)
    returncode, text = run_bench(simulation, folder, sdf.resolve(), time_limit_ns)
    (folder / f"{name}.log").write_text(text)

    for line in text.splitlines():
        if line.startswith(("fail at", "failed ", "ck1 periods")):
            print(line)
    value = read_figure(text, figure, returncode)
    print(f"{figure} = {value}")
    return value


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("which", choices=["bench", "reset", "all"])
    parser.add_argument("--rtl", default=str(RTL), help="sh_ctrl source to test")
    parser.add_argument("--bench", help="another bench in place of the usual one")
    parser.add_argument("--time-limit-ns", type=int, default=TIME_LIMIT_NS)
    args = parser.parse_args(argv)

    names = ["bench", "reset"] if args.which == "all" else [args.which]
    work = os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            for name in names:
                run(name, work, Path(args.rtl), args.bench, args.time_limit_ns)
        else:
            with tempfile.TemporaryDirectory() as folder:
                for name in names:
                    run(name, folder, Path(args.rtl), args.bench, args.time_limit_ns)
    except RunError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
