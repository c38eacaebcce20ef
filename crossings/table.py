#!/usr/bin/env python3
"""Table of every figure of the crossing runs, with the bound and verdict that signoff gave each
judged figure. Exits non-zero when a run could not run."""
import argparse
import pathlib
import re
import sys
import tomllib

ROW = re.compile(r"^row (\w+), (met|missed) on the (\w+): (\S+)(?: \S+)? \((at most|at least) ([^)]+)\) at .+$")
OTHER_ROW = re.compile(r"^row (\w+), (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def row_figures(paths):
    figures = {}
    pending = [pathlib.Path(path) for path in paths]
    while pending:
        with open(pending.pop(), "rb") as handle:
            config = tomllib.load(handle)
        if "include" in config:
            pending.append(pathlib.Path(config["include"]))
        for row in config.get("spec", []):
            figures[row["name"]] = (row["figure"], row.get("stretch", False))
    return figures


def read_run(folder, bench, figures_of_rows):
    """Figures, judged rows and the reason when the run could not run."""
    status_file = folder / "status"
    log_file = folder / "sim.log"
    if not status_file.exists() or not log_file.exists():
        return [], {}, "no status or log: the run did not start"
    status = status_file.read_text().strip()
    log = log_file.read_text().splitlines()

    # verdicts
    judged = {}
    problems = []
    for line in log:
        match = ROW.match(line)
        if match:
            name, verdict, view, _, sense, bound = match.groups()
            figure, stretch = figures_of_rows.get(name, ("", False))
            judged.setdefault(figure.partition(".")[2], []).append((verdict, f"{sense} {bound}", view, stretch))
            continue
        match = OTHER_ROW.match(line)
        if match and match.group(2) not in problems:
            problems.append(match.group(2))

    # figures printed by the deck and its post script
    figures = []
    for path in sorted((folder / "sim" / "spec" / bench).glob("*/*.log")):
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.append(match.groups())

    if problems:
        return figures, judged, f"rows not judged: {'; '.join(problems)}"
    if not judged:
        tail = next((line for line in reversed(log) if line.strip()), "empty log")
        return figures, judged, f"no row was judged (exit {status}): {tail}"
    missing = [figure for figure in judged if figure not in dict(figures)]
    if missing:
        return figures, judged, f"judged figures not found in the run's logs: {', '.join(missing)}"
    # a missed stretch row is printed but fails no run
    any_missed = any(verdict == "missed" and not stretch for rows in judged.values() for verdict, _, _, stretch in rows)
    if status not in ("0", "1") or (status == "1") != any_missed:
        return figures, judged, f"signoff sim exited {status}"
    return figures, judged, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--crossings", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--configs", nargs="+", required=True)
    options = parser.parse_args()
    figures_of_rows = row_figures(options.configs)

    lines = ["| Bench | Crossing | Figure | Value | Bound | Status | View |", "|---|---|---|---|---|---|---|"]
    failed_runs = []
    missed = 0
    for bench in options.benches:
        for crossing in options.crossings:
            figures, judged, problem = read_run(options.folder / crossing / bench, bench, figures_of_rows)
            for name, value in figures:
                rows = judged.get(name)
                if not rows:
                    lines.append(f"| {bench} | {crossing} | {name} | {value} | | printed | |")
                    continue
                verdict = "missed" if any(row[0] == "missed" for row in rows) else "met"
                if verdict == "missed" and all(row[3] for row in rows if row[0] == "missed"):
                    verdict = "missed (stretch)"
                missed += verdict.startswith("missed")
                bounds = ", ".join(sorted({row[1] for row in rows}))
                views = ", ".join(sorted({row[2] for row in rows}))
                lines.append(f"| {bench} | {crossing} | {name} | {value} | {bounds} | {verdict} | {views} |")
            if problem:
                failed_runs.append(f"{crossing}/{bench}")
                lines.append(f"| {bench} | {crossing} | | | | could not run: {problem} | |")

    print("\n".join(lines))
    runs = len(options.benches) * len(options.crossings)
    print(f"\n{runs} runs, {missed} bounds missed, {len(failed_runs)} runs could not run"
          + (f": {', '.join(failed_runs)}" if failed_runs else ""))
    return 1 if failed_runs else 0


if __name__ == "__main__":
    sys.exit(main())
