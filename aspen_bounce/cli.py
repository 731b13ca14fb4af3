"""Command line of the characteriser, as the Makefile calls it."""

import argparse
import json
import sys
from pathlib import Path

from . import config


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aspen-bounce")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check", help="check the kit, the cell list and the corners")
    characterise = commands.add_parser("characterise", help="arc tables and pin capacitance of one corner")
    for command in (check, characterise):
        command.add_argument("--kit", default=config.KIT)
        command.add_argument("--cells", type=Path, default=Path("config/cells.txt"))
        command.add_argument("--corners", type=Path, default=Path("config/corners.toml"))
        command.add_argument("--corner", default="typ")
    characterise.add_argument("--netlist", type=Path, default=Path("netlist/sg13g2_io.sp"))
    characterise.add_argument("--out", type=Path, required=True)
    characterise.add_argument("--cache", type=Path, default=Path("build/cache"))
    characterise.add_argument("--runs", type=Path, default=Path("build/run"))
    characterise.add_argument("--workers", type=int, default=None)
    characterise.add_argument("--date", required=True, help="library date, YYYY-MM-DD")
    characterise.add_argument("--grid", choices=("full", "reduced"), default="full",
                              help="reduced: first, middle and last point of each kit index")
    characterise.add_argument("--no-noise", dest="noise_tables", action="store_false",
                              help="no noise_immunity flows or tables")
    args = parser.parse_args(argv)

    try:
        config.kit_root(args.kit)
        names = config.read_cells(args.cells, args.kit)
        corner = config.read_corners(args.corners, [args.corner])[args.corner]
    except config.ConfigError as error:
        print(f"aspen-bounce: {error}", file=sys.stderr)
        return 2
    if args.command == "check":
        print(f"aspen-bounce: {len(names)} cells and corner {corner.name} found in {args.kit}")
        return 0

    from . import liberty
    from .cells import corner_header
    from .characterise import characterise as run
    from .spice import Runner, stop_on_sigterm

    if not args.netlist.is_file():
        print(f"aspen-bounce: netlist {args.netlist} is missing (make netlist)", file=sys.stderr)
        return 2
    stop_on_sigterm()
    runner = Runner(cache_dir=args.cache, run_dir=args.runs, workers=args.workers)
    try:
        misses = run(names, corner, runner, args.netlist.read_text(), args.out,
                     grid=args.grid, noise_tables=args.noise_tables)
    except KeyboardInterrupt:
        print("aspen-bounce: stopped; finished runs are cached", file=sys.stderr)
        return 130
    header = corner_header(corner)
    templates = json.loads((args.out / "templates.json").read_text())
    (args.out / "header.lib").write_text(liberty.header_text(header, f"aspen_bounce_{corner.name}", args.date,
                                                             templates))
    written = []
    for name in names:
        path = args.out / "cells" / f"{name}.lib"
        path.write_text(liberty.cell_text(json.loads(path.with_suffix(".json").read_text()), header))
        written.append(str(path))
    (args.out / "cells.list").write_text("\n".join(written) + "\n")
    for label, worst in misses:
        print(miss_message(label, worst), file=sys.stderr)
    return 0


def miss_message(label, worst):
    if "failed" in worst:
        return f"aspen-bounce: {label} left out of the library: {worst['failed']}"
    return (f"aspen-bounce: {label} left out of the library: worst between-point error "
            f"{worst['error_s'] * 1e12:.2f} ps ({worst['share']:.2f} of the bound) "
            f"at {worst['slew'] * 1e9:.4g} ns, {worst['load'] * 1e12:.4g} pF")


if __name__ == "__main__":
    sys.exit(main())
