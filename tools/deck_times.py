"""Minutes of ngspice time a bench took in a signoff run, from each deck's and its log's modification times.

signoff writes a deck, runs it on one thread and writes its log, so the gap
between the two files is the deck's run time. With more decks running than
cores it overstates the CPU time.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def deck_minutes(spec):
    """{bench: (decks, minutes)} over every corner and sample folder under spec/."""
    totals = defaultdict(lambda: [0, 0.0])
    decks = sorted(Path(spec).glob("*/*/*.sp"))
    if not decks:
        raise SystemExit(f"{spec}: no decks under BENCH/CORNER/")
    for deck in decks:
        log = deck.with_suffix(".log")
        if not log.is_file():
            raise SystemExit(f"{deck} has no log: the run did not finish")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise SystemExit(f"{log} is older than its deck")
        bench = deck.parent.parent.name
        totals[bench][0] += 1
        totals[bench][1] += seconds / 60
    return {bench: tuple(total) for bench, total in totals.items()}


def table(times):
    lines = ["| Bench | Decks | Minutes |", "|---|---:|---:|"]
    for bench, (count, minutes) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {count} | {minutes:.1f} |")
    lines.append(f"| all | {sum(c for c, _ in times.values())} | {sum(m for _, m in times.values()):.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", help="build/signoff/NAME/spec folders")
    args = parser.parse_args(argv)
    times = {}
    for spec in args.spec:
        times.update(deck_minutes(spec))
    print(table(times))


if __name__ == "__main__":
    sys.exit(main())
