#!/usr/bin/env python3
# ==============================================================================
# compare_netlists.py  Routed sh_ctrl against ip/sh_ctrl.spice in Yosys
# ==============================================================================
"""Prove the routed sh_ctrl netlist equivalent to ip/sh_ctrl.spice."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
import build_logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "ip" / "sh_ctrl.spice"
ROUTED = Path("build/flow/results/ihp-sg13g2/sh_ctrl/base/6_final.v")

STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"

SUPPLIES = ("VDD", "VSS")
BUSES = {"tm0": "tm[0]", "tm1": "tm[1]"}
INPUTS = ("ck1", "ck2", "rst_n")
FLIP_FLOP = re.compile(r"^sg13g2_s?df")
SEQUENCE = 8

# reset_sync_n is the RTL's own name for reset_pipe[1]
ALIASES = {"reset_sync_n": "reset_pipe1"}

# Liberty gives the gating cell as a statetable, which Yosys cannot read, so it
# is modelled as in the kit's Verilog view: a latch open while CLK is low,
# ANDed with CLK.
GATING_MODEL = """\
module sg13g2_lgcp_1 (output GCLK, input CLK, input GATE);
  reg enable;
  always @* if (!CLK) enable = GATE;
  assign GCLK = CLK & enable;
endmodule
"""


class CompareError(Exception):
    pass


# ------------------------------------------------------------------------------
# Register names
# ------------------------------------------------------------------------------

def register_name(name):
    """One name for a register in both netlists (mode[0], mode0 -> q_mode_0)."""
    name = re.sub(r"\$_DFF.*$", "", name)
    name = ALIASES.get(name, name)
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    name = re.sub(r"(?<=[a-z])(\d+)$", r"_\1", name)
    return "q_" + name


# ------------------------------------------------------------------------------
# SPICE netlist as Verilog
# ------------------------------------------------------------------------------

def read_kit_pins(text):
    try:
        return build_logic.read_kit_pins(text)
    except build_logic.BuildError as error:
        raise CompareError(str(error)) from None


def spice_to_verilog(text, kit_pins, supplies=("vddd", "vss")):
    joined = re.sub(r"\n\+", " ", text)
    ports = None
    instances = []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [port for port in words[2:] if port not in supplies]
        elif words[0][0] in "Xx":
            instances.append(words)
    if ports is None or not instances:
        raise CompareError("the SPICE netlist holds no .subckt with instances")

    # Flip-flop outputs take the shared register names
    renames = dict(BUSES)
    for words in instances:
        cell = words[-1]
        if cell not in kit_pins:
            raise CompareError(f"{words[0]} is {cell}, which is not a kit cell")
        if FLIP_FLOP.match(cell):
            output = words[1 + kit_pins[cell].index("Q")]
            renames[output] = register_name(output)

    lines = []
    nets = set()
    for words in instances:
        cell = words[-1]
        pins = kit_pins[cell]
        if len(words) - 2 != len(pins):
            raise CompareError(f"{words[0]} has {len(words) - 2} terminals, {cell} has {len(pins)}")
        connections = []
        for pin, net in zip(pins, words[1:-1]):
            if pin in SUPPLIES:
                continue
            net = renames.get(net, net)
            nets.add(net)
            connections.append(f".{pin}({net})")
        lines.append(f"  {cell} {words[0][1:]} ({', '.join(connections)});")

    scalars = [port for port in ports if port not in BUSES]
    header = [f"module sh_ctrl ({', '.join(scalars)}, tm);", "  input [1:0] tm;"]
    for port in scalars:
        header.append(f"  {'input' if port in INPUTS else 'output'} {port};")
    wires = sorted(net for net in nets if net not in scalars and not net.startswith("tm["))
    header += [f"  wire {net};" for net in wires]
    return "\n".join(header + lines + ["endmodule"]) + "\n"


# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------

ROUTED_REGISTER = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(([^;]*)\);", re.MULTILINE)


def routed_renames(text):
    """Yosys rename commands that give the routed flip-flop outputs the shared names."""
    commands = []
    for cell, name, body in ROUTED_REGISTER.findall(text):
        if not FLIP_FLOP.match(cell):
            continue
        output = re.search(r"\.Q\((\\\S+|\w+)\s*\)", body)
        if not output:
            raise CompareError(f"flip-flop {name} has no Q connection")
        name = name[1:] if name.startswith("\\") else name
        commands.append(f"rename {output.group(1)} {register_name(name)}")
    if not commands:
        raise CompareError("no flip-flops in the routed netlist")
    return commands


# ------------------------------------------------------------------------------
# Yosys
# ------------------------------------------------------------------------------

def yosys_script(liberty, gating, spice_verilog, routed, renames):
    return "\n".join([
        f"read_verilog {gating}",
        f"read_liberty -ignore_redef -ignore_miss_func {liberty}",
        f"read_verilog {spice_verilog}",
        "rename sh_ctrl spice",
        f"read_verilog {routed}",
        "rename sh_ctrl routed",
        "cd routed",
        *renames,
        "cd ..",
        "hierarchy -check",
        "flatten",
        "proc",
        "opt_clean",
        "async2sync",
        "equiv_make spice routed equiv",
        "hierarchy -top equiv",
        f"equiv_simple -seq {SEQUENCE}",
        f"equiv_induct -seq {SEQUENCE}",
        "equiv_status -assert",
    ]) + "\n"


def compare(spice_text, routed_path, pdk_root):
    kit_pins = read_kit_pins((pdk_root / KIT_SPICE).read_text())
    try:
        routed_text = Path(routed_path).read_text()
    except OSError as error:
        raise CompareError(f"routed netlist missing: {routed_path}") from error
    renames = routed_renames(routed_text)
    spice_verilog = spice_to_verilog(spice_text, kit_pins)
    spice_cells = re.findall(r"^  (sg13g2_\w+) ", spice_verilog, re.MULTILINE)
    if len(renames) != sum(1 for cell in spice_cells if FLIP_FLOP.match(cell)):
        raise CompareError("the two netlists hold different numbers of flip-flops")

    with tempfile.TemporaryDirectory(prefix="sh_ctrl_equiv_", dir="/tmp") as work:
        work = Path(work)
        (work / "gating.v").write_text(GATING_MODEL)
        (work / "spice.v").write_text(spice_verilog)
        (work / "equiv.ys").write_text(yosys_script(
            pdk_root / LIBERTY, work / "gating.v", work / "spice.v",
            Path(routed_path).resolve(), renames))
        try:
            result = subprocess.run(["yosys", "-q", "-l", str(work / "equiv.log"), "-s", "equiv.ys"],
                                    capture_output=True, text=True, cwd=work,
                                    env=dict(os.environ, TMPDIR="/tmp"))
        except OSError as error:
            raise CompareError(f"yosys did not start: {error}") from error
        log = (work / "equiv.log").read_text(errors="replace") if (work / "equiv.log").exists() else ""

    status = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", log)
    if result.returncode != 0 or not status or status.group(2) != "0":
        lines = [line for line in log.splitlines() if "Unproven" in line or "ERROR" in line]
        raise CompareError("the netlists are not proven equivalent:\n"
                           + "\n".join(lines[-20:] or (result.stderr or result.stdout).splitlines()[-20:]))
    return int(status.group(1)), len(renames)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path, default=SPICE)
    parser.add_argument("--routed", type=Path, default=ROUTED)
    args = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CompareError("PDK_ROOT is not set")
        try:
            spice_text = args.spice.read_text()
        except OSError as error:
            raise CompareError(f"SPICE netlist missing: {args.spice}") from error
        proven, registers = compare(spice_text, args.routed, Path(pdk_root))
    except CompareError as error:
        print(f"compare_netlists: {error}", file=sys.stderr)
        return 1

    print(f"compare_netlists: equivalent, {proven} points proven with {registers} flip-flops paired")
    return 0


if __name__ == "__main__":
    sys.exit(main())
