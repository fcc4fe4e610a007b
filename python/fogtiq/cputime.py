# ----------------------------------------------------------------
# cputime.py
# CPU time of each sign-off bench, read from /proc
# ----------------------------------------------------------------

import argparse
import os
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def process_times(root):
    """CPU seconds and working folder of every process working under root."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            folder = os.readlink(entry / "cwd")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if folder.startswith(str(root)):
            started = int(fields[19])
            found[(int(entry.name), started)] = (folder, (int(fields[11]) + int(fields[12])) / TICKS)
    return found


def bench_of(folder, root):
    """Configuration and bench of a run folder: root/CONFIG/spec/BENCH/CORNER, else its first part."""
    parts = Path(folder).relative_to(root).parts
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{parts[0]} {parts[2]}"
    return parts[0] if parts else "."


def totals(latest, root):
    """Sum of the last reading of every process, by configuration and bench."""
    summed = defaultdict(float)
    for folder, seconds in latest.values():
        summed[bench_of(folder, root)] += seconds
    return dict(summed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("root", help="folder whose processes are counted (build/signoff)")
    parser.add_argument("--interval", type=float, default=2.0, help="seconds between readings")
    parser.add_argument("--readings", type=int, default=7200, help="readings before the watch ends")
    parser.add_argument("--while-pid", type=int, help="stop once this process has ended")
    arguments = parser.parse_args()

    root = Path(arguments.root).resolve()
    latest = {}
    for _ in range(arguments.readings):
        latest.update(process_times(root))
        if arguments.while_pid and not Path(f"/proc/{arguments.while_pid}").exists():
            break
        time.sleep(arguments.interval)

    for name, seconds in sorted(totals(latest, root).items(), key=lambda item: -item[1]):
        print(f"{seconds / 60:8.1f}  {name}")


if __name__ == "__main__":
    main()
