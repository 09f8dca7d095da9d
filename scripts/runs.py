"""Print the Newton iterations and minutes of every whole-macro run under a sign-off folder."""

import re
import sys
from pathlib import Path

WHOLE_MACRO = ("pattern_fast", "pattern_slow", "access_fast", "access_slow", "leakage")


def figures(text):
    found = {}
    for key, pattern in (("iterations", r"Transient iterations = (\d+)"), ("seconds", r"Total elapsed time \(seconds\) = ([\d.]+)")):
        match = re.search(pattern, text)
        if match:
            found[key] = float(match[1])
    return found


def main(folder):
    logs = sorted(log for bench in WHOLE_MACRO for log in Path(folder).glob(f"**/spec/{bench}/*/run.log"))
    if not logs:
        print(f"runs: no whole-macro run under {folder}", file=sys.stderr)
        return 1
    missing = 0
    print(f"{'run':<40} {'iterations':>10} {'minutes':>8}")
    for log in logs:
        found = figures(log.read_text(errors="replace"))
        name = f"{log.parent.parent.name} {log.parent.name}"
        if len(found) < 2:
            print(f"{name:<40} {'none':>10} {'none':>8}  (the run did not finish)")
            missing += 1
        else:
            print(f"{name:<40} {found['iterations']:>10.0f} {found['seconds'] / 60:>8.1f}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
