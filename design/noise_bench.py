#!/usr/bin/env python3
# ==============================================================================
# noise_bench.py       Record the noise bench's figures for calibration
# ==============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

import ota_noise
import ota_report

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURES = ("sampled_uvrms", "hold_uvrms", "leakage_uvrms", "vn_uvrms")


def parse(text):
    """Figures of each corner from the printed lines of signoff sim."""
    rows = {}
    for line in text.splitlines():
        match = re.match(r"noise (\w+) temp=125: (.*)$", line.strip())
        if not match:
            continue
        values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(2)))
        missing = [name for name in FIGURES if name not in values]
        if missing:
            raise ValueError(f"noise at {match.group(1)}: no {', '.join(missing)} in '{line}'")
        rows[match.group(1)] = {name: float(values[name]) for name in FIGURES}
    absent = [c for c in CORNERS if c not in rows]
    if absent:
        raise ValueError(f"the noise bench printed no figures at {', '.join(absent)}")
    return rows


def write(path, rows, digest, command):
    lines = [ota_noise.BENCH_GENERATOR,
             f"# {' '.join(command)}",
             f"# sizes sha256 {digest}",
             "  ".join(f"{c:<14}" for c in ota_noise.RECORD_COLUMNS).rstrip()]
    for corner in CORNERS:
        row = rows[corner]
        lines.append("  ".join([f"{corner:<14}"] + [f"{row[n]:<14.5g}" for n in FIGURES]).rstrip())
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the noise bench and record its figures.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "noise_bench")
    parser.add_argument("--record", type=Path, default=ota_noise.BENCH_FILE)
    args = parser.parse_args(argv)

    command = ["signoff", "sim", "signoff/sutor.toml", "noise", "--corner", ",".join(CORNERS),
               "-j", "2", "--out", str(args.out.relative_to(ROOT) if args.out.is_absolute()
                                        and ROOT in args.out.parents else args.out)]
    # the digest is taken before the run, so a sizes file edited meanwhile fails later
    digest = ota_noise.sizes_digest(ota_report.SIZES_FILE)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    try:
        rows = parse(result.stdout + result.stderr)
    except ValueError as err:
        print(f"noise_bench: {err}", file=sys.stderr)
        return 1
    write(args.record, rows, digest, command)
    print(f"wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
