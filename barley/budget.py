"""Residue-path frames and whole-converter conversions that a sign-off run simulated, by bench.

Usage: python3 -m barley.budget SIGNOFF_FOLDER [SIGNOFF_FOLDER ...]
Each folder is a signoff run's output (build/signoff/NAME). Every command bench
on the analog core prints frames and conversions; a bench folder whose log
lacks them fails the count rather than reading as zero.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from .spectrum import RecordError

BUDGET = {"conversions": 150, "frames": 560}
# command benches that simulate neither: the amplifier's noise and the comparator alone, and the logic
NEITHER = {"noise", "amp_noise", "comparator_offset", "logic"}


def counts(log_path):
    text = log_path.read_text(errors="replace")
    found = {}
    for name in BUDGET:
        match = re.search(rf"(?m)^{name} = (\d+)$", text)
        found[name] = int(match[1]) if match else None
    return found


def tally(folders):
    """Totals by bench over every corner and sample of these runs."""
    totals = defaultdict(lambda: {"runs": 0, "conversions": 0, "frames": 0})
    for folder in folders:
        logs = sorted(Path(folder).glob("spec/*/*/command.log"))
        if not logs and not list(Path(folder).glob("spec")):
            raise RecordError(f"{folder} holds no sign-off run")
        for log in logs:
            bench = log.parent.parent.name
            if bench in NEITHER:
                continue
            found = counts(log)
            if all(value is None for value in found.values()):
                raise RecordError(f"{log} states neither its frames nor its conversions")
            totals[bench]["runs"] += 1
            for name, value in found.items():
                totals[bench][name] += value or 0
    return dict(totals)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    totals = tally(sys.argv[1:])
    print(f"{'bench':24s} {'runs':>5s} {'frames':>7s} {'conversions':>12s}")
    for bench in sorted(totals):
        row = totals[bench]
        print(f"{bench:24s} {row['runs']:5d} {row['frames']:7d} {row['conversions']:12d}")
    for name, limit in BUDGET.items():
        total = sum(row[name] for row in totals.values())
        print(f"{name} = {total} (budget {limit}{', over' if total > limit else ''})")


if __name__ == "__main__":
    main()
