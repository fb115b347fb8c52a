"""Minutes a bench took in a signoff run, from the modification times of its files.

signoff writes a deck, runs it on one thread and writes its log, so the gap
between the two files is the deck's run time. A deck that runs a second time
overwrites the first, so the deck minutes count only its last run. The folder
minutes, from the first file to the last of each corner or sample folder, count
every run and the bench's own Python, because a bench runs its decks one after
another. With more decks running than cores both overstate the CPU time.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def deck_minutes(spec):
    """{bench: (decks, deck minutes, folder minutes)} over every corner and sample folder under spec/."""
    totals = defaultdict(lambda: [0, 0.0, 0.0])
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
    for folder in sorted({deck.parent for deck in decks}):
        times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        totals[folder.parent.name][2] += (max(times) - min(times)) / 60
    return {bench: tuple(total) for bench, total in totals.items()}


def table(times):
    lines = ["| Bench | Decks | Deck minutes | Folder minutes |", "|---|---:|---:|---:|"]
    for bench, (count, minutes, folder) in sorted(times.items(), key=lambda item: -item[1][2]):
        lines.append(f"| {bench} | {count} | {minutes:.1f} | {folder:.1f} |")
    sums = [sum(total[index] for total in times.values()) for index in range(3)]
    lines.append(f"| all | {sums[0]} | {sums[1]:.1f} | {sums[2]:.1f} |")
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
