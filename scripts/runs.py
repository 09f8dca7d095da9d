"""Print the Newton iterations and minutes of every whole-macro run under a sign-off folder, and the ngspice minutes of every bench."""

import re
import sys
from collections import defaultdict
from pathlib import Path

WHOLE_MACRO = ("pattern_fast", "pattern_slow", "access_fast", "access_slow", "leakage")


def figures(text):
    found = {}
    for key, pattern in (("iterations", r"Transient iterations = (\d+)"), ("seconds", r"Total elapsed time \(seconds\) = ([\d.]+)")):
        match = re.search(pattern, text)
        if match:
            found[key] = float(match[1])
    return found


def origin(log, folder):
    # runs of a planted fault sit under faults/<name>/
    parts = log.relative_to(folder).parts
    return parts[parts.index("faults") + 1] if "faults" in parts else ""


def main(folder):
    folder = Path(folder)
    logs = sorted(folder.glob("**/spec/*/*/run.log"))
    whole = [log for log in logs if log.parent.parent.name in WHOLE_MACRO]
    if not whole:
        print(f"runs: no whole-macro run under {folder}", file=sys.stderr)
        return 1

    missing = 0
    print(f"{'run':<40} {'iterations':>10} {'minutes':>8}")
    for log in whole:
        found = figures(log.read_text(errors="replace"))
        name = f"{log.parent.parent.name} {log.parent.name}"
        fault = origin(log, folder)
        if fault:
            name += f" ({fault})"
        if len(found) < 2:
            print(f"{name:<40} {'none':>10} {'none':>8}  (the run did not finish)")
            missing += 1
        else:
            print(f"{name:<40} {found['iterations']:>10.0f} {found['seconds'] / 60:>8.1f}")

    # ngspice time of every bench, from the runs that log it
    runs, timed, seconds = defaultdict(int), defaultdict(int), defaultdict(float)
    for log in logs:
        key = log.parent.parent.name + (f" ({origin(log, folder)})" if origin(log, folder) else "")
        runs[key] += 1
        found = figures(log.read_text(errors="replace"))
        if "seconds" in found:
            timed[key] += 1
            seconds[key] += found["seconds"]
    print()
    print(f"{'bench':<40} {'runs':>6} {'timed':>6} {'minutes':>8}")
    for key in sorted(runs):
        print(f"{key:<40} {runs[key]:>6} {timed[key]:>6} {seconds[key] / 60:>8.1f}")
    print(f"{'all timed runs':<40} {sum(runs.values()):>6} {sum(timed.values()):>6} {sum(seconds.values()) / 60:>8.1f}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
