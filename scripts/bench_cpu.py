"""Crevo bench CPU table"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
CPU_FIGURE = re.compile(r"^\s*(cpu_min\w*)\s*=\s*(\S+)\s*$")


class TableError(RuntimeError):
    pass


def run_minutes(run):
    """Minutes of one run and their measure: the CPU that the bench printed as cpu_min figures, or else
    the wall time from the run's command file to the last file written in its folder."""
    logs = [path for path in (run / "command.log", run / "run.log") if path.is_file()]
    if not logs:
        raise TableError(f"{run}: no command.log or run.log")
    log = logs[0]
    started = log.with_name(log.name + ".cmd")
    if not started.is_file():
        raise TableError(f"{run}: no {started.name}")

    # Add up every cpu_min figure
    cpu = []
    for line in log.read_text(errors="replace").splitlines():
        match = CPU_FIGURE.match(line)
        if not match:
            continue
        try:
            cpu.append(float(match.group(2)))
        except ValueError:
            raise TableError(f"{log}: {match.group(1)} is not a number: {match.group(2)}") from None
        if not 0 <= cpu[-1] < 1e4:
            raise TableError(f"{log}: {match.group(1)} is out of range: {match.group(2)}")
    if cpu:
        return sum(cpu), "cpu"

    # Take the end from every file, because a deck's post script writes after the deck's log
    ended = max(path.stat().st_mtime for path in run.rglob("*") if path.is_file())
    return (ended - started.stat().st_mtime) / 60, "wall"


def table(out):
    """A row for each bench of a signoff run's folder, longest first."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise TableError(f"no signoff runs in {spec}")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TableError(f"{bench}: no run folders")
        row = {"bench": bench.name, "runs": len(runs), "samples": 0.0, "other": 0.0, "measures": set()}
        for run in runs:
            minutes, measure = run_minutes(run)
            row["measures"].add(measure)
            if run.name in CORNERS:
                row[run.name] = minutes
            elif "_sample_" in run.name:
                row["samples"] += minutes
            else:
                row["other"] += minutes
        row["total"] = sum(row.get(name, 0.0) for name in (*CORNERS, "samples", "other"))
        rows.append(row)
    if not rows:
        raise TableError(f"no bench folders in {spec}")
    return sorted(rows, key=lambda row: (-row["total"], row["bench"]))


def cell(value):
    return "-" if not value else f"{value:.1f}"


def render(rows):
    lines = [f"{'bench':<16}{'runs':>5}{'tt':>8}{'ss':>8}{'ff':>8}{'samples':>9}{'other':>8}{'total':>8}  measure"]
    for row in rows:
        corners = "".join(f"{cell(row.get(name)):>8}" for name in CORNERS)
        lines.append(f"{row['bench']:<16}{row['runs']:>5}{corners}{cell(row['samples']):>9}{cell(row['other']):>8}"
                     f"{row['total']:>8.1f}  {' and '.join(sorted(row['measures']))}")
    lines.append(f"{'all':<16}{sum(row['runs'] for row in rows):>5}{'':>41}{sum(row['total'] for row in rows):>8.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Minutes of each bench in a signoff run: the CPU that the bench "
                                     "printed as cpu_min figures, or else each run's wall time")
    parser.add_argument("out", nargs="?", default="build/signoff/crevo", help="signoff's output folder")
    arguments = parser.parse_args()
    print(f"bench_cpu: reading the runs in {arguments.out}")
    try:
        rows = table(arguments.out)
    except (TableError, OSError) as error:
        print(f"bench_cpu: error: {error}", file=sys.stderr)
        return 1
    print("bench_cpu: minutes a bench, cpu from its own cpu_min figures, wall from its run folder's file times")
    print(render(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
