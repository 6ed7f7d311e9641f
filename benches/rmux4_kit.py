"""rmux4 bench: slowest data-to-X delay beside sg13g2_mux4_1.

    python3 benches/rmux4_kit.py [RUN_LOG]
"""

import math
import os
import re
import sys
from pathlib import Path

CELLS = ("rmux4", "kit")
INPUTS = ("A0", "A1", "A2", "A3")
EDGES = ("rise", "fall")
NAMES = {f"{cell}_{pin.lower()}_{edge}": (cell, pin, edge) for cell in CELLS for pin in INPUTS for edge in EDGES}
MEASURE = re.compile(r"^((?:rmux4|kit)_a\d_(?:rise|fall))\s*=\s*(\S+)(.*)$")
FAILED = re.compile(r"^(?:error: measure\s+(\w+)|\.?meas\w*\s+tran\s+(\w+)\b.*failed!)", re.I)
ENDED = re.compile(r"^rmux4_kit: the run ended at (\S+) s of (\S+) s$")
GAP = re.compile(r"^rmux4_kit: gap (\S+) s$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)


class BenchError(Exception):
    """A run whose figures cannot be taken."""


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"no number in the deck's line {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"no number in the deck's line {line!r}")
    return value


def read_run(text):
    """{(cell, input, edge): delay in s} of every measurement in the deck's output, each once, within the run and its gap."""
    delays, failed, ended, gap = {}, [], None, None
    for line in text.splitlines():
        line = line.strip()
        match = FAILED.match(line)
        if match:
            failed.append(match[1] or match[2])
            continue
        match = MEASURE.match(line)
        if match:
            if match[1] not in NAMES:
                raise BenchError(f"the deck measured {match[1]}, which this bench does not know")
            if match[1] in delays:
                raise BenchError(f"the deck measured {match[1]} twice")
            delays[match[1]] = _number(match[2], line)
            continue
        match = ENDED.match(line)
        if match:
            ended = (_number(match[1], line), _number(match[2], line))
            continue
        match = GAP.match(line)
        if match:
            gap = _number(match[1], line)
            continue
        if line.startswith("rmux4_kit:"):
            raise BenchError(f"cannot read the deck's line {line!r}")

    # Refuse a run that stopped short or lost a measurement
    if ended is None:
        raise BenchError("the deck printed no end of its run")
    if ended[0] < ended[1] * (1 - 1e-9):
        raise BenchError(f"the run stopped at {ended[0]:g} s, short of {ended[1]:g} s")
    if failed:
        raise BenchError(f"the measurement of {', '.join(dict.fromkeys(failed))} failed")
    missing = [name for name in NAMES if name not in delays]
    if missing:
        raise BenchError(f"no measurement of {', '.join(missing)}")

    # Refuse a delay outside its edge's gap
    if gap is None or gap <= 0:
        raise BenchError("the deck printed no gap between its edges")
    for name, delay in delays.items():
        if not 0 < delay < gap:
            raise BenchError(f"{name} is {delay:g} s, outside 0 to the gap of {gap:g} s, so X did not follow that edge")
    return {NAMES[name]: delay for name, delay in delays.items()}


def slowest(delays, cell):
    """(input, edge, delay in s) of the slower edge of the slowest input of cell."""
    found = [(delay, pin, edge) for (owner, pin, edge), delay in delays.items() if owner == cell]
    if not found:
        raise BenchError(f"no delays of {cell}")
    delay, pin, edge = max(found)
    return pin, edge, delay


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        if not log.exists():
            raise BenchError(f"{log} is missing")
        text = log.read_text(errors="replace")
        delays = read_run(text)
        picks = {cell: slowest(delays, cell) for cell in CELLS}
    except BenchError as error:
        print(f"rmux4_kit bench: {error}", file=sys.stderr)
        return 1

    # Print every delay, then the figures
    for cell in CELLS:
        for pin in INPUTS:
            rise, fall = (delays[cell, pin, edge] * 1e12 for edge in EDGES)
            print(f"rmux4_kit bench: {cell} {pin} rise {rise:.1f} ps, fall {fall:.1f} ps")
        pin, edge, delay = picks[cell]
        print(f"rmux4_kit bench: {cell} is slowest at {pin} {edge}, {delay * 1e12:.1f} ps")
    spent = ELAPSED.search(text)
    if spent:
        print(f"rmux4_kit bench: ngspice took {float(spent[1]) / 60:.2f} minutes on one thread")
    rmux4, kit = picks["rmux4"][2], picks["kit"][2]
    print(f"rmux4_ps = {rmux4 * 1e12:.2f}")
    print(f"kit_ps = {kit * 1e12:.2f}")
    print(f"ratio = {rmux4 / kit:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
