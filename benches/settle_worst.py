#!/usr/bin/env python3
# ==============================================================================
# settle_worst.py      Settling at the fixed-seed sample of largest offset
# ==============================================================================
"""Run the settle bench at the mismatch sample with the largest offset.

The offset bench runs its fixed-seed samples at each corner. The sample whose
internal offset is largest in magnitude carries the largest track-phase drift,
so the settle bench is run again on that sample's mismatch draw.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/settle_worst.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SAMPLES = 20

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------
def read_figure(log, name):
    """The last value printed as `name = number` in a run log."""
    if not log.is_file():
        raise RunError(f"{log}: no run log")
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise RunError(f"{log}: unreadable {name}: {match.group(2)!r}") from None
    if not values:
        raise RunError(f"{log}: no {name} printed")
    return values[-1]


def sample_figures(folder, corner, name):
    """{sample number: figure} from the sample folders of one corner."""
    figures = {}
    for path in sorted(folder.glob(f"{corner}_sample_*")):
        match = SAMPLE_FOLDER.match(path.name)
        if match and match.group(1) == corner:
            figures[int(match.group(2))] = read_figure(path / "run.log", name)
    if not figures:
        raise RunError(f"{folder}: no samples at {corner}")
    return figures


def worst_sample(figures):
    """The sample whose figure is largest in magnitude, and that figure."""
    if not figures:
        raise RunError("no samples to choose from")
    sample = max(figures, key=lambda key: (abs(figures[key]), -key))
    return sample, figures[sample]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def simulate(bench, corner, samples, out, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", str(samples), "--out", str(out), "-j", str(jobs)]
    print("$", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise RunError(f"{bench} at {corner}: signoff sim exited {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "settle_worst")
    parser.add_argument("--offset-runs", type=Path,
                        help="sample folders of an earlier offset run (spec/offset of a sign-off run)")
    args = parser.parse_args(argv)

    rows = []
    try:
        for corner in args.corners.split(","):
            if args.offset_runs:
                offsets = args.offset_runs
            else:
                simulate("offset", corner, args.samples, args.out / f"offset_{corner}", args.jobs)
                offsets = args.out / f"offset_{corner}" / "spec" / "offset"
            figures = sample_figures(offsets, corner, "vos_mv")
            if len(figures) != args.samples:
                raise RunError(f"{offsets}: {len(figures)} samples at {corner}, not {args.samples}")
            sample, vos = worst_sample(figures)

            # sample n carries seed n, so the first n samples reach it; signoff
            # takes no fewer than two
            settles = args.out / f"settle_{corner}"
            simulate("settle", corner, max(sample, 2), settles, args.jobs)
            t_settle = read_figure(settles / "spec" / "settle" / f"{corner}_sample_{sample}" / "run.log",
                                   "t_settle_ns")
            rows.append((corner, sample, vos, t_settle))
    except RunError as error:
        print(f"settle_worst: {error}", file=sys.stderr)
        return 1

    print(f"\n{'corner':<9} {'sample':>6} {'vos_mv':>8} {'t_settle_ns':>12}")
    for corner, sample, vos, t_settle in rows:
        print(f"{corner:<9} {sample:>6} {vos:>8.3f} {t_settle:>12.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
