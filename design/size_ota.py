#!/usr/bin/env python3
# ==============================================================================
# size_ota.py          Search, size and report the NMC OTA
# ==============================================================================

import argparse
import sys
import time
from pathlib import Path

import ota_report as report
import ota_search as search
import ota_sizing as sizing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the NMC OTA and write ota_sizes.spice.")
    parser.add_argument("--search", action="store_true",
                        help="search for a new design point and record it before sizing")
    parser.add_argument("--maxiter", type=int, default=100)
    parser.add_argument("--popsize", type=int, default=6)
    parser.add_argument("--workers", type=int, default=1, help="processes for the search")
    parser.add_argument("--start", type=Path, default=report.SIZES_FILE,
                        help="sizes file whose nearest point joins the first population")
    parser.add_argument("--cross-ratio", type=float, default=1.0,
                        help="xm7b and xm7d over xm7a and xm7c (ota_w7x)")
    parser.add_argument("--sink-share", type=float, default=1.0,
                        help="part of each stage-3 sink on ctl2 (ota_w10f holds the rest)")
    parser.add_argument("--load-share", type=float, default=1.0,
                        help="part of each stage-1 load on ctl1 (ota_w3f holds the rest)")
    parser.add_argument("--check", type=Path, metavar="SIZES",
                        help="print the figures of a sizes file and its nearest point")
    parser.add_argument("--point", type=Path, default=report.POINT_FILE)
    parser.add_argument("--output", type=Path, default=report.SIZES_FILE)
    args = parser.parse_args(argv)

    lib = report.library()
    scale = sizing.bias_scale(lib)

    if args.check:
        sizes, _ = report.read_sizes(args.check)
        fig = report.figures(lib, sizes, scale)
        report.report(fig, search.fit_choice(lib, sizes, scale))
        missed = search.misses(fig)
        print("misses     " + (", ".join(missed) if missed else "nothing"))
        return 0

    if args.search:
        topology = sizing.Topology(args.cross_ratio, args.sink_share, args.load_share)
        sizes, _ = report.read_sizes(args.start)
        start = search.vector_of(search.fit_choice(lib, sizes, scale))
        began = time.time()
        problem, result = search.search(lib, args.maxiter, args.popsize, args.workers, start,
                                        topology, lambda text: print(text, flush=True))
        print(f"search: {result.nit} generations, {problem.count} points in "
              f"{time.time() - began:.0f} s, {result.message}")
        choice = search.choice_of(result.x)
        try:
            sizes = sizing.design(lib, choice, scale, topology).snapped()
            missed = search.misses(report.figures(lib, sizes, scale))
        except (ValueError, ArithmeticError):
            missed = ["sizing (no fixed point on the present model)"]
        report.write_point(args.point, choice, topology, missed)
        print(f"wrote {args.point}")

    choice, topology, _ = report.read_point(args.point)
    try:
        sizes = sizing.design(lib, choice, scale, topology).snapped()
    except (ValueError, ArithmeticError) as err:
        print(f"size_ota: the point in {args.point} has no sizes: {err}", file=sys.stderr)
        return 1
    fig = report.figures(lib, sizes, scale)
    missed = search.misses(fig)
    report.write_sizes(args.output, sizes, choice, fig, missed)
    report.report(fig, choice)
    if missed:
        print("size_ota: the design misses " + ", ".join(missed), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
