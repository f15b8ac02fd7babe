#!/usr/bin/env python3
# ==============================================================================
# run_flow.py          sh_ctrl through the stock ORFS flow
# ==============================================================================
"""Run sh_ctrl through the stock OpenROAD flow and print its figures."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sh_ctrl"
VARIANT = "base"

# reset_pipe (2), tm_meta, tm_sync and mode (2 each)
EXPECTED_FLIP_FLOPS = 8

DRIVERS = ["ph1e", "ph1", "ph2", "cp1", "cp2", "tmu", "tmo", "tmb"]
DRIVER_CELLS = {
    "split":    "sg13g2_buf_4",
    "true_out": "sg13g2_buf_16",
    "invert":   "sg13g2_inv_8",
    "comp_out": "sg13g2_buf_16",
}
HAND_CELLS = {
    "delay_ph1": "sg13g2_dlygate4sd3_1",
    "gate_ck1":  "sg13g2_lgcp_1",
    "gate_ck2":  "sg13g2_lgcp_1",
    **{f"drive_{driver}.{part}": cell
       for driver in DRIVERS for part, cell in DRIVER_CELLS.items()},
}

FIGURES = [
    ("route_violations", "5_2_route.json",  "detailedroute__route__drc_errors"),
    ("setup_slack_ns",   "6_report.json",   "finish__timing__setup__ws"),
    ("hold_slack_ns",    "6_report.json",   "finish__timing__hold__ws"),
]


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {name: Path(work) / name / tail for name in ("logs", "reports", "results")}


def clear_work(work):
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(Path(work) / name, ignore_errors=True)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_make(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set or holds no Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={Path(work).resolve()}",
               f"NUM_CORES={cores}"]
    log_path = Path(work) / "flow.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"make did not start: {error}") from error
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"the flow stopped (make exit {result.returncode}), "
                        f"see {log_path}:\n" + "\n".join(tail))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_metrics(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"report missing: {path}") from error
    except ValueError as error:
        raise FlowError(f"report garbled: {path} ({error})") from error
    if not isinstance(data, dict):
        raise FlowError(f"report garbled: {path} holds no metrics table")
    return data


def read_figures(log_dir):
    """The three figures from the route and final reports (slacks in ns)."""
    figures = {}
    cache = {}
    for name, report, key in FIGURES:
        if report not in cache:
            cache[report] = read_metrics(Path(log_dir) / report)
        value = cache[report].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{report}: {key} is missing or not a number ({value!r})")
        figures[name] = value

    violations = figures["route_violations"]
    if violations < 0 or violations != int(violations):
        raise FlowError(f"route violations are not a count ({violations!r})")
    figures["route_violations"] = int(violations)
    return figures


# ------------------------------------------------------------------------------
# Netlist checks
# ------------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", re.MULTILINE)


def netlist_cells(text):
    cells = {}
    for cell, name in INSTANCE.findall(text):
        cells[name[1:] if name.startswith("\\") else name] = cell
    return cells


def check_hand_cells(netlist_path):
    try:
        cells = netlist_cells(Path(netlist_path).read_text())
    except OSError as error:
        raise FlowError(f"final netlist missing: {netlist_path}") from error
    if not cells:
        raise FlowError(f"no kit cell instances in {netlist_path}")
    problems = []
    for name, cell in HAND_CELLS.items():
        if name not in cells:
            problems.append(f"{name} is gone")
        elif cells[name] != cell:
            problems.append(f"{name} is {cells[name]}, not {cell}")
    if problems:
        raise FlowError("hand-placed cells changed in the final netlist: " + "; ".join(problems))
    return len(HAND_CELLS)


STAT_LINE = re.compile(r"^\s*(\d+)\s+(?:[\d.]+\s+)?(sg13g2_\w+)\s*$", re.MULTILINE)
FLIP_FLOP = re.compile(r"^sg13g2_s?df")


def count_flip_flops(stat_path):
    try:
        text = Path(stat_path).read_text()
    except OSError as error:
        raise FlowError(f"synthesis statistics missing: {stat_path}") from error
    counts = STAT_LINE.findall(text)
    if not counts:
        raise FlowError(f"no cell counts in {stat_path}")
    return sum(int(count) for count, cell in counts if FLIP_FLOP.match(cell))


def check_flip_flops(stat_path, expected=EXPECTED_FLIP_FLOPS):
    found = count_flip_flops(stat_path)
    if found != expected:
        raise FlowError(f"synthesis made {found} flip-flops, the RTL has {expected}")
    return found


# ------------------------------------------------------------------------------
# Supply pins
# ------------------------------------------------------------------------------

SUPPLY_COUNT = re.compile(r"^open_supply_pins = (\d+)$", re.MULTILINE)


def read_supply_report(text):
    counts = SUPPLY_COUNT.findall(text)
    if len(counts) != 1:
        raise FlowError("the supply check printed no count of open supply pins")
    if int(counts[0]) != 0:
        pins = [line for line in text.splitlines() if line.startswith("open supply pin")]
        raise FlowError(f"{counts[0]} supply pins are off VDD and VSS: " + "; ".join(pins[:6]))
    return 0


def check_supplies(odb_path):
    if not Path(odb_path).is_file():
        raise FlowError(f"final database missing: {odb_path}")
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW_DIR / "check_supplies.tcl")],
                                capture_output=True, text=True,
                                env=dict(os.environ, FINAL_ODB=str(Path(odb_path).resolve())))
    except OSError as error:
        raise FlowError(f"openroad did not start: {error}") from error
    if result.returncode != 0:
        raise FlowError("the supply check failed:\n" + (result.stdout + result.stderr)[-2000:])
    return read_supply_report(result.stdout)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def judge(work):
    folders = run_folders(work)
    check_flip_flops(folders["reports"] / "synth_stat.txt")
    check_hand_cells(folders["results"] / "6_final.v")
    check_supplies(folders["results"] / "6_final.odb")
    return read_figures(folders["logs"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=Path("build/flow"),
                        help="the flow's run folder")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args(argv)

    try:
        if not args.reports_only:
            args.work.mkdir(parents=True, exist_ok=True)
            clear_work(args.work)
            run_make(args.work, args.cores)
        figures = judge(args.work)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
