"""CLK stripe Elmore study against hand calculations and ngspice.

kotile.studies.clock_stripe estimates the spread of CLK arrival over a
configuration slice as the Elmore delay of a ladder, one segment a bit. These
tests check the ladder's delays against a three-segment hand calculation,
the study's spread for today's stripe against ngspice on the same 24-segment
ladder, each option's capacitance budget just either side of the 25 ps limit,
the spread's indifference to the order of its nodes, and the failure of each
input when it is missing or garbled.

Elmore's delay is the first moment of a node's impulse response. A step's
50 % crossing comes earlier than that (on a distributed line, 0.38 RC against
0.5 RC), but a ramp that rises over many times the ladder's slowest time
constant reaches every node delayed by exactly its first moment. So the
ngspice comparison drives the ladder with such a ramp and compares its 50 %
crossings with the Elmore delays; faster ramps, run in the same deck, must
spread less than Elmore says.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from kotile.studies import clock_stripe as study

CASES = Path(__file__).resolve().parent / "cases"
PICO, FEMTO = 1e-12, 1e-15
SUPPLY = 1.2  # V, the ramp's height; the RC ladder is linear, so any height gives the same times
START = 0.1e-9  # each ramp starts here
RAMPS = {"slow": 2e-9, "mid": 0.1e-9, "fast": 0.01e-9}  # 0-100 % rise of the input ramps
SLOW_OVER_TAU = 20  # the slow ramp lasts at least this many of the ladder's slowest time constants
# The 10 % that the study's brief allows would pass a ladder one segment off (24 x 25 / 2 against 24 x 23 / 2 is 8.7 %),
# so the slow ramp, which ngspice should match to well under 1 %, is held to 2 %.
NGSPICE_TOLERANCE = 0.02
OPTION_COUNT = 1 + len(study.WIDER) + 1 + len(study.SPINES)


def near(expected, rel=1e-9):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any two values in s or F."""
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def inputs():
    print("reading the committed LEF and Liberty, the kit's tech LEF and Magic's extract section")
    return study.read_inputs()


# Hand calculations

def test_three_segments_by_hand():
    print("three segments of 100 ohm with 10, 20 and 30 fF at their far nodes")
    network = study.ladder(3, 100.0, [10 * FEMTO, 20 * FEMTO, 30 * FEMTO])
    arrivals = study.elmore(network)
    # Each resistor times the capacitance beyond it, summed from the driver:
    # b1: 100 x (10 + 20 + 30) fF = 6 ps
    # b2: 6 ps + 100 x (20 + 30) fF = 11 ps
    # b3: 11 ps + 100 x 30 fF = 14 ps
    for bit, expected in (("b1", 6), ("b2", 11), ("b3", 14)):
        assert arrivals[bit] == near(expected * PICO, rel=1e-9), bit
    assert study.spread(arrivals, network.bits) == near(8 * PICO, rel=1e-9)


def test_driver_moves_no_spread():
    print("the same ladder behind a 50 ohm driver, and an equal ladder fed at its middle behind one")
    network = study.ladder(3, 100.0, [10 * FEMTO, 20 * FEMTO, 30 * FEMTO], driver=50.0)
    arrivals = study.elmore(network)
    # 50 ohm x 60 fF = 3 ps more at every bit: 9, 14 and 17 ps
    for bit, expected in (("b1", 9), ("b2", 14), ("b3", 17)):
        assert arrivals[bit] == near(expected * PICO, rel=1e-9), bit
    assert study.spread(arrivals, network.bits) == near(8 * PICO, rel=1e-9)
    # Fed between b2 and b3 of four equal bits (100 ohm, 10 fF): b2 and b3 at 100 x 20 fF = 2 ps, b1 and b4 at 3 ps
    bare = study.elmore(study.ladder(4, 100.0, 10 * FEMTO, feed="middle"))
    driven = study.elmore(study.ladder(4, 100.0, 10 * FEMTO, feed="middle", driver=50.0))
    assert [bare[bit] / PICO for bit in ("b1", "b2", "b3", "b4")] == near([3, 2, 2, 3], rel=1e-9)
    assert [driven[bit] - bare[bit] for bit in ("b1", "b2", "b3", "b4")] == near([2 * PICO] * 4, rel=1e-9)


def test_spread_either_order():
    print("the spread of unequal arrivals given in both orders, and of a ladder listed both ways")
    arrivals = {"b1": 3 * PICO, "b2": 5 * PICO, "b3": 1 * PICO}
    assert study.spread(arrivals, ["b1", "b2", "b3"]) == near(4 * PICO)
    assert study.spread(arrivals, ["b3", "b2", "b1"]) == near(4 * PICO)
    assert study.spread(dict(reversed(list(arrivals.items())))) == near(4 * PICO)
    # Latest first and earliest last, then the other way round
    assert study.spread({"b1": 9 * PICO, "b2": 4 * PICO, "b3": 2 * PICO}) == near(7 * PICO)
    assert study.spread({"b1": 2 * PICO, "b2": 4 * PICO, "b3": 9 * PICO}) == near(7 * PICO)
    # The three-segment ladder with its capacitances the other way round: 6, 6 + 3 = 9 and 9 + 1 = 10 ps
    network = study.ladder(3, 100.0, [30 * FEMTO, 20 * FEMTO, 10 * FEMTO])
    arrivals = study.elmore(network)
    assert [arrivals[bit] / PICO for bit in network.bits] == near([6, 9, 10], rel=1e-9)
    assert study.spread(arrivals, network.bits) == near(4 * PICO, rel=1e-9)
    assert study.spread(arrivals, list(reversed(network.bits))) == near(4 * PICO, rel=1e-9)
    # The same network with its resistors and capacitors listed from the far end
    backward = study.Network(list(reversed(network.resistors)), dict(reversed(list(network.capacitors.items()))),
                             network.source, list(reversed(network.bits)))
    assert study.elmore(backward) == near(arrivals, rel=1e-12)
    # Fed at the middle, the latest bits are the ends and the earliest the two middle ones
    network = study.ladder(4, 100.0, 10 * FEMTO, feed="middle")
    arrivals = study.elmore(network)
    assert study.spread(arrivals, network.bits) == near(1 * PICO, rel=1e-9)
    assert study.spread(arrivals, list(reversed(network.bits))) == near(1 * PICO, rel=1e-9)


def test_via_stacks_by_hand():
    print("a stripe and a spine joined through a via stack, one bit, then with vias of no resistance")
    # 100 ohm stripe to b1, 100 ohm spine to s1, 100 ohm via between them, 10 fF at b1:
    # b1 sees 100 ohm beside 100 + 100 ohm, 66.7 ohm x 10 fF = 0.667 ps; s1 sits at half the via's drop, 0.333 ps
    arrivals = study.elmore(study.meshed(1, 100.0, 100.0, 100.0, 10 * FEMTO, 0.0))
    assert arrivals["b1"] == near(2 / 3 * PICO) and arrivals["s1"] == near(1 / 3 * PICO)
    # With vias of almost no resistance the mesh is the ladder of the two in parallel, 100 || 50 = 33.3 ohm a bit
    network = study.meshed(3, 100.0, 50.0, 1e-6, 10 * FEMTO, 2 * FEMTO)
    parallel = study.ladder(3, 100 / 3, 12 * FEMTO)
    assert study.spread(study.elmore(network), network.bits) == near(
        study.spread(study.elmore(parallel), parallel.bits), rel=1e-6)


def test_closed_forms(inputs):
    print("each option's spread against R C N (N - 1) / 2 from its end or middle")
    rows = study.study(inputs)
    assert len(rows) == OPTION_COUNT
    for row in rows:
        ohms, farads = row["ohms"], row["farads"]
        for count in study.BITS:
            # An end-fed ladder: bit N at R C N (N + 1) / 2, bit 1 at R C N; a middle feed is two of count / 2
            half = count // 2 if row["option"].label.endswith("middle") else count
            assert row[count] == near(ohms * farads * half * (half - 1) / 2, rel=1e-9), (row["option"].label, count)
    # Today's stripe: 0.088 ohm/sq / 0.2 um x 32.16 um = 14.15 ohm a bit, 52.3 ps over 24 bits
    print(f"today's stripe: {rows[0]['ohms']:.2f} ohm and {rows[0]['farads'] / FEMTO:.2f} fF a bit, "
          f"{rows[0][20] / PICO:.1f} ps over 20 bits and {rows[0][24] / PICO:.1f} ps over 24")


# Against ngspice

def slowest_time_constant(count, ohms, farads):
    """The largest eigenvalue of G^-1 C of an end-fed ladder, in s."""
    conductance = numpy.zeros((count, count))
    for number in range(count):
        conductance[number, number] += 1 / ohms
        if number + 1 < count:
            conductance[number, number] += 1 / ohms
            conductance[number, number + 1] = conductance[number + 1, number] = -1 / ohms
    return float(max(numpy.linalg.eigvals(numpy.linalg.solve(conductance, numpy.eye(count) * farads)).real))


def ladder_deck(count, ohms, farads, stop):
    lines = ["* CLK stripe ladders, one for each input ramp; written by tests/test_clock_stripe.py"]
    for name, ramp in RAMPS.items():
        lines.append(f"V{name} {name}0 0 PWL(0 0 {START:.6g} 0 {START + ramp:.6g} {SUPPLY} {stop:.6g} {SUPPLY})")
        for number in range(1, count + 1):
            lines.append(f"R{name}{number} {name}{number - 1} {name}{number} {ohms:.9g}")
            lines.append(f"C{name}{number} {name}{number} 0 {farads:.9g}")
    lines += [".options reltol=1e-6 abstol=1e-15 vntol=1e-9", f".tran 0.1p {stop:.6g} 0 0.5p"]
    for name in RAMPS:
        for number in range(count + 1):
            lines.append(f".meas tran {name}_{number} WHEN v({name}{number})={SUPPLY / 2} RISE=1")
    return "\n".join(lines + [".end", ""])


def run_ngspice(folder, deck, count):
    """{ramp name: [50 % crossing in s of node 0 (the input) to count]}; a missing or garbled value fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except FileNotFoundError:
        pytest.fail("ngspice is not on the PATH")
    text = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed on {folder / 'deck.sp'}: {text[-400:]}"
    found = {}
    for match in re.finditer(r"^\s*(\w+?)_(\d+)\s*=\s*(\S+)", text, re.M):
        try:
            found[match[1], int(match[2])] = float(match[3])
        except ValueError:
            pytest.fail(f"ngspice printed {match[1]}_{match[2]} as {match[3]!r}")
    missing = [f"{name}_{number}" for name in RAMPS for number in range(count + 1) if (name, number) not in found]
    assert not missing, f"ngspice printed no {', '.join(missing[:3])}; see {folder}"
    return {name: [found[name, number] for number in range(count + 1)] for name in RAMPS}


def test_against_ngspice(inputs, tmp_path):
    count = study.SIZED
    option = study.options(inputs)[0]
    network = option.build(count, inputs.pin_capacitance)
    ohms, farads = option.ohms, inputs.pin_capacitance + option.extra
    elmore = study.spread(study.elmore(network), network.bits)
    tau = slowest_time_constant(count, ohms, farads)
    print(f"{count} segments of {ohms:.3f} ohm and {farads / FEMTO:.3f} fF; slowest time constant {tau / PICO:.1f} ps")
    assert RAMPS["slow"] >= SLOW_OVER_TAU * tau, "the slow ramp is too fast to give first moments"
    print(f"running ngspice on {count}-segment ladders with {', '.join(f'{ramp / PICO:g} ps' for ramp in RAMPS.values())} ramps")
    crossings = run_ngspice(tmp_path / "ngspice", ladder_deck(count, ohms, farads, START + RAMPS["slow"] + 0.5e-9), count)
    spreads = {name: max(times[1:]) - min(times[1:]) for name, times in crossings.items()}
    for name, value in spreads.items():
        print(f"{name} ramp: 50 % spread {value / PICO:.2f} ps against Elmore {elmore / PICO:.2f} ps ({value / elmore:.3f})")
    assert spreads["slow"] == near(elmore, rel=NGSPICE_TOLERANCE)
    # Each bit's arrival behind the slow ramp's own 50 % crossing is its Elmore delay
    arrivals = study.elmore(network)
    for number, bit in enumerate(network.bits, 1):
        assert crossings["slow"][number] - crossings["slow"][0] == near(arrivals[bit], rel=NGSPICE_TOLERANCE), bit
    for name in ("mid", "fast"):
        assert spreads[name] < elmore, f"the {name} ramp's 50 % spread is above Elmore's"


# Just past each limit

@pytest.mark.parametrize("number", range(OPTION_COUNT))
def test_budget_edges(inputs, number):
    option = study.options(inputs)[number]
    largest = study.budget(option.build, study.SIZED)
    print(f"{option.label}: {largest / FEMTO:.2f} fF a bit over {study.SIZED} bits")
    assert largest > 0, f"{option.label} misses {study.LIMIT / PICO:g} ps at any capacitance"
    over = study.arrival_spread(option.build, study.SIZED, largest * 1.01)
    under = study.arrival_spread(option.build, study.SIZED, largest * 0.99)
    assert over > study.LIMIT, f"{option.label}: {over / PICO:.3f} ps at the budget plus 1 %"
    assert under <= study.LIMIT, f"{option.label}: {under / PICO:.3f} ps at the budget less 1 %"


def test_budget_of_today(inputs):
    print("today's stripe: 25 ps / (R x 24 x 23 / 2) less the tap's stripe piece")
    option = study.options(inputs)[0]
    expected = study.LIMIT / (option.ohms * 24 * 23 / 2) - option.extra
    assert study.budget(option.build, 24) == near(expected, rel=1e-9)
    # Today's 13.3 fF is over it, so the study must mark today's stripe over the limit at 24 bits
    assert study.arrival_spread(option.build, 24, inputs.pin_capacitance) > study.LIMIT


def test_table_marks(inputs):
    print("the table marks a spread 0.1 % over 25 ps, and not one 0.1 % under")
    option = study.options(inputs)[0]
    row = {"option": option, "ohms": option.ohms, "farads": 1e-14, "lef": 0.0, "step": 0.0, "budget": 0.0,
           study.BITS[0]: study.LIMIT * 0.999, study.BITS[1]: study.LIMIT * 1.001}
    line = study.table(inputs, [row]).splitlines()[-1]
    assert "| 25.0 | 25.0 (over) |" in line, line
    row[study.BITS[0]], row[study.BITS[1]] = row[study.BITS[1]], row[study.BITS[0]]
    line = study.table(inputs, [row]).splitlines()[-1]
    assert "| 25.0 (over) | 25.0 |" in line, line


# Inputs

def test_case_inputs():
    print("reading the test cases' tech LEF, extract section and femtofarad Liberty")
    layers = study.read_tech_lef(CASES / "clock_stripe_tech.lef", ["Metal3", "Metal5", "TopMetal1"])
    assert layers["Metal3"].rpersq == 0.103 and layers["Metal3"].width == 0.20
    # 0.00713 fF/um2 x 1 um + 2 x 0.0437 fF/um for a 1 um Metal5 wire
    assert layers["Metal5"].capacitance_per_um(1.0) == near((7.13e-6 + 2 * 4.37e-5) * PICO)
    assert layers["TopMetal1"].width == 1.64
    sheets, contacts = study.read_extraction(CASES / "clock_stripe_extract.tech")
    # The default variant "()" comes after "(hr)" in the file, and its values count
    assert sheets == {"metal3": 0.088, "metal5": 0.088, "metal6": 0.018}
    assert contacts == {"via3": 9.0, "via4": 9.0, "via5": 2.2}
    assert study.read_pin_capacitance(CASES / "clock_stripe_ff.lib", "cfgbit", "CLK") == near(20 * FEMTO)
    inputs = study.read_inputs(lib=CASES / "clock_stripe_ff.lib", tech_lef=CASES / "clock_stripe_tech.lef",
                               extraction=CASES / "clock_stripe_extract.tech")
    assert inputs.pin_capacitance == near(20 * FEMTO)
    assert inputs.sheet("Metal3") == 0.088 and inputs.sheet("Metal3", "lef") == 0.103
    # What each option adds to a bit's pin capacitance, from the case tech LEF's pF values:
    # the tap's 0.96 um of 0.20 um Metal3, (1.2e-5 x 0.20 + 2 x 4.48e-5) pF/um = 0.0920 fF/um, 0.0883 fF;
    # a 0.40 um stripe's tap piece 0.0944 fF/um x 0.96 um and its extra 0.20 um over the 31.2 um cfgbit, 0.0749 fF;
    # a 1 um Metal5 spine, (7.13e-6 + 2 x 4.37e-5) pF/um x 32.16 um = 3.040 fF, beside the tap piece.
    found = {option.label: option.extra / FEMTO for option in study.options(inputs)}
    assert found["Metal3 0.20 um, left end"] == near(0.0920 * 0.96)
    assert found["Metal3 0.40 um, left end"] == near(0.0944 * 0.96 + 0.012 * 0.20 * 31.2)
    assert found["Metal5 1.00 um spine, left end"] == near(0.0920 * 0.96 + 0.09453 * 32.16)


def test_kit_inputs(inputs):
    print(f"kit: Metal3 {inputs.sheet('Metal3'):g} ohm/sq extracted, {inputs.sheet('Metal3', 'lef'):g} in the tech LEF")
    assert inputs.bit_width == 31.2 and inputs.tap_width == 0.96 and inputs.stripe_width == 0.2
    assert inputs.pin_capacitance > 0
    # The table's resistance is the extraction's
    assert study.options(inputs)[0].ohms == near(inputs.sheet("Metal3") / 0.2 * 32.16)


BAD = [
    ("no CLK pin in the Liberty", {"lib": CASES / "clock_stripe_no_clk.lib"}, "has no pin CLK"),
    ("CLK capacitance no number", {"lib": CASES / "clock_stripe_garbled_capacitance.lib"}, "no number"),
    ("no Liberty", {"lib": CASES / "clock_stripe_missing.lib"}, "is missing"),
    ("LEF without SIZE", {"cell_lef": CASES / "clock_stripe_no_size.lef"}, "has no SIZE"),
    ("LEF SIZE without its height", {"cell_lef": CASES / "clock_stripe_garbled_size.lef"}, "has no SIZE"),
    ("CLK stripe short of the cell", {"cell_lef": CASES / "clock_stripe_short_clk.lef"}, "no Metal3 stripe across"),
    ("CLK stripe with a gap between its pin ends", {"cell_lef": CASES / "clock_stripe_gap_clk.lef"}, "no Metal3 stripe across"),
    ("LEF without cfgbit", {"cell_lef": CASES / "clock_stripe_tech.lef"}, "has no MACRO cfgbit"),
    ("tech LEF without Metal3 RPERSQ", {"tech_lef": CASES / "clock_stripe_no_rpersq.lef"}, "Metal3 has no RESISTANCE RPERSQ"),
    ("tech LEF Metal3 RPERSQ no number", {"tech_lef": CASES / "clock_stripe_garbled_rpersq.lef"}, "no number"),
    ("extraction without metal3", {"extraction": CASES / "clock_stripe_no_metal3.tech"}, "no resist for metal3"),
    ("extraction not Magic's", {"extraction": CASES / "clock_stripe_tech.lef"}, "no extract section"),
]


def test_stripe_from_pin_ends_and_obs():
    print("a CLK pin at the stripe's ends, with OBS between, is the whole stripe")
    assert study.read_stripe_width(CASES / "clock_stripe_ends_clk.lef", "cfgbit", "CLK", "Metal3", 31.2) == near(0.2)


@pytest.mark.parametrize("case", BAD, ids=[case[0] for case in BAD])
def test_bad_inputs(case):
    name, paths, message = case
    print(f"{name}: must fail")
    good = {"tech_lef": CASES / "clock_stripe_tech.lef", "extraction": CASES / "clock_stripe_extract.tech"}
    with pytest.raises(study.StudyError, match=message):
        study.read_inputs(**(good | paths))


def test_bad_networks():
    print("a cut-off node and a zero resistor must fail")
    with pytest.raises(study.StudyError, match="reach no source"):
        study.elmore(study.Network([("source", "b1", 1.0), ("b2", "b3", 1.0)], {"b1": 1e-15, "b3": 1e-15}, "source", []))
    with pytest.raises(study.StudyError, match="0.0 ohm"):
        study.elmore(study.Network([("source", "b1", 0.0)], {"b1": 1e-15}, "source", ["b1"]))
    with pytest.raises(study.StudyError, match="no arrival"):
        study.spread({}, [])


def test_command(capsys):
    print("the command on the defaults, then on a missing Liberty")
    assert study.main([]) == 0
    printed = capsys.readouterr().out
    assert printed.count("| Metal3 0.20 um, left end |") == 1 and "TopMetal1" in printed
    assert study.main(["--lib", str(CASES / "clock_stripe_missing.lib")]) == 1
    assert "is missing" in capsys.readouterr().err
