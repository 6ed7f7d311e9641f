"""Clock pin energy of cfgbit against a separate deck.

The Liberty gives cfgbit's CLK pin an internal_power group for each when
condition. A configured, idle macro clocks its bits in hold, so this module
checks the condition of a held 1 (RESET_B high, SHIFT and LOAD low, Q at 1)
at two points: the typical corner at an input slew of 0.1 ns, and the slow
corner at 0.02 ns, where the Liberty's rise and fall lie far enough apart
for the tolerance to catch a swap. The deck resets the bit, shifts a 1 in,
holds it for several clock cycles with SDI and D high (the characteriser
holds them low), and integrates the supply current over one rising and one
falling clock edge, less the quiet current of the same state measured a
cycle earlier. A second deck enters hold with LOAD falling while the clock
is high, and measures the first falling edge after it, which costs more than
a steady one; the characteriser runs one clock cycle in a state before it
measures there, so the Liberty holds the steady edge.
A third set of decks, at the slow corner only, checks the condition of a
stored 0 that the clock keeps (RESET_B high, Q at 0, the next state 0) at
each of its eight side states: held, shifting a 0 and loading a 0. Each
resets the bit, sets its side inputs with the clock low and measures the
rising and falling edges of a cycle in steady hold, as above.
The stimulus, the measurement, the reading of the when text and of
ngspice's output are this module's own; the kit's model lines, ngspice's
set-up and the corner list come from kotile.characterise.run.
"""

import concurrent.futures
import math
import re
from pathlib import Path

import pytest

from kotile.characterise import run
from separate_decks import liberty_pins, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELL = "cfgbit"
NETLIST = ROOT / "build/extracted/cfgbit.spice"
INPUTS = ("SDI", "D", "SHIFT", "LOAD", "CLK", "RESET_B")
OUTPUT = "Q"
RAMP_PER_SLEW = 1 / 0.6  # rail to rail over 20 to 80 %
QUICK = 0.05e-9  # slew of the edges that only set the bit up
LOAD = 1e-15  # on Q, as at the characteriser's lightest load
PERIOD = 5e-9  # of the clock, high half the time
FIRST_RISE = 1.5e-9  # 50 % crossing of the rising clock edge that shifts the 1 in
SHIFT_FALL = 5.0e-9  # SHIFT falls here, with the clock low
LOAD_FALL = 2.7e-9  # or LOAD falls here, with the clock high
CYCLES = 5  # of the clock, the first storing the 1
# How the bit enters hold, and the (measured, quiet) cycles of each edge
ENTRIES = {
    # SHIFT falls with the clock low; the edges of the third cycle after, in steady hold
    "steady": {"rise": (3, 2), "fall": (3, 2)},
    # The side inputs of a kept 0 move with the clock low before its first edge; the edges of the fourth cycle
    "zero": {"rise": (3, 2), "fall": (3, 2)},
    # LOAD falls with the clock high, as before the characteriser's clock edges; its first falling edge after
    "first": {"rise": (1, 2), "fall": (0, 1)},
}
LEAD = 0.1e-9  # a window opens this long before its edge's ramp starts
QUIET = 0.8e-9  # the last part of the same edge's window in the quiet cycle gives the quiet current
HOLD = {"SDI": 1, "D": 1, "SHIFT": 0, "LOAD": 0, "RESET_B": 1, OUTPUT: 1}  # the checked state, clock aside
HOLD_ENTRIES = ("steady", "first")  # the decks of the held 1
# The side states of a kept 0: held with each SDI and D, shifting a 0 with LOAD and D low or high, loading a 0 with each SDI
ZERO_STATES = tuple({"SDI": sdi, "D": d, "SHIFT": shift, "LOAD": load, "RESET_B": 1, OUTPUT: 0}
                    for shift, load, sdi, d in ((0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 1, 0), (0, 0, 1, 1),
                                                (1, 0, 0, 0), (1, 1, 0, 1), (0, 1, 0, 0), (0, 1, 1, 0)))
ZERO_SET = 0.8e-9  # the side inputs of a kept 0 move here, the clock low, after RESET_B releases
ZERO_POINT = ("slow_1p08V_125C", 0.02e-9)
# Of a kept 0's rise plus fall. In a scratch run of these decks the Liberty lay 1.3 % (slow) and 1.9 % (typical) below them
# in every state; the sign-off arcs check gives 36.8 to 43.8 fJ at the slow corner, twice these decks' 18.4 fJ.
ZERO_TOLERANCE = 0.10
# Of the separate energy. Measured the characteriser's way (the slot's integral less its end current times its length), this
# deck's waveform gives the same energies within 0.2 %; the hold cycles differ from each other by less than 1 %, and a tenth
# of the tolerances with a fifth of the largest step moves them by less than 0.5 %.
TOLERANCE = 0.03
BOUND = 10  # the hand estimate's upper bound over its lower


# Write and run the deck

def ramp(at, slew, low, high, vdd):
    """PWL points of a straight ramp from low to high (shares of vdd) whose 50 % crossing is at."""
    half = slew * RAMP_PER_SLEW / 2
    return [(at - half, low * vdd), (at + half, high * vdd)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def rise_at(cycle):
    return FIRST_RISE + cycle * PERIOD


def window(cycle, rising, slew):
    """(start, stop) of the window of one clock edge: from just before its ramp to just before the next edge's ramp."""
    edge = rise_at(cycle) + (0 if rising else PERIOD / 2)
    start = edge - slew * RAMP_PER_SLEW / 2 - LEAD
    return start, start + PERIOD / 2


def waveforms(vdd, slew, entry, state=None):
    """{pin: PWL points}: RESET_B releases, the first clock edge shifts SDI's 1 in and SHIFT falls with the clock low (steady),
    or it loads D's 1 and LOAD falls with the clock high (first), or the side inputs move from low to state's levels with the
    clock low and the reset 0 stays (zero); the clock runs on."""
    clock = [(0.0, 0.0)]
    for cycle in range(CYCLES):
        clock += ramp(rise_at(cycle), slew, 0, 1, vdd) + ramp(rise_at(cycle) + PERIOD / 2, slew, 1, 0, vdd)
    found = {"SDI": [(0.0, vdd)], "D": [(0.0, vdd)], "SHIFT": [(0.0, 0.0)], "LOAD": [(0.0, 0.0)], "CLK": clock,
             "RESET_B": [(0.0, 0.0)] + ramp(0.3e-9, QUICK, 0, 1, vdd)}
    if entry == "steady":
        found["SHIFT"] = [(0.0, vdd)] + ramp(SHIFT_FALL, QUICK, 1, 0, vdd)
    elif entry == "first":
        found["LOAD"] = [(0.0, vdd)] + ramp(LOAD_FALL, QUICK, 1, 0, vdd)
    elif entry == "zero":
        if state is None:
            raise ValueError("the zero entry needs a side state")
        for pin in ("SDI", "D", "SHIFT", "LOAD"):
            found[pin] = [(0.0, 0.0)] + (ramp(ZERO_SET, QUICK, 0, 1, vdd) if state[pin] else [])
    else:
        raise ValueError(f"no entry {entry!r}")
    return found


def ports(netlist):
    """The ports of .subckt cfgbit, in order."""
    assert netlist.exists(), f"{netlist} is missing (make extracts it)"
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    match = re.search(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", text)
    assert match, f"{netlist} has no .subckt {CELL}"
    found = [word for word in match[1].split() if "=" not in word]
    assert {port.upper() for port in found} == {*INPUTS, OUTPUT, "VDD", "VSS"}, f"{netlist}: .subckt {CELL} has ports {' '.join(found)}"
    return found


def deck(corner, netlist, slew, entry, state=HOLD):
    """The deck at one corner, the clock's edges at slew (s), hold entered as entry says, at state's side levels (zero)."""
    vdd = corner.vdd
    measures = []
    for edge, rising in (("rise", True), ("fall", False)):
        measured, quiet = ENTRIES[entry][edge]
        start, stop = window(measured, rising, slew)
        quiet_end = window(quiet, rising, slew)[1]
        measures += [f"meas tran {edge}_charge integ i(vvdd) from={start:.9g} to={stop:.9g}",
                     f"meas tran {edge}_quiet avg i(vvdd) from={quiet_end - QUIET:.9g} to={quiet_end:.9g}",
                     f"meas tran {edge}_q find v(q) at={stop:.9g}"]
    stored = rise_at(0) + PERIOD / 2 - 0.2e-9
    end = window(CYCLES - 2, False, slew)[1] + 0.2e-9
    return "\n".join([
        f"* Generated by tests/test_clock_energy.py: {CELL} clock energy in hold with Q at {state[OUTPUT]} ({entry}), "
        f"at {corner.name}, clock slew {slew * 1e9:g} ns, {' '.join(f'{pin}={level}' for pin, level in state.items())}",
        *run.header(corner),
        f'.include "{netlist}"',
        "xbit " + " ".join(port.lower() for port in ports(netlist)) + f" {CELL}",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        *[f"v{pin.lower()} {pin.lower()} 0 {pwl(points)}" for pin, points in waveforms(vdd, slew, entry, state).items()],
        f"cq q 0 {LOAD:.6g}",
        ".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16",
        ".control",
        "set num_threads=1",
        f"tran 2p {end:.9g} 0 10p",
        f"meas tran stored_q find v(q) at={stored:.9g}",
        *measures,
        "quit",
        ".endc",
        ".end",
        "",
    ])


NAMES = ("stored_q", "rise_charge", "rise_quiet", "rise_q", "fall_charge", "fall_quiet", "fall_q")


def read_values(text):
    """{name: value} of every measurement; a missing, repeated or garbled value fails."""
    found = {}
    for match in re.finditer(r"^\s*([a-z_]+)\s*=\s*(\S+)", text, re.M):
        if match[1] not in NAMES:
            continue
        assert match[1] not in found, f"ngspice printed {match[1]} twice"
        try:
            value = float(match[2])
        except ValueError:
            raise AssertionError(f"ngspice printed {match[1]} as {match[2]!r}") from None
        assert math.isfinite(value), f"ngspice printed {match[1]} as {match[2]}"
        found[match[1]] = value
    missing = [name for name in NAMES if name not in found]
    assert not missing, f"ngspice printed no {missing[0]}"
    return found


def energy(charge, quiet, length, vdd):
    """Energy in pJ drawn from the supply over a window, from i(vvdd)'s integral less its quiet current over the window."""
    return -vdd * (charge - quiet * length) * 1e12


def energies(values, vdd, slew, entry, stored=1):
    """{edge: pJ}; Q must hold its stored level before and after the measured edges."""
    for name in ("stored_q", "rise_q", "fall_q"):
        assert abs(values[name] - stored * vdd) <= 0.05 * vdd, f"Q is at {values[name]:.4g} V at {name}, not at the stored {stored}"
    found = {}
    for edge, rising in (("rise", True), ("fall", False)):
        start, stop = window(ENTRIES[entry][edge][0], rising, slew)
        found[edge] = energy(values[f"{edge}_charge"], values[f"{edge}_quiet"], stop - start, vdd)
    return found


def simulate(corner, netlist, slew, entry, folder, state=HOLD):
    text = run_deck(folder, deck(corner, netlist, slew, entry, state))
    return read_values(text)


# Read the Liberty

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def evaluate(expression, levels):
    """A Liberty boolean expression at levels {pin: 0 or 1}: ! and ' not, & * and space and, ^ exclusive or, | + or."""
    tokens = []
    for name, constant, other in TOKEN.findall(expression):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        elif other.strip():
            tokens.append(("operator", other))
    tokens.append(("end", None))
    position = 0

    def peek():
        return tokens[position]

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = exclusive()
        while peek() in (("operator", "|"), ("operator", "+")):
            take()
            value = exclusive() | value
        return value

    def exclusive():
        value = both()
        while peek() == ("operator", "^"):
            take()
            value ^= both()
        return value

    def starts_factor(token):
        return token[0] in ("name", "constant") or token in (("operator", "!"), ("operator", "("))

    def both():
        value = factor()
        while peek() in (("operator", "&"), ("operator", "*")) or starts_factor(peek()):
            if peek()[0] == "operator" and peek()[1] in "&*":
                take()
            value = factor() & value
        return value

    def factor():
        kind, word = take()
        if (kind, word) == ("operator", "!"):
            value = 1 - factor()
        elif (kind, word) == ("operator", "("):
            value = either()
            if take() != ("operator", ")"):
                raise ValueError(f"unclosed parenthesis in {expression!r}")
        elif kind == "name":
            if word not in levels:
                raise ValueError(f"{expression!r} names {word}, which has no level")
            value = levels[word]
        elif kind == "constant":
            value = word
        else:
            raise ValueError(f"unexpected {word!r} in {expression!r}")
        while peek() == ("operator", "'"):
            take()
            value = 1 - value
        return value

    value = either()
    if peek()[0] != "end":
        raise ValueError(f"unexpected {peek()[1]!r} in {expression!r}")
    return value


def unquoted(value):
    return value.value if hasattr(value, "value") else str(value)


def clock_power(path):
    """(CLK capacitance in pF, [(when, rise, fall)]) of cfgbit, each of rise and fall a number in pJ or ([slews in ns], [pJ])."""
    pin = liberty_pins(path, CELL).get("CLK")
    assert pin is not None, f"{path}: {CELL} has no pin CLK"
    assert pin.get("capacitance") is not None, f"{path}: {CELL} pin CLK has no capacitance"
    groups = pin.get_groups("internal_power")
    assert groups, f"{path}: {CELL} pin CLK has no internal_power"
    found = []
    for group in groups:
        when = group.get("when")
        assert when is not None, f"{path}: an internal_power group of CLK has no when"
        edges = []
        for edge in ("rise_power", "fall_power"):
            tables = group.get_groups(edge)
            assert len(tables) == 1, f"{path}: CLK under {unquoted(when)} has {len(tables)} {edge} groups"
            table = tables[0]
            values = [float(value) for value in table.get_array("values").flatten()]
            if table.args and table.args[0] == "scalar":
                assert len(values) == 1, f"{path}: the scalar {edge} of CLK under {unquoted(when)} has {len(values)} values"
                edges.append(values[0])
            else:
                index = [float(value) for value in table.get_array("index_1").flatten()]
                assert len(index) == len(values) >= 2, (f"{path}: the {edge} of CLK under {unquoted(when)} has {len(index)} slews and "
                                                        f"{len(values)} values")
                edges.append((index, values))
        found.append((unquoted(when), *edges))
    return float(pin["capacitance"]), found


def at_slew(table, slew):
    """A 1-D table (or scalar) at slew in ns, linear between points and from the nearest pair outside them."""
    if isinstance(table, float):
        return table
    index, values = table
    at = max(0, min(len(index) - 2, next((k for k in range(len(index) - 1) if slew <= index[k + 1]), len(index) - 2)))
    share = (slew - index[at]) / (index[at + 1] - index[at])
    return values[at] + share * (values[at + 1] - values[at])


def holding(groups, levels):
    """The one group whose when holds at levels."""
    found = [group for group in groups if evaluate(group[0], levels)]
    assert len(found) == 1, f"{len(found)} when conditions of CLK hold at {levels}: {[group[0] for group in found]}"
    return found[0]


def agrees(liberty, separate, tolerance=TOLERANCE):
    return abs(liberty - separate) <= tolerance * abs(separate)


def apart(rise, fall):
    """Rise and fall differ by more than twice the tolerance, so that a swap cannot pass."""
    return abs(rise - fall) > 2 * TOLERANCE * max(abs(rise), abs(fall))


def within_estimate(rise, capacitance, vdd):
    """A rising clock edge's energy lies between CLK's gate charge energy C*VDD^2/2 and BOUND times it (pJ, pF, V)."""
    low = capacitance * vdd ** 2 / 2
    return low <= rise <= BOUND * low


# Check the reading and the limits

def test_evaluate_liberty_expressions():
    print("evaluating when texts in Liberty's operators")
    levels = {"A": 1, "B": 0, "Q": 1}
    assert evaluate("A&!B", levels) == 1
    assert evaluate("A B'", levels) == 1
    assert evaluate("A*B+Q", levels) == 1
    assert evaluate("!(A|B)", levels) == 0
    assert evaluate("A^Q", levels) == 0
    assert evaluate("RESET_B&Q&((SHIFT&SDI)|(!SHIFT&LOAD&D)|(!SHIFT&!LOAD&Q))", HOLD) == 1
    assert evaluate("RESET_B&Q&!((SHIFT&SDI)|(!SHIFT&LOAD&D)|(!SHIFT&!LOAD&Q))", HOLD) == 0
    for garbled in ("A&", "(A|B", "A&C", "A ) B", "A % B"):
        with pytest.raises(ValueError):
            evaluate(garbled, levels)


def test_holding_takes_exactly_one_condition():
    print("picking the condition that holds, and refusing none or two")
    groups = [("!RESET_B", 0.0, 0.0), ("RESET_B&Q", 1.0, 2.0), ("RESET_B&!Q", 3.0, 4.0)]
    assert holding(groups, HOLD)[0] == "RESET_B&Q"
    assert holding(groups[::-1], HOLD)[0] == "RESET_B&Q"
    with pytest.raises(AssertionError, match="0 when conditions"):
        holding([groups[0], groups[2]], HOLD)
    with pytest.raises(AssertionError, match="2 when conditions"):
        holding(groups + [("Q", 5.0, 6.0)], HOLD)


def test_at_slew_reads_points_and_between():
    print("reading a 1-D table at and between its slews")
    table = ([0.02, 0.1, 0.4], [1.0, 2.0, 5.0])
    assert at_slew(table, 0.1) == pytest.approx(2.0)
    assert at_slew(table, 0.25) == pytest.approx(3.5)
    assert at_slew(table, 0.06) == pytest.approx(1.5)
    assert at_slew(0.0, 0.1) == 0.0


def test_agreement_just_past_the_tolerance():
    print("judging energies at and just past the tolerance, a factor of 2 and a swap")
    separate = 0.0120
    assert agrees(separate * (1 + TOLERANCE * 0.99), separate)
    assert agrees(separate * (1 - TOLERANCE * 0.99), separate)
    assert not agrees(separate * (1 + TOLERANCE * 1.01), separate)
    assert not agrees(separate * (1 - TOLERANCE * 1.01), separate)
    assert not agrees(separate * 2, separate) and not agrees(separate / 2, separate)
    rise, fall = 0.0120, 0.0120 * (1 - 2.02 * TOLERANCE)
    assert apart(rise, fall) and apart(fall, rise)
    assert not (agrees(fall, rise) or agrees(rise, fall)), "a swap of values this far apart passed"
    assert not apart(rise, rise * (1 - 1.98 * TOLERANCE)) and not apart(rise * (1 - 1.98 * TOLERANCE), rise)


def test_estimate_bounds():
    print("bounding a clock edge's energy by CLK's gate capacitance")
    low = 0.0133 * 1.2 ** 2 / 2
    assert within_estimate(low * 1.001, 0.0133, 1.2) and within_estimate(low * BOUND * 0.999, 0.0133, 1.2)
    assert not within_estimate(low * 0.999, 0.0133, 1.2)
    assert not within_estimate(low * BOUND * 1.001, 0.0133, 1.2)


def test_energy_less_the_quiet_current():
    print("taking the energy from a charge, a quiet current and a window")
    # 10 fC drawn (i(vvdd) negative), 20 nA of it quiet over 2.5 ns
    assert energy(-10e-15, -20e-9, 2.5e-9, 1.2) == pytest.approx(1.2 * (10e-15 - 50e-18) * 1e12)


def test_read_values_refuses_missing_and_garbled_values():
    print("reading a short, a repeated and a garbled ngspice printout")
    full = "".join(f"{name} = 1.5e-14 from= 1 to= 2\n" for name in NAMES)
    assert read_values(full)["rise_charge"] == 1.5e-14
    with pytest.raises(AssertionError, match="no fall_q"):
        read_values(full.replace("fall_q =", "fall_x ="))
    with pytest.raises(AssertionError, match="twice"):
        read_values(full + "rise_q = 1.2\n")
    with pytest.raises(AssertionError, match="printed rise_quiet as"):
        read_values(full.replace("rise_quiet = 1.5e-14", "rise_quiet = failed"))


def test_energies_refuse_a_bit_that_moved():
    print("refusing a measurement where Q left its 1")
    values = dict.fromkeys(NAMES, -1e-14) | {"stored_q": 1.2, "rise_q": 1.2, "fall_q": 1.2}
    assert energies(values, 1.2, 0.1e-9, "steady")["rise"] > 0
    with pytest.raises(AssertionError, match="at fall_q"):
        energies(values | {"fall_q": 0.5}, 1.2, 0.1e-9, "steady")


def test_energies_refuse_a_zero_that_moved():
    print("refusing a measurement where Q left its 0, just past 5 % of the supply")
    values = dict.fromkeys(NAMES, -1e-14) | {"stored_q": 0.0, "rise_q": 0.05 * 1.08 * 0.99, "fall_q": -0.05 * 1.08 * 0.99}
    assert energies(values, 1.08, 0.02e-9, "zero", stored=0)["fall"] > 0
    with pytest.raises(AssertionError, match="at rise_q, not at the stored 0"):
        energies(values | {"rise_q": 0.05 * 1.08 * 1.01}, 1.08, 0.02e-9, "zero", stored=0)
    with pytest.raises(AssertionError, match="at stored_q, not at the stored 0"):
        energies(values | {"stored_q": 1.08}, 1.08, 0.02e-9, "zero", stored=0)


def test_zero_agreement_just_past_its_tolerance():
    print(f"judging a kept 0's rise plus fall at and just past {ZERO_TOLERANCE:.0%}, and at twice the figure")
    separate = 0.0184
    assert agrees(separate * (1 + ZERO_TOLERANCE * 0.99), separate, ZERO_TOLERANCE)
    assert agrees(separate * (1 - ZERO_TOLERANCE * 0.99), separate, ZERO_TOLERANCE)
    assert not agrees(separate * (1 + ZERO_TOLERANCE * 1.01), separate, ZERO_TOLERANCE)
    assert not agrees(separate * (1 - ZERO_TOLERANCE * 1.01), separate, ZERO_TOLERANCE)
    assert not agrees(separate * 2, separate, ZERO_TOLERANCE) and not agrees(separate / 2, separate, ZERO_TOLERANCE)


def test_zero_waveforms_set_the_side_inputs_with_the_clock_low():
    print("checking a kept 0's side inputs move once, before the first clock edge, and only where the state is high")
    for state in ZERO_STATES:
        found = waveforms(1.08, 0.02e-9, "zero", state)
        for pin in ("SDI", "D", "SHIFT", "LOAD"):
            points = found[pin]
            assert points[0] == (0.0, 0.0) and points[-1][1] == state[pin] * 1.08
            assert all(time < rise_at(0) - 0.02e-9 * RAMP_PER_SLEW / 2 for time, _ in points), f"{pin} moves after the clock"
    with pytest.raises(ValueError, match="needs a side state"):
        waveforms(1.08, 0.02e-9, "zero")


def test_missing_library_fails(tmp_path):
    print("reading a library that is not there")
    with pytest.raises(AssertionError, match="is missing"):
        clock_power(tmp_path / "kotile_nokit.lib")


def test_garbled_library_fails():
    print("reading a garbled library")
    with pytest.raises(AssertionError, match="does not parse"):
        clock_power(CASES / "separate_garbled.lib")


def test_library_without_clock_energy_fails():
    print("reading a library whose CLK has no internal_power")
    with pytest.raises(AssertionError, match="no internal_power"):
        clock_power(CASES / "separate_no_limits.lib")


def test_library_case_reads_tables_and_scalars():
    print("reading a small library with a table and a scalar CLK energy")
    capacitance, groups = clock_power(CASES / "separate_clock_power.lib")
    assert capacitance == pytest.approx(0.0133)
    assert [when for when, _, _ in groups] == ["!RESET_B", "RESET_B&Q", "RESET_B&!Q"]
    assert groups[2][1] == 0.0
    assert at_slew(groups[1][1], 0.1) == pytest.approx(0.0124) and at_slew(groups[1][2], 0.1) == pytest.approx(0.0117)


def test_missing_netlist_fails(tmp_path):
    print("writing a deck from a netlist that is not there")
    with pytest.raises(AssertionError, match="is missing"):
        deck(corners()["typ_1p20V_25C"], tmp_path / "cfgbit.spice", 0.1e-9, "steady")


def test_windows_lie_in_hold():
    print("checking the measured and quiet windows follow the select's fall and lie within the run")
    for slew in (0.02e-9, 0.4e-9):
        for entry, fall in (("steady", SHIFT_FALL), ("first", LOAD_FALL), ("zero", ZERO_SET)):
            for edge, rising in (("rise", True), ("fall", False)):
                measured, quiet = ENTRIES[entry][edge]
                start, stop = window(measured, rising, slew)
                assert start > fall + QUICK * RAMP_PER_SLEW + 0.5e-9, f"{entry} {edge} opens before the select settles"
                assert window(quiet, rising, slew)[1] - QUIET > fall + QUICK * RAMP_PER_SLEW
                assert stop < rise_at(CYCLES - 1) - slew * RAMP_PER_SLEW / 2
        # The first entry's falling edge is the first with the clock low after LOAD falls.
        assert rise_at(0) < LOAD_FALL < window(ENTRIES["first"]["fall"][0], False, slew)[0]
        assert window(3, True, slew)[1] == pytest.approx(window(3, False, slew)[0])
    with pytest.raises(ValueError, match="no entry"):
        waveforms(1.2, 0.1e-9, "later")


# Check the library and simulate

def corners():
    return {corner.name: corner for corner in run.corners(ROOT)}


def library(corner):
    return ROOT / f"build/lib/kotile_{corner}.lib"


POINTS = (("typ_1p20V_25C", 0.1e-9), ("slow_1p08V_125C", 0.02e-9))  # (corner, clock slew in s)

# Checks of a point that fail: listed misses
MISSES = {}


def cases(check):
    found = []
    for corner, slew in POINTS:
        reason = MISSES.get((check, corner))
        marks = [pytest.mark.xfail(reason=f"listed miss: {reason}", strict=True)] if reason else []
        found.append(pytest.param(corner, slew, marks=marks, id=f"{corner}-{slew * 1e9:g}ns"))
    return found


@pytest.mark.parametrize("corner", [corner for corner, _ in POINTS])
def test_conditions_split_every_state(corner):
    print(f"evaluating every CLK when condition of {library(corner).name} at every input state and stored level")
    _, groups = clock_power(library(corner))
    names = ["SDI", "D", "SHIFT", "LOAD", "RESET_B", OUTPUT]
    for number in range(2 ** len(names)):
        levels = {name: (number >> bit) & 1 for bit, name in enumerate(names)}
        holding(groups, levels)
    print(f"  each of {2 ** len(names)} states lies in exactly one of {len(groups)} conditions")


@pytest.fixture(scope="module")
def separate(tmp_path_factory):
    """{(corner, slew, entry): {edge: pJ}} of the separate decks at each point, two at once."""
    assert NETLIST.exists(), f"{NETLIST} is missing (make extracts it)"
    folder = tmp_path_factory.mktemp("clock_energy")
    work = [(corner, slew, entry) for corner, slew in POINTS for entry in HOLD_ENTRIES]
    print(f"simulating {CELL} in hold, {len(work)} decks")
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(simulate, corners()[corner], NETLIST, slew, entry, folder / f"{corner}_{slew * 1e9:g}_{entry}"):
                   (corner, slew, entry) for corner, slew, entry in work}
        for future in concurrent.futures.as_completed(futures):
            corner, slew, entry = futures[future]
            values = future.result()
            found[corner, slew, entry] = energies(values, corners()[corner].vdd, slew, entry)
            print(f"  {corner} at {slew * 1e9:g} ns, {entry}: rise {found[corner, slew, entry]['rise']:.6f} pJ, "
                  f"fall {found[corner, slew, entry]['fall']:.6f} pJ; quiet currents drawn {-values['rise_quiet'] * 1e9:.1f} nA "
                  f"(clock high), {-values['fall_quiet'] * 1e9:.1f} nA (clock low)")
    return found


def liberty_point(corner, slew):
    """(when, rise, fall, CLK capacitance) of the Liberty at the hold state, in pJ and pF; the hold condition has two tables."""
    capacitance, groups = clock_power(library(corner))
    when, rise_table, fall_table = holding(groups, HOLD)
    assert evaluate(when, HOLD) == 1
    assert not isinstance(rise_table, float) and not isinstance(fall_table, float), f"the hold condition {when} has a scalar energy"
    return when, at_slew(rise_table, slew * 1e9), at_slew(fall_table, slew * 1e9), capacitance


@pytest.mark.parametrize("corner, slew", cases("when"))
def test_when_text_holds_at_the_simulated_state(corner, slew):
    when, _, _, _ = liberty_point(corner, slew)
    print(f"{corner}: \"{when}\" holds at {' '.join(f'{pin}={level}' for pin, level in HOLD.items())}")
    for pin in ("SDI", "D"):
        assert evaluate(when, HOLD | {pin: 0}) == 1, f"the hold condition {when} depends on {pin}"
    assert evaluate(when, HOLD | {"SHIFT": 1, "SDI": 0}) == 0 and evaluate(when, HOLD | {OUTPUT: 0}) == 0


@pytest.mark.parametrize("corner, slew", cases("apart"))
def test_liberty_rise_and_fall_lie_apart(corner, slew):
    _, rise, fall, _ = liberty_point(corner, slew)
    print(f"{corner} at {slew * 1e9:g} ns: Liberty rise {rise:.6f} pJ, fall {fall:.6f} pJ, "
          f"{abs(rise - fall) / max(rise, fall) * 100:.1f} % apart (a swap is caught beyond {2 * TOLERANCE * 100:g} %)")
    assert apart(rise, fall), f"the Liberty's rise {rise:.6f} pJ and fall {fall:.6f} pJ lie within twice the tolerance of each other"


def compare(separate, corner, slew, edge, entry="steady"):
    when, rise, fall, _ = liberty_point(corner, slew)
    liberty, measured = {"rise": rise, "fall": fall}[edge], separate[corner, slew, entry][edge]
    print(f"{corner} at {slew * 1e9:g} ns, {edge} under \"{when}\": Liberty {liberty:.6f} pJ, separate ({entry}) {measured:.6f} pJ "
          f"({(liberty / measured - 1) * 100:+.1f} %)")
    assert agrees(liberty, measured), f"the Liberty's {edge} {liberty:.6f} pJ is not within {TOLERANCE:.0%} of {measured:.6f} pJ"


@pytest.mark.parametrize("corner, slew", cases("rise"))
def test_rise_energy_matches_liberty(separate, corner, slew):
    compare(separate, corner, slew, "rise")


@pytest.mark.parametrize("corner, slew", cases("fall"))
def test_fall_energy_matches_liberty(separate, corner, slew):
    compare(separate, corner, slew, "fall")


@pytest.mark.parametrize("corner, slew", cases("history"))
def test_first_fall_after_load_costs_more_than_steady_hold(separate, corner, slew):
    first, steady = separate[corner, slew, "first"]["fall"], separate[corner, slew, "steady"]["fall"]
    print(f"{corner} at {slew * 1e9:g} ns: first falling edge after LOAD falls {first:.6f} pJ, in steady hold {steady:.6f} pJ "
          f"({(first / steady - 1) * 100:+.1f} %)")
    assert not agrees(first, steady) and first > steady, "the first falling edge in hold costs what a later one does"


@pytest.mark.parametrize("corner, slew", cases("estimate"))
def test_rise_energy_within_hand_estimate(separate, corner, slew):
    _, rise, _, capacitance = liberty_point(corner, slew)
    vdd = corners()[corner].vdd
    low = capacitance * vdd ** 2 / 2
    print(f"{corner} at {slew * 1e9:g} ns: CLK {capacitance:g} pF, C*VDD^2/2 = {low:.6f} pJ up to {BOUND} x = {BOUND * low:.6f} pJ; "
          f"rise: separate {separate[corner, slew, 'steady']['rise']:.6f} pJ, Liberty {rise:.6f} pJ")
    for name, value in (("separate", separate[corner, slew, "steady"]["rise"]), ("Liberty", rise)):
        assert within_estimate(value, capacitance, vdd), f"the {name} rise {value:.6f} pJ lies outside {low:.6f} to {BOUND * low:.6f} pJ"


# Check a kept 0 at the slow corner

def zero_id(state):
    return "-".join(f"{pin}{state[pin]}" for pin in ("SHIFT", "LOAD", "SDI", "D"))


@pytest.fixture(scope="module")
def zeros(tmp_path_factory):
    """{state id: {edge: pJ}} of the separate decks of a kept 0 at the slow corner's point, two at once."""
    assert NETLIST.exists(), f"{NETLIST} is missing (make extracts it)"
    corner, slew = corners()[ZERO_POINT[0]], ZERO_POINT[1]
    folder = tmp_path_factory.mktemp("clock_energy_zero")
    print(f"simulating {CELL} keeping a 0 at {corner.name}, {len(ZERO_STATES)} decks")
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(simulate, corner, NETLIST, slew, "zero", folder / zero_id(state), state): state
                   for state in ZERO_STATES}
        for future in concurrent.futures.as_completed(futures):
            state = futures[future]
            found[zero_id(state)] = energies(future.result(), corner.vdd, slew, "zero", stored=0)
            print(f"  {zero_id(state)}: rise {found[zero_id(state)]['rise']:.6f} pJ, fall {found[zero_id(state)]['fall']:.6f} pJ")
    return found


def test_zero_states_lie_under_one_condition():
    corner, _ = ZERO_POINT
    _, groups = clock_power(library(corner))
    found = {holding(groups, state)[0] for state in ZERO_STATES}
    print(f"{corner}: the {len(ZERO_STATES)} states of a kept 0 lie under {' and '.join(sorted(found))}")
    assert len(found) == 1, f"the states of a kept 0 lie under {len(found)} conditions"
    when = found.pop()
    assert not evaluate(when, ZERO_STATES[0] | {OUTPUT: 1}), f"{when} holds with Q at 1"
    assert not evaluate(when, ZERO_STATES[4] | {"SDI": 1}), f"{when} holds where the clock stores a 1"


@pytest.mark.parametrize("state", [pytest.param(state, id=zero_id(state)) for state in ZERO_STATES])
def test_zero_rise_and_fall_match_liberty(zeros, state):
    """The Liberty's rise plus fall of a kept 0 against a steady cycle of the separate deck, in each side state."""
    corner, slew = ZERO_POINT
    _, groups = clock_power(library(corner))
    when, rise_table, fall_table = holding(groups, state)
    assert not isinstance(rise_table, float) and not isinstance(fall_table, float), f"the condition {when} has a scalar energy"
    liberty = at_slew(rise_table, slew * 1e9) + at_slew(fall_table, slew * 1e9)
    measured = zeros[zero_id(state)]["rise"] + zeros[zero_id(state)]["fall"]
    print(f"{corner} at {slew * 1e9:g} ns, {zero_id(state)} under \"{when}\": Liberty rise + fall {liberty * 1e3:.2f} fJ, "
          f"separate {measured * 1e3:.2f} fJ ({(liberty / measured - 1) * 100:+.1f} %)")
    assert agrees(liberty, measured, ZERO_TOLERANCE), (f"the Liberty's rise + fall {liberty * 1e3:.2f} fJ is not within "
                                                       f"{ZERO_TOLERANCE:.0%} of {measured * 1e3:.2f} fJ")
