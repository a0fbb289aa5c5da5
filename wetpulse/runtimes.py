# ------------------------------------------------------------------------------
# runtimes.py : CPU minutes of each bench run in a sign-off folder
# ------------------------------------------------------------------------------
# The watcher samples every ngspice process under /proc and keeps the last CPU
# time (user and system) that each one showed, keyed by its working folder.
# A process that ends between two samples loses at most one interval.
import os
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
INTERVAL = 2.0
MAX_SAMPLES = 4500           # 150 minutes at the interval, past CI's limit


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def process_seconds(stat_line):
    """User plus system CPU seconds from one /proc/PID/stat line."""
    name_end = stat_line.rindex(")")
    fields = stat_line[name_end + 2:].split()
    if len(fields) < 13:
        raise ValueError(f"short /proc stat line: {stat_line!r}")
    return (int(fields[11]) + int(fields[12])) / TICKS


def sample(proc=Path("/proc"), command="ngspice"):
    """{(pid, folder): cpu seconds} of every running process named command."""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        # A process that ends while it is read is skipped; a stat line that
        # does not parse raises.
        try:
            if (entry / "comm").read_text().strip() != command:
                continue
            stat = (entry / "stat").read_text()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue
        found[(int(entry.name), folder)] = process_seconds(stat)
    return found


def write_log(path, seen):
    lines = [f"{pid}\t{seconds:.2f}\t{folder}" for (pid, folder), seconds in sorted(seen.items())]
    temporary = Path(f"{path}.part")
    temporary.write_text("".join(line + "\n" for line in lines))
    temporary.replace(path)


def watch(path, stop_file):
    """Sample until stop_file exists or MAX_SAMPLES have been taken."""
    seen = {}
    for _ in range(MAX_SAMPLES):
        for key, seconds in sample().items():
            seen[key] = max(seconds, seen.get(key, 0.0))
        write_log(path, seen)
        if Path(stop_file).exists():
            return 0
        time.sleep(INTERVAL)
    print(f"runtimes: stopped after {MAX_SAMPLES} samples without {stop_file}", file=sys.stderr)
    return 1


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def bench_of(folder, root):
    """CONFIG/BENCH of a run folder root/CONFIG/spec/BENCH/POINT, or None."""
    try:
        parts = Path(folder).resolve().relative_to(Path(root).resolve()).parts
    except ValueError:
        return None
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{parts[0]}/{parts[2]}"
    if len(parts) >= 2:
        return f"{parts[0]}/{parts[1]}"
    if parts:
        return f"{parts[0]}/other"
    return None


def read_log(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected pid, seconds and folder: {line!r}")
        rows.append((int(fields[0]), float(fields[1]), fields[2]))
    return rows


def minutes_by_bench(rows, root):
    """{bench: (runs, CPU minutes)}; runs outside root (fault copies) count as one line."""
    totals = defaultdict(lambda: [0, 0.0])
    for _, seconds, folder in rows:
        bench = bench_of(folder, root) or "outside the sign-off folder"
        totals[bench][0] += 1
        totals[bench][1] += seconds / 60
    return {bench: (runs, minutes) for bench, (runs, minutes) in totals.items()}


def report(path, root, budget):
    totals = minutes_by_bench(read_log(path), root)
    if not totals:
        print(f"no ngspice run was seen under {root}")
        return 1
    print(f"  {'bench':36s} {'runs':>5s} {'CPU min':>8s}")
    for bench in sorted(totals):
        runs, minutes = totals[bench]
        print(f"  {bench:36s} {runs:5d} {minutes:8.1f}")
    total = sum(minutes for _, minutes in totals.values())
    print(f"  {'total':36s} {sum(runs for runs, _ in totals.values()):5d} {total:8.1f}")
    verdict = "within" if total <= budget else "over"
    print(f"CPU minutes: {total:.1f}, {verdict} the budget of {budget:.0f}")
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) == 3 and argv[0] == "watch":
        return watch(argv[1], argv[2])
    if len(argv) == 4 and argv[0] == "report":
        return report(argv[1], argv[2], float(argv[3]))
    print("usage: runtimes.py watch LOG STOP_FILE | report LOG ROOT BUDGET_MINUTES", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
