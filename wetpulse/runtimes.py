# ------------------------------------------------------------------------------
# runtimes.py : wall time of each bench run in a sign-off folder
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

LOGS = ("post.log", "run.log", "command.log")


def runtimes(folder):
    """(bench, point, minutes) of every run: from its netlist's writing to its last log."""
    found = []
    for cells in sorted(Path(folder).glob("*/spec/*/*/cells.spice")):
        logs = [cells.parent / name for name in LOGS if (cells.parent / name).is_file()]
        if not logs:
            found.append((cells.parent.parent.name, cells.parent.name, None))
            continue
        end = max(log.stat().st_mtime for log in logs)
        found.append((cells.parent.parent.name, cells.parent.name, (end - cells.stat().st_mtime) / 60))
    return found


def main(argv=None):
    folder = (argv or sys.argv[1:] or ["build/signoff"])[0]
    rows = runtimes(folder)
    if not rows:
        print(f"no bench runs under {folder}")
        return 1
    for bench, point, minutes in rows:
        shown = "no log" if minutes is None else f"{minutes:6.1f} min"
        print(f"  {bench:12s} {point:40s} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
