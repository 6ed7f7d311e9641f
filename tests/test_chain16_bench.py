"""chain16 bench script tests: its counts, and the runs it must refuse.

benches/chain16.py reads the deck's output and counts wrong readings and
cycles unlike the Verilog model. These tests feed it made-up deck output:
an ideal run, one reading off, one cycle unlike the model in one stage and in
two, a missing reading, a garbled line, a run that stopped short and a run
with no stimulus. The committed model runs in Icarus on a short stimulus and
must give an ideal shift register's bits.
"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "chain16.py"

spec = importlib.util.spec_from_file_location("chain16_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BITS = [0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
SUPPLY = 1.2


def run_log(bits=BITS, change=None, drop=None, extra=""):
    """Deck output of an ideal chain; change maps (edge, stage) to volts, drop names one reading to leave out."""
    # ngspice quotes the stimulus line, whose echo expands a whole vector
    lines = ["Circuit: chain16 bench", f"\"chain16: stimulus period 2E-09 s, bits {' '.join(map(str, bits))}\""]
    for edge in range(len(bits) + 1):
        for stage, bit in enumerate(bench.ideal(bits, edge)):
            if (edge, stage) == drop:
                continue
            volts = (change or {}).get((edge, stage), bit * SUPPLY)
            lines.append(f"chain16: before edge {edge}, Q{stage} reads {volts} V")
    lines.append(f"chain16: supply {SUPPLY} V")
    return "\n".join(lines) + "\n" + extra


def counts(text, model=None):
    bits, supply, readings = bench.read_run(text)
    model = model or {edge: bench.ideal(bits, edge) for edge in range(len(bits) + 1)}
    return bench.count_errors(bits, supply, readings), bench.count_mismatches(model, supply, readings)


def test_ideal_run_counts_nothing():
    assert counts(run_log()) == (0, 0)


def test_reading_just_inside_and_just_past_ten_percent():
    # A 1 read at 90 % of the supply is a 1; at 89.9 % it is no bit, wrong and unlike the model
    assert counts(run_log(change={(4, 0): 0.9 * SUPPLY})) == (0, 0)
    assert counts(run_log(change={(4, 0): 0.899 * SUPPLY})) == (1, 1)
    assert counts(run_log(change={(3, 0): 0.1 * SUPPLY})) == (0, 0)
    assert counts(run_log(change={(3, 0): 0.101 * SUPPLY})) == (1, 1)


def test_one_cycle_unlike_the_model_is_one_mismatch():
    bits = BITS
    model = {edge: bench.ideal(bits, edge) for edge in range(len(bits) + 1)}
    one = model | {7: [1 - model[7][0]] + model[7][1:]}
    print("the model differs from ngspice in one stage of cycle 7")
    assert counts(run_log(), one) == (0, 1)
    two = model | {7: [1 - bit for bit in model[7][:2]] + model[7][2:]}
    print("the model differs in two stages of cycle 7")
    assert counts(run_log(), two) == (0, 1)
    print("and in cycle 9 as well")
    three = two | {9: [1 - model[9][0]] + model[9][1:]}
    assert counts(run_log(), three) == (0, 2)


def test_model_without_a_cycle_is_a_mismatch():
    model = {edge: bench.ideal(BITS, edge) for edge in range(len(BITS))}
    assert counts(run_log(), model) == (0, 1)


def test_missing_reading_fails():
    with pytest.raises(bench.BenchError, match="no reading of Q5 before edge 12"):
        bench.read_run(run_log(drop=(12, 5)))


def test_garbled_reading_fails():
    with pytest.raises(bench.BenchError, match="no number"):
        bench.read_run(run_log(change={(2, 3): "nan"}))
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_run(run_log(extra="chain16: before edge 3, Q2 reads about a volt\n"))


def test_run_that_stopped_short_fails():
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.read_run(run_log(extra="chain16: the run stopped at 1e-08 s, short of 4e-08 s\n"))


def test_run_without_stimulus_or_supply_fails():
    with pytest.raises(bench.BenchError, match="no stimulus"):
        bench.read_run("\n".join(line for line in run_log().splitlines() if "stimulus" not in line))
    with pytest.raises(bench.BenchError, match="no supply"):
        bench.read_run("\n".join(line for line in run_log().splitlines() if "supply" not in line))


def test_missing_log_fails(tmp_path, capsys):
    assert bench.main([str(tmp_path / "run.log")]) == 1
    assert "errors =" not in capsys.readouterr().out


def test_committed_model_shifts_like_an_ideal_register():
    model = bench.run_model(BITS, ROOT / "verilog" / "chain16.v")
    for edge in range(len(BITS) + 1):
        assert model[edge] == bench.ideal(BITS, edge), f"before edge {edge}"


def test_missing_model_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.run_model(BITS, tmp_path / "chain16.v")


def test_main_prints_both_figures(tmp_path, capsys, monkeypatch):
    log = tmp_path / "run.log"
    log.write_text(run_log())
    monkeypatch.chdir(ROOT)
    assert bench.main([str(log)]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out and "model_mismatches = 0" in out
