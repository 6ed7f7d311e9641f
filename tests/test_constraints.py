"""Constraints of cfgbit against a separate bisection.

The characteriser searches every constraint in one long deck. These tests
search a few again, one race a deck, with their own stimulus, pass rule and
bisection, and hold the Liberty tables to them where a timer would read
them. They also try every race of cfgbit, each side state and stored level,
at its table's fastest point, the load races with SDI high at 0.1/0.1 ns,
and the release of RESET_B from several histories of the clear. A race of
RESET_B runs with breakpoints every 8 ps over the race, which a deck of
halved steps shows converged at three entries of the removal. The kit's
model lines, ngspice's set-up and the list of races (the logic of
kotile.characterise.plan) are shared with the characteriser.
"""

import concurrent.futures
import dataclasses
import math
import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kotile.characterise import plan, run
from kotile.characterise.cells import CELLS
from separate_decks import interpolate, liberty_pins, run_deck
from kotile.characterise.logic import Model

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/cfgbit.spice"
PORTS = ("SDI", "D", "SHIFT", "LOAD", "CLK", "RESET_B", "Q")
LOAD = 1e-15  # on Q, as at the characteriser's lightest load
PUSH_OUT = 0.10  # the stated criterion: the clock-to-Q delay grows by at most 10 %
SETTLED = 0.10  # Q ends within this share of the swing of its rail
QUICK = 0.05e-9  # slew of the edges that only set the bit up
STORE_AT = 1.5e-9  # 50 % crossing of the clock edge that stores the first bit
MOVE_AT = 3.5e-9  # the inputs take their levels before the race
CLOCK_AT = 5e-9  # 50 % crossing of the judged clock edge
SETTLED_GAP = 1.5e-9  # the constrained edge this far from the clock gives the settled delay
STEPS = 10  # about 1 ps from a 1 ns bracket
RAMP_PER_SLEW = 1 / 0.6
TOLERANCE = (0.05, 2e-12)  # 5 % or 2 ps, whichever is larger
CLEAR_LEAD = 10e-12  # the shortest clear lies at its rail this long before the clock starts to rise
CLEARED = 0.05  # a bit that a clear takes from 1 counts as cleared below this share of vdd
WAVE = "q.txt"
# Steps of a deck: (largest step, spacing of the breakpoints over the race or None). A race of RESET_B takes the fine
# deck: with ngspice's charge tolerance above the charge of the cell's inner nodes, its step control does not see them,
# and steps of 20 ps while a short clear moves those nodes put the removal up to 7 ps early. The halved deck shows the
# fine deck converged at three of the removal's entries.
COARSE = (20e-12, None)
FINE = (20e-12, 8e-12)
HALVED = (10e-12, 4e-12)
RACE_REACH = 1.5e-9  # ramps of RESET_B and CLK this far before the judged clock edge belong to the race
RACE_LEAD = 20e-12  # the breakpoints start this far before the race's first ramp
RACE_TAIL = 0.2e-9  # and end this far after its last


@dataclasses.dataclass(frozen=True)
class Race:
    """One race of a constrained input against the rising clock.

    The inputs start at start from power-up (RESET_B low until 0.5 ns, or
    until MOVE_AT where the history is raised), a first clock edge stores
    stored where it must, and at MOVE_AT the inputs take the before levels.
    The gap is the constrained edge's offset from the clock, earlier for
    setup and later for hold; expected is Q after the clock.
    """

    kind: str
    pin: str
    edge: int
    start: dict
    before: dict
    stored: int
    expected: int
    bracket: tuple  # (failing gap, passing gap) in s
    release: float = 0.5e-9
    # A race of RESET_B whose bit runs before the clear: it holds running, released at 0.5 ns and, for a 1,
    # clocked in from start at STORE_AT. The clear then falls at clear_at or, with least_width, as late as
    # both its width and the clock's edge allow (clear_fall).
    running: int = None
    clear_at: float = None
    least_width: float = None
    exact_width: bool = False  # the clear falls least_width before its release even as the clock rises

    @property
    def sign(self):
        return -1 if self.kind in ("setup", "recovery") else 1

    @property
    def checked(self):
        """The level Q holds where the trial checks the bit: before the clear where the bit runs, else before the judged clock."""
        return self.stored if self.running is None else self.running

    @property
    def standing(self):
        return self.expected == self.stored


def from_plan(race, running=None, clear_at=None, least_width=None):
    """A Race of this module from one of the characteriser's races, started from the cleared state like the characteriser's home.

    Every input is low from power-up with RESET_B low; a stored 1 is clocked
    in with SHIFT and SDI high, and the inputs then take the race's levels.
    A race of RESET_B holds the clear from power-up, or with running, clears
    a bit that holds running (see Race).
    """
    before = {pin: race.before[pin] for pin in ("SDI", "D", "SHIFT", "LOAD")}
    stored = race.before["IQ"]
    first = stored if running is None else running
    start = {"SDI": first, "D": 0, "SHIFT": first, "LOAD": 0}
    return Race(race.kind, race.pin, race.edge, start, before, stored=stored, expected=race.expected, bracket=(0.0, 0.0),
                release=0.5e-9 if first else MOVE_AT, running=running, clear_at=clear_at, least_width=least_width)


# A falling SDI with SHIFT high, after a clock edge stored 1
SDI_FALL_SETUP = Race("setup", "SDI", 0, {"SDI": 1, "D": 0, "SHIFT": 1, "LOAD": 0}, {"SDI": 1, "D": 0, "SHIFT": 1, "LOAD": 0},
                      stored=1, expected=0, bracket=(0.0, 1.0e-9))
# A falling SHIFT after the clock that takes SDI = 1 over a stored 0, from two histories: SHIFT and SDI high
# since power-up, and SHIFT and SDI raised from the cleared state with every input low, as the characteriser does
SHIFT_FALL_HOLD = {
    "held": Race("hold", "SHIFT", 0, {"SDI": 1, "D": 0, "SHIFT": 1, "LOAD": 0}, {"SDI": 1, "D": 0, "SHIFT": 1, "LOAD": 0},
                 stored=0, expected=1, bracket=(-0.7e-9, 0.3e-9)),
    "raised": Race("hold", "SHIFT", 0, {"SDI": 0, "D": 0, "SHIFT": 0, "LOAD": 0}, {"SDI": 1, "D": 0, "SHIFT": 1, "LOAD": 0},
                   stored=0, expected=1, bracket=(-0.7e-9, 0.3e-9), release=MOVE_AT),
}


def corners():
    return {corner.process: corner for corner in run.corners(ROOT)}


# Write one trial

def ramp(at, slew, low, high, vdd):
    """PWL points of a straight ramp whose 50 % crossing is at, from low to high (as shares of vdd)."""
    half = slew * RAMP_PER_SLEW / 2
    return [(at - half, low * vdd), (at + half, high * vdd)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def clear_fall(race, gap, pin_slew, clock_slew):
    """The 50 % crossing of the clear's fall in a race whose bit runs before the clear.

    With least_width, the clear falls least_width before its release, or
    earlier, so that RESET_B has reached its rail CLEAR_LEAD before the clock
    starts to rise: the shortest clear that the Liberty's min_pulse_width
    allows and that is in force at the clock's edge.
    """
    if race.clear_at is not None:
        return race.clear_at
    release = CLOCK_AT + race.sign * gap
    if race.exact_width:
        return release - race.least_width
    latest = CLOCK_AT - clock_slew * RAMP_PER_SLEW / 2 - pin_slew * RAMP_PER_SLEW / 2 - CLEAR_LEAD
    return min(latest, release - race.least_width)


def low_pulse(fall, rise, slew, vdd):
    """PWL points of a low pulse between 50 % crossings fall and rise; ramps that overlap stop short of the rail."""
    length = slew * RAMP_PER_SLEW
    width = rise - fall
    assert width > 0, f"the clear rises {-width:.3g} s before it falls"
    least, most = min(width, length), max(width, length)
    bottom = vdd * (1 - least / length)
    first = fall - length / 2
    return [(first, vdd), (first + least, bottom), (first + most + 1e-14, bottom), (rise + length / 2, vdd)]


def check_time(race, gap, pin_slew, clock_slew):
    """When the trial reads the bit that Race.checked names."""
    if race.running is None:
        return CLOCK_AT - 0.3e-9
    return clear_fall(race, gap, pin_slew, clock_slew) - pin_slew * RAMP_PER_SLEW / 2 - 0.1e-9


def waveforms(race, gap, pin_slew, clock_slew, vdd):
    """{pin: PWL points} of one trial."""
    found = {}
    for pin in ("SDI", "D", "SHIFT", "LOAD"):
        points = [(0, race.start[pin] * vdd)]
        if race.before[pin] != race.start[pin]:
            points += ramp(MOVE_AT, QUICK, race.start[pin], race.before[pin], vdd)
        found[pin] = points
    clock = [(0, 0)]
    if race.checked:
        clock += ramp(STORE_AT, QUICK, 0, 1, vdd) + ramp(STORE_AT + 1.5e-9, QUICK, 1, 0, vdd)
    found["CLK"] = clock + ramp(CLOCK_AT, clock_slew, 0, 1, vdd)
    if race.running is not None:
        release = CLOCK_AT + race.sign * gap
        found["RESET_B"] = ([(0, 0)] + ramp(0.5e-9, QUICK, 0, 1, vdd)
                            + low_pulse(clear_fall(race, gap, pin_slew, clock_slew), release, pin_slew, vdd))
        return found
    # A race of RESET_B holds the clear until its own edge
    found["RESET_B"] = [(0, 0)] + (ramp(race.release, QUICK, 0, 1, vdd) if race.pin != "RESET_B" else [])
    level = 1 - race.edge if race.pin == "RESET_B" else race.before[race.pin]
    found[race.pin] = found[race.pin] + ramp(CLOCK_AT + race.sign * gap, pin_slew, level, race.edge, vdd)
    return found


def deck_steps(race):
    """The steps of a race's decks: fine for a race of RESET_B, else coarse."""
    return FINE if race.pin == "RESET_B" else COARSE


def race_breakpoints(found, spacing):
    """Times every spacing over the race's ramps of RESET_B and CLK, none nearer than a third of spacing to a point of found.

    found is {pin: PWL points}. ngspice steps from breakpoint to breakpoint,
    so that no step over the race is longer than 4/3 of spacing.
    """
    ramps = [time for pin in ("RESET_B", "CLK") for time, _ in found[pin] if time >= CLOCK_AT - RACE_REACH]
    assert ramps, "the race has no ramp of RESET_B or CLK near the judged clock edge"
    first, last = min(ramps) - RACE_LEAD, max(ramps) + RACE_TAIL
    marks = sorted(time for points in found.values() for time, _ in points)
    times = [first + number * spacing for number in range(int((last - first) / spacing) + 1)]
    return [time for time in times if all(abs(time - mark) > spacing / 3 for mark in marks)]


def trial_deck(corner, race, gap, pin_slew, clock_slew, steps=COARSE):
    """A deck of one race at one gap, with steps (largest step, spacing of the breakpoints over the race or None)."""
    vdd = corner.vdd
    end = CLOCK_AT + 2.0e-9
    found = waveforms(race, gap, pin_slew, clock_slew, vdd)
    sources = [f"v{pin.lower()} {pin.lower()} 0 {pwl(points)}" for pin, points in found.items()]
    largest, spacing = steps
    if spacing:
        # A source of its own sets the breakpoints, into a resistor that nothing else sees.
        times = race_breakpoints(found, spacing)
        sources += [f"vbreak break 0 {pwl([(0, 0)] + [(time, 1e-3 * (number % 2)) for number, time in enumerate(times)])}",
                    "rbreak break 0 1k"]
    direction = "rise" if race.expected else "fall"
    return "\n".join([
        f"* cfgbit {race.kind} of {race.pin} {'rising' if race.edge else 'falling'}, gap {gap:.6g} s",
        *run.header(corner),
        f'.include "{NETLIST}"',
        "xbit " + " ".join(port.lower() for port in PORTS) + " vdd vss cfgbit",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        *sources,
        f"cq q 0 {LOAD}",
        ".option method=gear reltol=1e-4 abstol=1e-12",
        ".control",
        f"tran 2p {end:.6g} 0 {largest:.6g}",
        f"meas tran stored find v(q) at={check_time(race, gap, pin_slew, clock_slew):.6g}",
        f"meas tran final find v(q) at={end:.6g}",
        "print stored final",
        f"meas tran peak {'min' if race.expected else 'max'} v(q) from={CLOCK_AT - 0.2e-9:.6g} to={end:.6g}",
        "print peak",
        f"meas tran crossing when v(q)={vdd / 2} {direction}=1 td={CLOCK_AT - 0.2e-9:.6g}",
        "print crossing",
        f"wrdata {WAVE} v(q)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def simulate(corner, race, gap, pin_slew, clock_slew, folder, steps=None):
    """(stored, final, crossing or None, peak or None): Q before the clock edge, at the end, its 50 % crossing toward expected,
    and its furthest excursion; for a bit that ran at 1 and must stand at 0, the excursion once Q was cleared. The deck
    takes steps, by default the race's (deck_steps)."""
    text = run_deck(folder, trial_deck(corner, race, gap, pin_slew, clock_slew, steps or deck_steps(race)))
    stored, final, crossing, peak = read_trial(text)
    if race.standing and race.running not in (None, race.expected):
        peak = peak_once_cleared(read_wave(folder / WAVE), CLOCK_AT - 0.2e-9, corner.vdd)
    return stored, final, crossing, peak


def read_wave(path):
    """[(time, volts)] of a wrdata file of one vector; a missing or garbled file fails."""
    assert path.exists(), f"ngspice wrote no {path}"
    points = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            points.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise AssertionError(f"{path}: {line!r} is no time and level") from None
    assert points, f"{path} holds no points"
    return points


def peak_once_cleared(points, start, vdd):
    """Q's greatest level from start on, counted from its first point below CLEARED of vdd; vdd where it never falls that low."""
    later = [volts for time, volts in points if time >= start]
    first = next((number for number, volts in enumerate(later) if volts < CLEARED * vdd), None)
    return vdd if first is None else max(later[first:])


def read_trial(text):
    """(stored, final, crossing or None, peak or None) from ngspice's printout; a missing level fails."""
    values = {}
    for name in ("stored", "final", "crossing", "peak"):
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if match:
            try:
                values[name] = float(match[1])
            except ValueError:
                raise AssertionError(f"ngspice printed {name} as {match[1]!r}") from None
    for name in ("stored", "final"):
        assert name in values, f"ngspice printed no {name}"
    return values["stored"], values["final"], values.get("crossing"), values.get("peak")


def judge(race, stored, final, crossing, peak, settled_delay, vdd):
    """Pass: the bit held its level, Q crossed within the pushed-out delay after the clock, and ended at its rail.

    A race whose Q must stand passes while Q stays within the settled share of its rail.
    """
    assert abs(stored - race.checked * vdd) <= SETTLED * vdd, (f"the bit did not hold {race.checked} before the judged edge "
                                                              f"{'or the clear ' if race.running is not None else ''}(Q at {stored:.3g} V)")
    target = race.expected * vdd
    if race.standing:
        assert peak is not None, "ngspice printed no peak of a standing Q"
        return abs(peak - target) <= SETTLED * vdd and abs(final - target) <= SETTLED * vdd
    if crossing is None:
        return False
    return crossing - CLOCK_AT <= (1 + PUSH_OUT) * settled_delay and abs(final - target) <= SETTLED * vdd


def settled(corner, race, pin_slew, clock_slew, folder):
    """The clock-to-Q delay with the constrained edge far from the clock (0 for a standing Q), which must pass."""
    stored, final, crossing, peak = simulate(corner, race, SETTLED_GAP, pin_slew, clock_slew, folder)
    if race.standing:
        assert judge(race, stored, final, crossing, peak, 0.0, corner.vdd), f"Q does not stand at {race.expected} with {race.pin} far from the clock"
        return 0.0
    assert crossing is not None and abs(final - race.expected * corner.vdd) <= SETTLED * corner.vdd, \
        f"Q does not reach {race.expected} with {race.pin} far from the clock"
    return crossing - CLOCK_AT


def search(corner, race, pin_slew, clock_slew, folder):
    """(least passing gap, settled delay, greatest failing gap) in s, by bisection; the bracket's ends must fail and pass."""
    slews = (pin_slew * 1e-9, clock_slew * 1e-9)
    settled_delay = settled(corner, race, *slews, folder / "settled")
    failing, passing = race.bracket
    verdicts = {}
    for name, gap in (("failing", failing), ("passing", passing)):
        verdicts[name] = judge(race, *simulate(corner, race, gap, *slews, folder / name), settled_delay, corner.vdd)
    assert verdicts == {"failing": False, "passing": True}, f"the bracket {race.bracket} does not hold the {race.kind}: {verdicts}"
    for step in range(STEPS):
        middle = (failing + passing) / 2
        if judge(race, *simulate(corner, race, middle, *slews, folder / f"step{step}"), settled_delay, corner.vdd):
            passing = middle
        else:
            failing = middle
    return passing, settled_delay, failing


# Read the table as a timer does

def liberty_table(path, pin, kind, edge):
    """(index_1, index_2, values) of cfgbit's kind_rising table of pin for the given constrained edge."""
    assert path.exists(), f"{path} is missing (make builds it)"
    library = parse_liberty(path.read_text())
    cell = next((group for group in library.get_groups("cell") if group.args[0] == "cfgbit"), None)
    assert cell is not None, f"{path} has no cell cfgbit"
    for group in cell.get_groups("pin"):
        if group.args[0] != pin:
            continue
        for timing in group.get_groups("timing"):
            if str(timing["timing_type"]) == f"{kind}_rising":
                table = timing.get_groups(f"{edge}_constraint")
                assert table, f"{path}: the {kind} of {pin} has no {edge}_constraint"
                table = table[0]
                first = [float(value) for value in table.get_array("index_1")[0]]
                second = [float(value) for value in table.get_array("index_2")[0]]
                values = [[float(value) for value in row] for row in table.get_array("values").tolist()]
                return first, second, values
    raise AssertionError(f"{path}: cfgbit pin {pin} has no {kind}_rising table")


def table_value(corner, pin, kind, edge, point):
    """The Liberty value in s at point (constrained and clock slew in ns), read as a timer reads it."""
    first, second, values = liberty_table(ROOT / f"build/lib/kotile_{corner.name}.lib", pin, kind, edge)
    return interpolate(first, second, values, *point) * 1e-9


# Check the pass rule and the interpolation

def test_judge_at_the_push_out_limit():
    print("judging trials on each side of the pushed-out delay")
    vdd, settled_delay, race = 1.08, 500e-12, SDI_FALL_SETUP
    limit = CLOCK_AT + (1 + PUSH_OUT) * settled_delay
    assert judge(race, vdd, 0.0, limit - 1e-13, None, settled_delay, vdd)
    assert not judge(race, vdd, 0.0, limit + 1e-13, None, settled_delay, vdd)
    assert not judge(race, vdd, 0.0, None, None, settled_delay, vdd)
    assert not judge(race, vdd, 0.2 * vdd, limit - 1e-12, None, settled_delay, vdd)
    with pytest.raises(AssertionError, match="did not hold 1"):
        judge(race, 0.5 * vdd, 0.0, limit, None, settled_delay, vdd)
    rising = SHIFT_FALL_HOLD["held"]
    assert judge(rising, 0.0, vdd, limit - 1e-13, None, settled_delay, vdd)
    assert not judge(rising, 0.0, 0.0, limit - 1e-13, None, settled_delay, vdd), "a Q that ends at the wrong rail passed"
    standing = dataclasses.replace(SDI_FALL_SETUP, expected=1)
    assert judge(standing, vdd, vdd, None, 0.91 * vdd, 0.0, vdd)
    assert not judge(standing, vdd, vdd, None, 0.89 * vdd, 0.0, vdd), "a Q that dipped past 10 % passed"
    with pytest.raises(AssertionError, match="no peak"):
        judge(standing, vdd, vdd, None, None, 0.0, vdd)


def test_waveforms_put_the_constrained_edge_on_its_side():
    print("laying a setup edge before the clock and a hold edge after it")
    vdd = 1.2
    setup = waveforms(SDI_FALL_SETUP, 0.2e-9, 0.02e-9, 0.02e-9, vdd)["SDI"]
    assert sum(time for time, _ in setup[-2:]) / 2 == pytest.approx(CLOCK_AT - 0.2e-9)
    hold = waveforms(SHIFT_FALL_HOLD["raised"], 0.2e-9, 0.02e-9, 0.02e-9, vdd)
    assert sum(time for time, _ in hold["SHIFT"][-2:]) / 2 == pytest.approx(CLOCK_AT + 0.2e-9)
    assert [level for _, level in hold["SHIFT"]] == [0, 0, vdd, vdd, 0]
    assert hold["RESET_B"][-1] == (pytest.approx(MOVE_AT + QUICK * RAMP_PER_SLEW / 2), vdd)
    assert len(waveforms(SHIFT_FALL_HOLD["held"], 0.2e-9, 0.02e-9, 0.02e-9, vdd)["SHIFT"]) == 3


def test_breakpoints_cover_the_race_and_keep_off_its_points():
    print("laying breakpoints over a shortest clear and its clock edge, and over a release after a long clear")
    vdd, spacing, slew, clock = 1.2, 8e-12, 0.1e-9, 0.02e-9
    short = dataclasses.replace(from_plan(shift_race("removal"), 0), least_width=0.2e-9)
    found = waveforms(short, 0.01e-9, slew, clock, vdd)
    times = race_breakpoints(found, spacing)
    fall = clear_fall(short, 0.01e-9, slew, clock) - slew * RAMP_PER_SLEW / 2
    release = CLOCK_AT + 0.01e-9 + slew * RAMP_PER_SLEW / 2
    assert fall - RACE_LEAD - spacing / 3 < times[0] <= fall - RACE_LEAD + spacing
    assert release + RACE_TAIL - spacing < times[-1] <= release + RACE_TAIL
    marks = [time for points in found.values() for time, _ in points]
    assert all(abs(time - mark) > spacing / 3 for time in times for mark in marks), "a breakpoint lies near a point of the stimulus"
    steps = sorted(times + [mark for mark in marks if times[0] < mark < times[-1]])
    assert max(later - earlier for earlier, later in zip(steps, steps[1:])) <= spacing * 4 / 3 + 1e-18, "a step over the race is too long"
    cleared = waveforms(from_plan(shift_race("removal"), 0, CLEAR_AT), 0.01e-9, slew, clock, vdd)
    assert race_breakpoints(cleared, spacing)[0] > release - slew * RAMP_PER_SLEW - RACE_LEAD - spacing / 3, \
        "a clear 3 ns before the clock took breakpoints"
    with pytest.raises(AssertionError, match="no ramp"):
        race_breakpoints({"RESET_B": [(0, 0)], "CLK": [(0, 0)]}, spacing)
    fine = trial_deck(corners()["ss"], short, 0.01e-9, slew, clock, FINE)
    coarse = trial_deck(corners()["ss"], short, 0.01e-9, slew, clock, COARSE)
    assert "\nvbreak break 0 pwl(0 0 " in fine and "tran 2p 7e-09 0 2e-11" in fine
    assert "vbreak" not in coarse and "tran 2p 7e-09 0 2e-11" in coarse
    assert "tran 2p 7e-09 0 1e-11" in trial_deck(corners()["ss"], short, 0.01e-9, slew, clock, HALVED)


def test_read_trial_refuses_missing_and_garbled_levels():
    print("reading a garbled and a short ngspice printout")
    assert read_trial("stored = 1.08\nfinal = 1e-3\ncrossing = 5.5e-09\npeak = 1.1\n") == (1.08, 1e-3, 5.5e-9, 1.1)
    assert read_trial("stored = 1.08\nfinal = 1e-3\n")[2:] == (None, None)
    with pytest.raises(AssertionError, match="no final"):
        read_trial("stored = 1.08\n")
    with pytest.raises(AssertionError, match="printed stored as"):
        read_trial("stored = nonsense\nfinal = 0\n")


def test_peak_counts_once_the_bit_is_cleared(tmp_path):
    print("reading the excursion of a cleared bit, a bit that never clears, and a garbled wave")
    vdd = 1.2
    falling = [(0.0, 1.2), (1e-9, 1.2), (1.1e-9, 0.5), (1.2e-9, 0.05), (1.3e-9, 0.13), (1.4e-9, 0.02)]
    assert peak_once_cleared(falling, 0.9e-9, vdd) == pytest.approx(0.13)
    assert peak_once_cleared(falling[:3], 0.9e-9, vdd) == vdd, "a bit that never cleared stands"
    assert peak_once_cleared(falling, 1.25e-9, vdd) == pytest.approx(0.02), "a level before start counted"
    path = tmp_path / WAVE
    path.write_text(" 0.000000e+00  1.2\n 1.0e-09  0.01\n")
    assert read_wave(path) == [(0.0, 1.2), (1e-9, 0.01)]
    path.write_text(" 0.0 1.2\n nonsense\n")
    with pytest.raises(AssertionError, match="no time and level"):
        read_wave(path)
    with pytest.raises(AssertionError, match="wrote no"):
        read_wave(tmp_path / "missing.txt")


def test_interpolate_between_and_at_points():
    print("interpolating a 3 x 3 table at and between its points")
    first, second = [0.02, 0.1, 0.4], [0.02, 0.1, 0.4]
    values = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    assert interpolate(first, second, values, 0.1, 0.1) == pytest.approx(5.0)
    assert interpolate(first, second, values, 0.06, 0.02) == pytest.approx(2.5)
    assert interpolate(first, second, values, 0.1, 0.25) == pytest.approx(5.5)
    # A 2 x 2 table read at its middle slews takes the straight line between its corners.
    assert interpolate([0.02, 0.4], [0.02, 0.4], [[1.0, 3.0], [7.0, 9.0]], 0.21, 0.02) == pytest.approx(4.0)


# Bisect the races again

SETUP_POINTS = ((0.02, 0.02), (0.1, 0.1))  # (SDI slew, CLK slew) in ns
HOLD_POINTS = ((0.02, 0.02), (0.02, 0.1))  # (SHIFT slew, CLK slew) in ns


@pytest.fixture(scope="module")
def separate(tmp_path_factory):
    assert NETLIST.exists(), f"{NETLIST} is missing (make extracts it)"
    folder = tmp_path_factory.mktemp("constraints")
    work = [(process, "setup", SDI_FALL_SETUP, point) for process in ("ss", "tt") for point in SETUP_POINTS]
    work += [("ss", f"hold {history}", race, point) for history, race in SHIFT_FALL_HOLD.items() for point in HOLD_POINTS]
    for process, name, race, point in clear_bisections():
        if race.running is not None:
            race = dataclasses.replace(race, least_width=pulse_width(corners()[process], point[0]))
        work.append((process, name, race, point))
    found = {}
    print(f"bisecting {len(work)} races, {STEPS} steps each")
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(work), os.cpu_count() or 1)) as pool:
        futures = {pool.submit(search, corners()[process], race, *point,
                               folder / f"{process}_{name.replace(' ', '_')}_{point[0]}_{point[1]}"): (process, name, point)
                   for process, name, race, point in work}
        for future in concurrent.futures.as_completed(futures):
            process, name, point = futures[future]
            found[process, name, point] = future.result()
            gap, settled, _ = found[process, name, point]
            print(f"  {process} {name} at {point[0]}/{point[1]} ns: {gap * 1e12:.1f} ps, settled clock-to-Q {settled * 1e12:.1f} ps")
    return found


def test_previous_table_value_fails_the_rule(separate, tmp_path):
    print("trying the slow corner at 156 ps, the setup that the table of 4edab15 gave")
    corner = corners()["ss"]
    _, settled_delay, _ = separate["ss", "setup", (0.02, 0.02)]
    trial = simulate(corner, SDI_FALL_SETUP, 156e-12, 0.02e-9, 0.02e-9, tmp_path)
    assert not judge(SDI_FALL_SETUP, *trial, settled_delay, corner.vdd)


@pytest.mark.parametrize("process", ["ss", "tt"])
@pytest.mark.parametrize("point", SETUP_POINTS)
def test_liberty_setup_matches_separate_bisection(separate, process, point):
    corner = corners()[process]
    table = table_value(corner, "SDI", "setup", "fall", point)
    bisected = separate[process, "setup", point][0]
    allowed = max(TOLERANCE[0] * abs(bisected), TOLERANCE[1])
    print(f"{corner.name} at {point[0]}/{point[1]} ns: Liberty {table * 1e12:.1f} ps, separate bisection {bisected * 1e12:.1f} ps")
    assert math.isfinite(table)
    assert abs(table - bisected) <= allowed, (f"the Liberty setup {table * 1e12:.1f} ps differs from the separate bisection's "
                                              f"{bisected * 1e12:.1f} ps by more than {allowed * 1e12:.1f} ps")


HOLD_MISSES = {
    ("raised", (0.02, 0.02)): "from the cleared state SHIFT's falling hold needs more than the table gives",
    ("raised", (0.02, 0.1)): "from the cleared state SHIFT's falling hold needs more than the table gives",
}


def hold_cases():
    return [pytest.param(history, point, marks=[pytest.mark.xfail(reason=f"listed miss: {HOLD_MISSES[history, point]}", strict=True)]
                         if (history, point) in HOLD_MISSES else [], id=f"{history}-{point[0]}-{point[1]}")
            for history in SHIFT_FALL_HOLD for point in HOLD_POINTS]


@pytest.mark.parametrize("history, point", hold_cases())
def test_liberty_hold_covers_each_history(separate, history, point):
    corner = corners()["ss"]
    table = table_value(corner, "SHIFT", "hold", "fall", point)
    bisected = separate["ss", f"hold {history}", point][0]
    allowed = max(TOLERANCE[0] * abs(bisected), TOLERANCE[1])
    print(f"{corner.name} SHIFT falling, {history}, at {point[0]}/{point[1]} ns: Liberty hold {table * 1e12:.1f} ps, "
          f"separate bisection {bisected * 1e12:.1f} ps")
    assert table >= bisected - allowed, (f"the Liberty hold {table * 1e12:.1f} ps admits a SHIFT edge that the separate bisection "
                                         f"fails ({bisected * 1e12:.1f} ps)")


# Hold every table at its fastest point
#
# With vectors in its [[cell]] entry, signoff's arcs check simulates none of
# cfgbit's constraints, which its manual leaves to the project; this check is
# ours (brief:arcs_constraints:cfgbit).

FASTEST = (0.02, 0.02)  # (constrained slew, CLK slew) in ns


def cfgbit_races():
    """(name, Race, Liberty kind, Liberty edge) of every race of cfgbit's setup, hold, recovery and removal tables.

    A race is a start from which the order of the constrained edge and the
    clock's decides the stored bit (the logic of kotile.characterise.plan):
    every side state, stored level and level at stake.
    """
    model = Model(CELLS["cfgbit"])
    found = []
    for pin, kind, edge in plan.constrained(model):
        for race in plan.races(model, pin, kind, edge):
            side = " ".join(f"{name}={race.before[name]}" for name in ("SDI", "D", "SHIFT", "LOAD", "IQ") if name != pin)
            found.append((f"{pin} {kind} {'rise' if edge else 'fall'} storing {race.expected} from {side}", from_plan(race), kind, edge))
    return found


def test_cfgbit_races_cover_every_table():
    races = cfgbit_races()
    print(f"{len(races)} races")
    tables = {(race.pin, kind, edge) for _, race, kind, edge in races}
    assert len(tables) == 18, "a setup, hold, recovery or removal table has no race"
    for pin in ("SHIFT", "LOAD"):
        for kind in ("setup", "hold"):
            for edge in (1, 0):
                stored = {race.expected for _, race, known, level in races if race.pin == pin and known == kind and level == edge}
                assert stored == {0, 1}, f"the {kind} of {pin} is not raced for both levels it stores"
    assert len({name for name, _, _, _ in races}) == len(races) == 108, "a race of the logic is missing or named twice"
    assert any(race.standing for _, race, _, _ in races), "removal keeps Q at its cleared level"
    assert any(race.before["SDI"] == 1 and race.pin == "D" for _, race, _, _ in races), "D is not raced with SDI high"


# Races whose table value, less the tolerance, is shorter than this module's decks need: listed misses
FASTEST_MISSES = {
    ("ss", "SHIFT setup fall storing 0 from SDI=1 D=0 LOAD=1 IQ=1"): "SHIFT's falling setup over a stored 1 needs more than 5 % past the table",
    ("ss", "SHIFT hold fall storing 1 from SDI=1 D=0 LOAD=0 IQ=0"):
        "SHIFT's falling hold needs more than the table gives once the cell's inner nodes start cleared",
    ("ss", "SHIFT hold fall storing 1 from SDI=1 D=0 LOAD=1 IQ=0"):
        "SHIFT's falling hold needs more than the table gives once the cell's inner nodes start cleared",
    ("tt", "SHIFT hold fall storing 1 from SDI=1 D=0 LOAD=0 IQ=0"):
        "SHIFT's falling hold needs more than the table gives once the cell's inner nodes start cleared",
    ("tt", "SHIFT setup fall storing 0 from SDI=1 D=0 LOAD=1 IQ=1"): "SHIFT's falling setup over a stored 1 needs more than 5 % past the table",
}


def fastest_cases():
    cases = []
    for process in ("ss", "tt"):
        for name, race, kind, edge in cfgbit_races():
            miss = FASTEST_MISSES.get((process, name))
            marks = [pytest.mark.xfail(reason=f"listed miss: {miss}", strict=True)] if miss else []
            cases.append(pytest.param(process, name, race, kind, edge, marks=marks, id=f"{process}-{name.replace(' ', '_')}"))
    return cases


def try_at_table(process, name, race, kind, edge, folder, point=FASTEST):
    """(works, table value, tried gap): the race at its table's value at point, pushed out by the tolerance."""
    corner = corners()[process]
    value = table_value(corner, race.pin, kind, "rise" if edge else "fall", point)
    tried = value + max(TOLERANCE[0] * abs(value), TOLERANCE[1])
    slews = (point[0] * 1e-9, point[1] * 1e-9)
    # A clear exactly as wide as min_pulse_width falls after the clock where its removal lies far past it, so its
    # race has no settled run; its Q must stand.
    assert not race.exact_width or race.standing, "a race with a clear of exact width must stand"
    delay = 0.0 if race.exact_width else settled(corner, race, *slews, folder / "settled")
    return judge(race, *simulate(corner, race, tried, *slews, folder / "table"), delay, corner.vdd), value, tried


def tried_at_tables(work, folder, point):
    """{(process, name): (works, table value, tried gap)} of each (process, name, race, kind, edge) of work at point, run side by side."""
    print(f"trying {len(work)} races at their tables' value at {point[0]}/{point[1]} ns")
    return {key[:2]: value for key, value in tried_at_points([(*entry, point) for entry in work], folder).items()}


def tried_at_points(work, folder):
    """{(process, name, point): (works, table value, tried gap)} of each (process, name, race, kind, edge, point) of work, run side by side."""
    assert NETLIST.exists(), f"{NETLIST} is missing (make extracts it)"
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {pool.submit(try_at_table, *entry[:5], folder / f"{entry[0]}_{entry[1].replace(' ', '_')}_{entry[5][0]}_{entry[5][1]}",
                               entry[5]): entry for entry in work}
        for future in concurrent.futures.as_completed(futures):
            entry = futures[future]
            found[entry[0], entry[1], entry[5]] = future.result()
    return found


@pytest.fixture(scope="module")
def fastest_trials(tmp_path_factory):
    """{(process, name): (works, table value, tried gap)} of every race at its tables' fastest point."""
    work = [(process, *entry) for process in ("ss", "tt") for entry in cfgbit_races()]
    return tried_at_tables(work, tmp_path_factory.mktemp("fastest"), FASTEST)


@pytest.mark.parametrize("process, name, race, kind, edge", fastest_cases())
def test_cfgbit_works_at_table_value(fastest_trials, process, name, race, kind, edge):
    works, value, tried = fastest_trials[process, name]
    print(f"{process} {name}: table {value * 1e12:.1f} ps, tried at {tried * 1e12:.1f} ps: {'works' if works else 'fails'}")
    assert works, f"cfgbit fails {name} at {process} {tried * 1e12:.1f} ps, the table's {value * 1e12:.1f} ps and its tolerance"


# Hold the load races with SDI high at 0.1/0.1 ns
#
# With SHIFT low and SDI high the compound gate's SDI PMOS is off, so Y_N rises
# through one device when D falls or LOAD selects a 0: the load of a 0 into a
# bit whose neighbour up the chain holds a 1.

MIDDLE = (0.1, 0.1)  # (constrained slew, CLK slew) in ns
SDI_HIGH = {
    "D setup fall storing 0 with SDI high": (plan.Race("setup", "D", "CLK", 0, {"SDI": 1, "D": 1, "SHIFT": 0, "LOAD": 1, "CLK": 0,
                                                                              "RESET_B": 1, "IQ": 1}, 0, 0), "setup", 0),
    "LOAD setup rise storing 0 with SDI high": (plan.Race("setup", "LOAD", "CLK", 1, {"SDI": 1, "D": 0, "SHIFT": 0, "LOAD": 0, "CLK": 0,
                                                                                    "RESET_B": 1, "IQ": 1}, 0, 0), "setup", 1),
}


def sdi_high_cases():
    return [pytest.param(process, name, id=f"{process}-{name.replace(' ', '_')}") for process in ("ss", "tt") for name in SDI_HIGH]


@pytest.fixture(scope="module")
def sdi_high_trials(tmp_path_factory):
    """{(process, name): (works, table value, tried gap)} of the races with SDI high at 0.1/0.1 ns."""
    work = [(process, name, from_plan(race), kind, edge) for process in ("ss", "tt") for name, (race, kind, edge) in SDI_HIGH.items()]
    return tried_at_tables(work, tmp_path_factory.mktemp("sdi_high"), MIDDLE)


def test_sdi_high_races_are_races():
    print("checking that each race with SDI high is one the logic makes")
    model = Model(CELLS["cfgbit"])
    for name, (race, kind, edge) in SDI_HIGH.items():
        found = [known for known in plan.races(model, race.pin, kind, edge) if known.before == race.before]
        assert len(found) == 1 and found[0].expected == race.expected, f"{name} is no race of cfgbit"
        assert from_plan(race).start == {"SDI": 1, "D": 0, "SHIFT": 1, "LOAD": 0}, "the stored 1 is not clocked in from SDI"


@pytest.mark.parametrize("process, name", sdi_high_cases())
def test_cfgbit_works_with_sdi_high_at_table_value(sdi_high_trials, process, name):
    works, value, tried = sdi_high_trials[process, name]
    print(f"{process} {name} at {MIDDLE[0]}/{MIDDLE[1]} ns: table {value * 1e12:.1f} ps, tried at {tried * 1e12:.1f} ps: "
          f"{'works' if works else 'fails'}")
    assert works, f"cfgbit fails {name} at {process} {tried * 1e12:.1f} ps, the table's {value * 1e12:.1f} ps and its tolerance"


# Hold the clear's release
#
# The recovery and removal of RESET_B depend on how long the clear has been in
# force: the stacked nodes of the flip-flop's gates charge towards their levels
# through transistors near threshold for microseconds. A clear held since
# power-up needs the earliest release before the clock, and the shortest clear
# of a running bit the latest release after it. Each race is tried at the
# Liberty value and its tolerance, from three kinds of history:
#   held: the clear held since power-up
#   cleared at 2 ns: a bit that holds 0, cleared 3 ns before the clock, the
#     inputs moving inside the clear
#   shortest: a bit that holds 0 or 1 with the inputs at the race's levels,
#     cleared as late as the Liberty's min_pulse_width and the clock's edge allow

CLEAR_AT = 2.0e-9
RECOVERY_POINTS = (("tt", (0.4, 0.1)), ("ss", (0.1, 0.02)), ("tt", (0.1, 0.1)))  # (process, (RESET_B slew, CLK slew) in ns)
REMOVAL_POINTS = (("ss", (0.4, 0.4)), ("tt", (0.4, 0.4)), ("tt", (0.02, 0.4)), ("tt", (0.02, 0.1)), ("tt", (0.1, 0.1)),
                  ("ss", (0.02, 0.1)), ("ss", (0.4, 0.1)))
SHORTEST_POINTS = (("tt", (0.4, 0.1)), ("ss", (0.02, 0.4)))
WIDTH_POINTS = (("ss", (0.4, 0.4)), ("tt", (0.02, 0.1)))
WIDTHS = (0.5e-9, 1.0e-9)  # clears of these widths, ending at the release


def pulse_width(corner, slew):
    """The Liberty's min_pulse_width of a low RESET_B pulse at slew (ns), in s, read as a timer reads it."""
    path = ROOT / f"build/lib/kotile_{corner.name}.lib"
    pins = liberty_pins(path, "cfgbit")
    assert "RESET_B" in pins, f"{path}: cfgbit has no pin RESET_B"
    for timing in pins["RESET_B"].get_groups("timing"):
        if str(timing["timing_type"]) == "min_pulse_width":
            table = timing.get_groups("fall_constraint")
            assert table, f"{path}: RESET_B's min_pulse_width has no fall_constraint"
            index = [float(value) for value in table[0].get_array("index_1")[0]]
            values = [float(value) for value in table[0].get_array("values")[0]]
            return interpolate(index, [0.0, 1.0], [[value, value] for value in values], slew, 0.0) * 1e-9
    raise AssertionError(f"{path}: RESET_B has no min_pulse_width")


def clear_races(kind):
    """(name, plan race) of each race of RESET_B's recovery or removal table, named by its side state."""
    model = Model(CELLS["cfgbit"])
    return [(f"RESET_B {kind} from SDI={race.before['SDI']} D={race.before['D']} SHIFT={race.before['SHIFT']} LOAD={race.before['LOAD']}",
             race) for race in plan.races(model, "RESET_B", kind, 1)]


def shift_race(kind):
    """The race with SHIFT and SDI high, D and LOAD low."""
    found = [race for _, race in clear_races(kind) if race.before["SHIFT"] and race.before["SDI"] and not race.before["D"]
             and not race.before["LOAD"]]
    assert len(found) == 1, f"the {kind} of RESET_B has no single race with SHIFT and SDI high"
    return found[0]


# The removal after the shortest clear where steps of 20 ps put it earliest, as the converged deck finds it
CONVERGED_POINTS = (("ss", (0.1, 0.02)), ("ss", (0.1, 0.1)), ("tt", (0.1, 0.02)))
HALVED_MOVE = 0.3e-12  # past the bisection's last cell, halving the steps may move the boundary this far, a small part of 2 ps


def clear_bisections():
    """(process, name, Race, point) of the clear's releases that the separate fixture bisects: recovery with the clear held, removal
    after the shortest clear of a bit that holds 0, each with the race where SHIFT and SDI are high."""
    removal = from_plan(shift_race("removal"), 0)
    return ([("tt", "recovery held", dataclasses.replace(from_plan(shift_race("recovery")), bracket=(-0.1e-9, 0.4e-9)), (0.4, 0.1)),
             ("ss", "removal shortest after 0", dataclasses.replace(removal, bracket=(-0.2e-9, 0.3e-9)), (0.4, 0.4))]
            + [(process, "removal shortest after 0", dataclasses.replace(removal, bracket=(-0.1e-9, 0.1e-9)), point)
               for process, point in CONVERGED_POINTS])


def clear_work():
    """(process, name, Race, kind, edge, point) of every trial of the clear's release; shortest widths are read in clear_trials."""
    work = []
    for process, point in RECOVERY_POINTS:
        work += [(process, f"{name} held", from_plan(race), "recovery", 1, point) for name, race in clear_races("recovery")]
    for process, point in REMOVAL_POINTS:
        work.append((process, "RESET_B removal with SHIFT and SDI high, cleared at 2 ns", from_plan(shift_race("removal"), 0, CLEAR_AT),
                     "removal", 1, point))
    for process, point in SHORTEST_POINTS:
        for kind in ("recovery", "removal"):
            work += [(process, f"{name} shortest after 0", from_plan(race, 0), kind, 1, point) for name, race in clear_races(kind)]
            work.append((process, f"RESET_B {kind} with SHIFT and SDI high, shortest after 1", from_plan(shift_race(kind), 1), kind, 1, point))
    for process, point in WIDTH_POINTS:
        for kind in ("recovery", "removal"):
            work += [(process, f"RESET_B {kind} with SHIFT and SDI high, {width * 1e9:g} ns after 0",
                      from_plan(shift_race(kind), 0, least_width=width), kind, 1, point) for width in WIDTHS]
            work.append((process, f"RESET_B {kind} with SHIFT and SDI high, held", from_plan(shift_race(kind)), kind, 1, point))
    for process, point in EXACT_POINTS:
        work.append((process, "RESET_B removal with SHIFT and SDI high, min_pulse_width exactly after 0",
                     dataclasses.replace(from_plan(shift_race("removal"), 0), exact_width=True), "removal", 1, point))
    return work


# A clear as narrow as min_pulse_width, ending at the removal, still falls as the clock rises at these points
EXACT_POINTS = (("ss", (0.4, 0.4)), ("tt", (0.02, 0.4)))
CLEAR_MISSES = {
    "ss-RESET_B removal with SHIFT and SDI high, min_pulse_width exactly after 0-(0.4, 0.4)":
        "a clear exactly as wide as min_pulse_width that is still falling as the clock rises needs a later release than the table gives",
    "tt-RESET_B removal with SHIFT and SDI high, min_pulse_width exactly after 0-(0.02, 0.4)":
        "a clear exactly as wide as min_pulse_width that is still falling as the clock rises lets the clock take its data",
}


def clear_cases():
    cases = []
    for process, name, _, _, _, point in clear_work():
        miss = CLEAR_MISSES.get(f"{process}-{name}-{point}")
        marks = [pytest.mark.xfail(reason=f"listed miss: {miss}", strict=True)] if miss else []
        cases.append(pytest.param(process, name, point, marks=marks, id=f"{process}-{name.replace(' ', '_')}-{point[0]}-{point[1]}"))
    return cases


@pytest.fixture(scope="module")
def clear_trials(tmp_path_factory):
    """{(process, name, point): (works, table value, tried gap)} of every trial of the clear's release."""
    work = []
    for process, name, race, kind, edge, point in clear_work():
        if race.running is not None and race.clear_at is None and race.least_width is None:
            race = dataclasses.replace(race, least_width=pulse_width(corners()[process], point[0]))
        work.append((process, name, race, kind, edge, point))
    print(f"trying {len(work)} races of the clear's release at their tables' value")
    return tried_at_points(work, tmp_path_factory.mktemp("clear"))


def test_clear_races_are_races():
    print("checking that the clear's races are the logic's, and that each history holds its bit")
    for kind in ("recovery", "removal"):
        races = clear_races(kind)
        assert len(races) == 6 and len({name for name, _ in races}) == 6, f"the {kind} of RESET_B does not have six named races"
        assert all(race.before["IQ"] == 0 and race.before["RESET_B"] == 0 for _, race in races), "a race does not start cleared"
    assert {race.expected for _, race in clear_races("recovery")} == {1} and {race.expected for _, race in clear_races("removal")} == {0}
    cleared = from_plan(shift_race("removal"), 0, CLEAR_AT)
    assert cleared.start == {"SDI": 0, "D": 0, "SHIFT": 0, "LOAD": 0} and cleared.checked == 0
    assert from_plan(shift_race("recovery"), 1).start == {"SDI": 1, "D": 0, "SHIFT": 1, "LOAD": 0}


def test_clear_falls_as_late_as_allowed():
    print("laying the shortest clear before and after the clock allows its width")
    vdd, slew = 1.2, 0.1e-9
    half = slew * RAMP_PER_SLEW / 2
    late = CLOCK_AT - 2 * half - CLEAR_LEAD
    short = dataclasses.replace(from_plan(shift_race("removal"), 0), least_width=0.1e-9)
    assert clear_fall(short, 0.05e-9, slew, slew) == pytest.approx(late), "a short clear begins after the clock rises"
    wide = dataclasses.replace(short, least_width=0.5e-9)
    assert clear_fall(wide, 0.05e-9, slew, slew) == pytest.approx(CLOCK_AT + 0.05e-9 - 0.5e-9)
    recovery = dataclasses.replace(from_plan(shift_race("recovery"), 0), least_width=0.1e-9)
    assert clear_fall(recovery, 0.2e-9, slew, slew) == pytest.approx(CLOCK_AT - 0.3e-9), "recovery's release is before the clock"
    reset = waveforms(wide, 0.05e-9, slew, slew, vdd)["RESET_B"]
    assert [level for _, level in reset] == [0, 0, vdd, vdd, 0, 0, vdd]
    assert all(later[0] > earlier[0] for earlier, later in zip(reset, reset[1:])), "the clear's points are out of order"


def test_low_pulse_shorter_than_its_ramps():
    print("laying a low pulse that ends before its ramp reaches the rail")
    vdd, slew = 1.2, 0.4e-9
    length = slew * RAMP_PER_SLEW
    points = low_pulse(1e-9, 1e-9 + length / 2, slew, vdd)
    assert points[1][1] == pytest.approx(vdd / 2) and points[2][1] == pytest.approx(vdd / 2)
    assert points[-1] == (pytest.approx(1e-9 + length), vdd)
    assert low_pulse(1e-9, 1e-9 + 2 * length, slew, vdd)[1] == (pytest.approx(1e-9 + length / 2), 0.0)
    with pytest.raises(AssertionError, match="rises"):
        low_pulse(1e-9, 0.9e-9, slew, vdd)


@pytest.mark.parametrize("process, name, point", clear_cases())
def test_cfgbit_clear_release_at_table_value(clear_trials, process, name, point):
    works, value, tried = clear_trials[process, name, point]
    print(f"{process} {name} at {point[0]}/{point[1]} ns: table {value * 1e12:.1f} ps, tried at {tried * 1e12:.1f} ps: "
          f"{'works' if works else 'fails'}")
    assert works, f"cfgbit fails {name} at {process} {tried * 1e12:.1f} ps, the table's {value * 1e12:.1f} ps and its tolerance"


@pytest.mark.parametrize("process, name, kind, point", [pytest.param(process, name, race.kind, point,
                                                                     id=f"{process}-{name.replace(' ', '_')}-{point[0]}-{point[1]}")
                                                        for process, name, race, point in clear_bisections()])
def test_liberty_clear_release_matches_separate_bisection(separate, process, name, kind, point):
    corner = corners()[process]
    table = table_value(corner, "RESET_B", kind, "rise", point)
    bisected = separate[process, name, point][0]
    allowed = max(TOLERANCE[0] * abs(bisected), TOLERANCE[1])
    print(f"{corner.name} {name} at {point[0]}/{point[1]} ns: Liberty {table * 1e12:.1f} ps, separate bisection {bisected * 1e12:.1f} ps")
    assert abs(table - bisected) <= allowed, (f"the Liberty {kind} {table * 1e12:.1f} ps differs from the separate bisection's "
                                              f"{bisected * 1e12:.1f} ps by more than {allowed * 1e12:.1f} ps")


@pytest.fixture(scope="module")
def halved(separate, tmp_path_factory):
    """{(process, point): (passes before, passes after)} of each removal race of CONVERGED_POINTS in the halved deck: HALVED_MOVE
    before the fine deck's greatest failing gap, and HALVED_MOVE after its least passing gap."""
    folder = tmp_path_factory.mktemp("halved")
    removal = from_plan(shift_race("removal"), 0)
    work = []
    for process, point in CONVERGED_POINTS:
        corner = corners()[process]
        race = dataclasses.replace(removal, least_width=pulse_width(corner, point[0]))
        passing, settled_delay, failing = separate[process, "removal shortest after 0", point]
        for name, gap in (("before", failing - HALVED_MOVE), ("after", passing + HALVED_MOVE)):
            work.append((process, point, name, corner, race, gap, settled_delay))
    print(f"trying {len(work)} removal races in the halved deck")
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(work), os.cpu_count() or 1)) as pool:
        futures = {pool.submit(simulate, corner, race, gap, point[0] * 1e-9, point[1] * 1e-9,
                               folder / f"{process}_{point[0]}_{point[1]}_{name}", HALVED): (process, point, name, race, settled_delay, corner)
                   for process, point, name, corner, race, gap, settled_delay in work}
        for future in concurrent.futures.as_completed(futures):
            process, point, name, race, settled_delay, corner = futures[future]
            found.setdefault((process, point), {})[name] = judge(race, *future.result(), settled_delay, corner.vdd)
    return {key: (value["before"], value["after"]) for key, value in found.items()}


@pytest.mark.parametrize("process, point", [pytest.param(process, point, id=f"{process}-{point[0]}-{point[1]}")
                                            for process, point in CONVERGED_POINTS])
def test_removal_after_shortest_clear_is_converged(separate, halved, process, point):
    passing, _, failing = separate[process, "removal shortest after 0", point]
    before, after = halved[process, point]
    print(f"{process} removal after the shortest clear at {point[0]}/{point[1]} ns: fine deck fails at {failing * 1e12:.2f} ps and passes "
          f"at {passing * 1e12:.2f} ps; the halved deck {'passes' if before else 'fails'} {HALVED_MOVE * 1e12:g} ps before and "
          f"{'passes' if after else 'fails'} {HALVED_MOVE * 1e12:g} ps after")
    assert not before and after, (f"halving the steps moves the removal past {failing * 1e12:.2f} to {passing * 1e12:.2f} ps "
                                  f"by more than {HALVED_MOVE * 1e12:g} ps")
