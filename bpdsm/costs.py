# =============================================================================
# costs.py      CPU time of the command benches' ngspice runs
# =============================================================================
"""python3 -m bpdsm.costs [SIGNOFF_FOLDER]: CPU seconds by bench, from each run's cpu.txt"""

import sys
from collections import defaultdict
from pathlib import Path


def read(path):
    """Total CPU seconds noted in one cpu.txt, and its number of runs."""
    total, runs = 0.0, 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}: garbled line {line!r}")
        total += float(words[1])
        runs += 1
    return total, runs


def table(folder):
    """(configuration, group, bench) -> [CPU seconds, ngspice runs, run folders]."""
    folder = Path(folder)
    found = defaultdict(lambda: [0.0, 0, set()])
    for path in sorted(folder.glob("*/*/*/**/cpu.txt")):
        parts = path.relative_to(folder).parts
        key = parts[:3]
        seconds, runs = read(path)
        found[key][0] += seconds
        found[key][1] += runs
        found[key][2].add(parts[3])
    return found


def main(folder="build/signoff"):
    found = table(folder)
    if not found:
        raise SystemExit(f"no cpu.txt below {folder}")
    print(f"{'configuration':<16} {'group':<8} {'bench':<16} {'folders':>7} {'runs':>5} {'CPU s':>8}")
    for (config, group, name), (seconds, runs, folders) in sorted(found.items()):
        print(f"{config:<16} {group:<8} {name:<16} {len(folders):>7} {runs:>5} {seconds:>8.0f}")
    print(f"{'total':<42} {sum(v[1] for v in found.values()):>13} {sum(v[0] for v in found.values()):>8.0f}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
