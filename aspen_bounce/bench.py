"""Cold characterisation of one corner, timed: wall and CPU time, busy share of the workers, immunity cost."""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from datetime import date
from pathlib import Path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(wall, cpu, workers, runs):
    """The benchmark's figures from one build; busy is the CPU time over the workers' wall time."""
    if not wall > 0 or workers < 1:
        raise ValueError(f"wall time {wall!r} s and {workers!r} workers give no busy share")
    immunity = runs["immunity"]
    points, searches = immunity["points"], immunity["searches"]
    simulated = immunity["steps_simulated"]
    return {"wall_s": wall, "cpu_s": cpu, "workers": workers, "busy": cpu / (workers * wall),
            "arc_decks": runs["arc_decks"], "immunity_points": points, "immunity_pulses": simulated,
            "immunity_pulses_per_point": simulated / points if points else None,
            "immunity_searches": searches, "model_loads": immunity["model_loads"],
            "model_loads_per_search": immunity["model_loads"] / searches if searches else None,
            "model_loads_per_point": immunity["model_loads"] / points if points else None}


def table(found, cells, corner):
    rows = [("wall time", f"{found['wall_s']:.0f} s"),
            ("CPU time, every process", f"{found['cpu_s']:.0f} s"),
            ("workers", f"{found['workers']}"),
            ("busy share of the workers", f"{found['busy'] * 100:.0f}%"),
            ("arc and capacitance decks", f"{found['arc_decks']}")]
    if found["immunity_points"]:
        rows += [("noise immunity points written", f"{found['immunity_points']}"),
                 ("immunity pulses simulated", f"{found['immunity_pulses']}"),
                 ("pulses simulated per written point", f"{found['immunity_pulses_per_point']:.2f}"),
                 ("immunity searches", f"{found['immunity_searches']}"),
                 ("model loads per search", f"{found['model_loads_per_search']:.2f}"),
                 ("model loads per written point", f"{found['model_loads_per_point']:.2f}")]
    lines = [f"Cold build of {cells} at {corner}, {date.today().isoformat()}", "",
             "| figure | value |", "|---|---|"]
    return "\n".join(lines + [f"| {name} | {value} |" for name, value in rows]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aspen_bounce.bench", description=__doc__)
    parser.add_argument("--cells", type=Path, default=Path("config/ci_sample.txt"))
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", type=Path, default=Path("build/bench"))
    args = parser.parse_args(argv)
    workers = args.workers or len(os.sched_getaffinity(0))

    # A fresh cache and run folder, so that every deck is simulated
    shutil.rmtree(args.out, ignore_errors=True)
    out = args.out / args.corner
    command = [sys.executable, "-m", "aspen_bounce.cli", "characterise", "--corner", args.corner,
               "--cells", str(args.cells), "--out", str(out), "--cache", str(args.out / "cache"),
               "--runs", str(args.out / "run"), "--workers", str(workers), "--date", date.today().isoformat()]
    args.out.mkdir(parents=True)
    cpu_before, start = cpu_seconds(), time.monotonic()
    with (args.out / "characterise.log").open("w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    wall, cpu = time.monotonic() - start, cpu_seconds() - cpu_before
    if status:
        print(f"bench: the build failed with status {status}; see {args.out / 'characterise.log'}", file=sys.stderr)
        return 1

    found = figures(wall, cpu, workers, json.loads((out / "runs.json").read_text()))
    (args.out / "bench.json").write_text(json.dumps(found, indent=1) + "\n")
    text = table(found, args.cells, args.corner)
    (args.out / "bench.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
