"""Cost of a sign-off run, bench by bench, from the run folders that signoff leaves.

Each deck run is one single-threaded ngspice process, so its time is the span from the deck that
signoff writes (run.sp) to the last line of its log (run.log). The simulated time is the stop time
of the deck's transients. A trim sample reports its own CPU and the length of each reading.

    python3 -m pigrail.cost build/signoff/pigrail/spec
"""

import argparse
import dataclasses
import pathlib
import re
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TRAN = re.compile(r"^\s*\.?tran\s+\S+\s+([\d.]+(?:e[-+]?\d+)?)([fpnum]?)s?\b", re.I | re.M)
TRIM_CPU = re.compile(r"^cpu (\d+(?:\.\d+)?) s in all$", re.M)
TRIM_RUN = re.compile(r"\brun (\d+(?:\.\d+)?) us\b")


class CostError(Exception):
    pass


@dataclasses.dataclass
class Cost:
    runs: int = 0
    simulated_us: float = 0.0
    minutes: float = 0.0


def stop_time(deck):
    """Stop time of the deck's transients in seconds, added up where its control block runs several."""
    found = TRAN.findall(deck)
    if not found:
        raise CostError("the deck runs no transient")
    return sum(float(number) * UNITS[unit.lower()] for number, unit in found)


def deck_run(folder):
    """(simulated us, minutes) of one deck run's folder."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise CostError(f"{folder} holds no run.sp and run.log")
    span = log.stat().st_mtime - deck.stat().st_mtime
    if span < 0:
        raise CostError(f"{folder}: the log is older than the deck")
    return 1e6 * stop_time(deck.read_text()), span / 60


def trim_run(folder):
    """(simulated us, minutes) of one trim sample from its own summary."""
    try:
        text = (folder / "trim.txt").read_text()
    except OSError as error:
        raise CostError(f"{folder}: {error.strerror}") from None
    cpu = TRIM_CPU.findall(text)
    if len(cpu) != 1:
        raise CostError(f"{folder}/trim.txt gives no total CPU")
    return sum(float(value) for value in TRIM_RUN.findall(text)), float(cpu[0]) / 60


def table(spec):
    """{bench: Cost} over every run folder below a run's spec folder."""
    spec = pathlib.Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise CostError(f"{spec} holds no bench folders")
    found = {}
    for bench in benches:
        cost = Cost()
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            simulated, minutes = trim_run(folder) if (folder / "trim.txt").exists() else deck_run(folder)
            cost.runs += 1
            cost.simulated_us += simulated
            cost.minutes += minutes
        if cost.runs:
            found[bench.name] = cost
    return found


def markdown(found):
    lines = ["| bench | runs | simulated us | CPU-minutes |", "|---|---|---|---|"]
    for name, cost in sorted(found.items(), key=lambda item: -item[1].minutes):
        lines.append(f"| {name} | {cost.runs} | {cost.simulated_us:.1f} | {cost.minutes:.1f} |")
    total = Cost(sum(c.runs for c in found.values()), sum(c.simulated_us for c in found.values()),
                 sum(c.minutes for c in found.values()))
    lines.append(f"| all | {total.runs} | {total.simulated_us:.1f} | {total.minutes:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigrail.cost")
    parser.add_argument("spec", nargs="+", help="a run's spec folder")
    args = parser.parse_args(argv)
    found = {}
    for spec in args.spec:
        for name, cost in table(spec).items():
            found[f"{pathlib.Path(spec).parent.name}: {name}"] = cost
    print(markdown(found))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        sys.exit(1)
