"""python -m aspen_bounce.qa: check a written library against direct ngspice runs."""

import argparse
import sys
from pathlib import Path

from ..config import read_corners
from ..spice import Runner, stop_on_sigterm
from . import ROWS, run_checks, selected_rows
from .points import read_points
from .library import QAError
from .plots import draw
from .report import histograms, line, run_record, write_report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.qa",
                                     description="Check a written library against direct ngspice runs.")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corners", type=Path, default=Path("config/corners.toml"))
    parser.add_argument("--points", type=Path, default=Path("config/qa.toml"))
    parser.add_argument("--netlist", type=Path, default=Path("netlist/sg13g2_io.sp"))
    parser.add_argument("--checks", type=Path, default=None,
                        help="the characteriser's checks folder, CHECKS/CELL.json (default: next to --lib)")
    parser.add_argument("--cache", type=Path, default=Path("build/cache"))
    parser.add_argument("--runs", type=Path, default=Path("build/run/qa"))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--report", type=Path, default=Path("build/report"),
                        help="where the histograms and a copy of summary.md go, as qa_*_CORNER")
    parser.add_argument("--rows", type=lambda text: text.split(","), default=None,
                        help=f"a comma-separated choice of rows ({','.join(ROWS)}); default every row")
    args = parser.parse_args(argv)

    try:
        rows = selected_rows(args.rows)
        corner = read_corners(args.corners, [args.corner])[args.corner]
        points = read_points(args.points)
        netlist_text = args.netlist.read_text()
    except (ValueError, OSError) as error:
        print(f"qa: {error}", file=sys.stderr)
        return 2

    stop_on_sigterm()
    runner = Runner(cache_dir=args.cache, run_dir=args.runs, workers=args.workers,
                    log=lambda text: print(text, file=sys.stderr))
    try:
        with runner:
            outcomes = run_checks(args.lib, corner, points, netlist_text, runner, args.checks, args.out,
                                  rows=rows)
    except KeyboardInterrupt:
        print("qa: stopped; finished runs are cached", file=sys.stderr)
        return 130
    write_report(outcomes, args.out, args.lib, corner, run_record(sys.argv[1:] if argv is None else argv))
    for outcome in outcomes:
        print(line(outcome))

    # Histograms need both rows' entries; a row that could not run has already failed above
    drawn = True
    try:
        wanted = histograms(outcomes)
        for path in draw(args.out, args.report, corner.name, kit="kit_errors" in wanted, unseen="unseen_points" in wanted):
            print(f"qa: drew {path}")
        args.report.mkdir(parents=True, exist_ok=True)
        (args.report / f"qa_{corner.name}.md").write_text((args.out / "summary.md").read_text())
    except (QAError, OSError) as error:
        print(f"qa: histograms: FAIL, can't draw: {error}")
        drawn = False
    return 0 if drawn and all(outcome.passed for outcome in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
