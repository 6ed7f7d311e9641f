"""chain16 bench: readings against an ideal shift register and the Verilog model.

Runs after benches/chain16.sp (signoff's post script) in the project's root,
reads the deck's output, $SIGNOFF_DIR/run.log, and prints two figures:

    errors = N              readings of Q0..Q15 unlike an ideal shift register
    model_mismatches = M    cycles whose readings differ from the Verilog model's

A reading is a bit when it lies within 10 % of a rail, and no bit otherwise,
which counts as wrong. The Verilog model (verilog/chain16.v) runs in Icarus on
the stimulus that the deck printed: a reset, SHIFT high, LOAD and every D low,
and SDI taking bit k before rising edge k. A missing or garbled reading, a
deck that stopped short, or a model that cannot run prints no figure and exits
non-zero.

    python3 benches/chain16.py [RUN_LOG]
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

STAGES = 16
MODEL = Path("verilog/chain16.v")
STIMULUS = re.compile(r"^chain16: stimulus period (\S+) s, bits ([01 ]+)$")
SUPPLY = re.compile(r"^chain16: supply (\S+) V$")
READING = re.compile(r"^chain16: before edge (\d+), Q(\d+) reads (\S+) V$")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M)
MODEL_LINE = re.compile(r"^model: before edge (\d+) ([01xz]{%d})$" % STAGES)


class BenchError(Exception):
    """A run or model whose figures cannot be taken."""


def read_run(text):
    """(bits, supply in V, {edge: [volts of Q0..Q15]}) from the deck's output."""
    bits = supply = None
    readings = {}
    for line in text.splitlines():
        # ngspice quotes an echo that expands a whole vector
        line = line.strip().strip('"')
        if line.startswith("chain16:") and "stopped" in line:
            raise BenchError(f"the deck says: {line}")
        match = STIMULUS.match(line)
        if match:
            if bits is not None:
                raise BenchError("the deck printed its stimulus twice")
            bits = [int(bit) for bit in match[2].split()]
            continue
        match = SUPPLY.match(line)
        if match:
            supply = _number(match[1], line)
            continue
        match = READING.match(line)
        if match:
            edge, stage = int(match[1]), int(match[2])
            if stage >= STAGES:
                raise BenchError(f"the deck read Q{stage}, and chain16 has {STAGES} stages")
            row = readings.setdefault(edge, [None] * STAGES)
            if row[stage] is not None:
                raise BenchError(f"the deck read Q{stage} twice before edge {edge}")
            row[stage] = _number(match[3], line)
            continue
        if line.startswith("chain16:"):
            raise BenchError(f"cannot read the deck's line {line!r}")
    if bits is None:
        raise BenchError("the deck printed no stimulus")
    if supply is None or supply <= 0:
        raise BenchError("the deck printed no supply")
    for edge in range(len(bits) + 1):
        row = readings.get(edge)
        if row is None or None in row:
            missing = "every Q" if row is None else ", ".join(f"Q{stage}" for stage, volts in enumerate(row) if volts is None)
            raise BenchError(f"no reading of {missing} before edge {edge}")
    extra = sorted(set(readings) - set(range(len(bits) + 1)))
    if extra:
        raise BenchError(f"readings before edge {extra[0]}, past the stimulus")
    return bits, supply, readings


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"no number in the deck's line {line!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"no number in the deck's line {line!r}")
    return value


def as_bits(volts, supply):
    """1 within 10 % of the supply, 0 within 10 % of ground, else None."""
    if volts >= 0.9 * supply:
        return 1
    if volts <= 0.1 * supply:
        return 0
    return None


def ideal(bits, edge):
    """Q0..Q15 of an ideal shift register, cleared, before rising edge `edge`."""
    return [bits[edge - 1 - stage] if edge - 1 - stage >= 0 else 0 for stage in range(STAGES)]


def count_errors(bits, supply, readings):
    """Readings unlike the ideal shift register's bits."""
    errors = 0
    for edge, row in sorted(readings.items()):
        wanted = ideal(bits, edge)
        errors += sum(as_bits(volts, supply) != bit for volts, bit in zip(row, wanted))
    return errors


def count_mismatches(model, supply, readings):
    """Cycles whose readings differ from the model's Q0..Q15 in any stage; a cycle the model lacks differs."""
    mismatches = 0
    for edge, row in sorted(readings.items()):
        ours = [as_bits(volts, supply) for volts in row]
        theirs = model.get(edge)
        if theirs is None or ours != theirs:
            mismatches += 1
    return mismatches


def testbench(bits):
    """An Icarus bench that drives the model as the deck drives the chain and prints Q0..Q15 before each edge."""
    ports = ", ".join([".SDI(SDI)", ".CLK(CLK)", ".SHIFT(SHIFT)", ".LOAD(1'b0)", ".RESET_B(RESET_B)"]
                      + [f".D{stage}(1'b0)" for stage in range(STAGES)] + [f".Q{stage}(Q[{stage}])" for stage in range(STAGES)])
    lines = ["`timescale 1ns/1ps",
             "module bench;",
             "  reg SDI = 1'b0, CLK = 1'b0, SHIFT = 1'b0, RESET_B = 1'b0;",
             f"  wire [{STAGES - 1}:0] Q;",
             f"  chain16 dut ({ports});",
             "  task show(input integer count);",
             "    $display(\"model: before edge %0d %b%b%b%b%b%b%b%b%b%b%b%b%b%b%b%b\", count, "
             + ", ".join(f"Q[{stage}]" for stage in range(STAGES)) + ");",
             "  endtask",
             "  initial begin",
             "    #1 RESET_B = 1'b1; SHIFT = 1'b1;"]
    for edge, bit in enumerate(bits):
        lines += [f"    SDI = 1'b{bit};", "    #1 show(" + str(edge) + ");", "    CLK = 1'b1;", "    #1 CLK = 1'b0;"]
    lines += [f"    #1 show({len(bits)});", "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def read_model(text, edges):
    """{edge: [bits of Q0..Q15]} from the model's printout; x or z is no bit."""
    found = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            found[int(match[1])] = [int(char) if char in "01" else None for char in match[2]]
    missing = [edge for edge in range(edges) if edge not in found]
    if missing:
        raise BenchError(f"the model printed nothing before edge {missing[0]}")
    return found


def run_model(bits, model=MODEL):
    """The model's Q0..Q15 before each edge, from Icarus."""
    if not Path(model).exists():
        raise BenchError(f"the model {model} is missing")
    with tempfile.TemporaryDirectory(prefix="chain16_model_") as folder:
        bench = Path(folder, "bench.v")
        bench.write_text(testbench(bits))
        compiled = Path(folder, "bench.vvp")
        try:
            built = subprocess.run(["iverilog", "-o", str(compiled), str(bench), str(model)], capture_output=True, text=True)
            if built.returncode != 0:
                raise BenchError(f"iverilog refused the model: {built.stderr.strip()}")
            ran = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
        except FileNotFoundError as missing:
            raise BenchError(f"{missing.filename} is not on the PATH") from None
        if ran.returncode != 0:
            raise BenchError(f"vvp stopped with code {ran.returncode}: {ran.stderr.strip()}")
        return read_model(ran.stdout, len(bits) + 1)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        if not log.exists():
            raise BenchError(f"{log} is missing")
        bits, supply, readings = read_run(log.read_text(errors="replace"))
        errors = count_errors(bits, supply, readings)
        mismatches = count_mismatches(run_model(bits), supply, readings)
    except BenchError as error:
        print(f"chain16 bench: {error}", file=sys.stderr)
        return 1
    print(f"chain16 bench: {len(readings)} readings of {STAGES} stages, {len(bits)} bits shifted")
    spent = ELAPSED.search(log.read_text(errors="replace"))
    if spent:
        print(f"chain16 bench: ngspice took {float(spent[1]) / 60:.1f} minutes on one thread")
    print(f"errors = {errors}")
    print(f"model_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
