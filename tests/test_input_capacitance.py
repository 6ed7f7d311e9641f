"""Input capacitances against charge over swing in separate decks.

For every input of each characterised cell, a deck of its own moves the pin
up and down from side states, each reached with quick edges, and takes the
charge that the pin's source gives over each edge, less the source's static
current, over the swing. A flip-flop's side states hold the clear inactive
and take both clock levels and both stored levels; its clear pin falls from
them and rises back. A pin loads its driver most where it acts (a selected
data input, say), so the Liberty's rise and fall capacitance must lie within
a factor of 1.35 (the factor that signoff's arcs check allows a pin
capacitance) of the largest state's figure, at both corners. The decks share
only ngspice's set-up and the extracted netlist with the characteriser.
"""

import concurrent.futures
import itertools
import os
import random
import re
from pathlib import Path

import pytest

from kotile.characterise import run
from separate_decks import liberty_pins, run_deck

ROOT = Path(__file__).resolve().parents[1]
FACTOR = 1.35
SLEW = 0.1e-9  # 20-80 % of the measured edges
QUICK = 0.05e-9  # of the edges that only set a state up
RAMP_PER_SLEW = 1 / 0.6
SETTLE = {"tt": 0.8e-9, "ss": 1.2e-9}  # quiet time after each measured edge
SET_UP = {"tt": 0.5e-9, "ss": 0.8e-9}  # and after each edge that sets a state up
READ_EARLY = 0.05e-9  # a measured edge's charge is read this long before the next step starts
LOAD = 1e-15  # on each output
STATES = 8  # side states of a pin that has more: all low, all high and the rest drawn
SEED = 28

# Ports in the netlist's order, inputs and outputs, and for a flip-flop its clock, active-low clear and storing levels
CELLS = {
    "cfgsmux2": {"ports": ("SDI", "D", "Q_HOLD", "SHIFT", "LOAD", "Y_N"), "outputs": ("Y_N",)},
    "cfgdff": {"ports": ("D_N", "CLK", "RESET_B", "Q"), "outputs": ("Q",), "clock": "CLK", "clear": "RESET_B",
               "store": {0: {"D_N": 1}, 1: {"D_N": 0}}},
    "cfgbit": {"ports": ("SDI", "D", "SHIFT", "LOAD", "CLK", "RESET_B", "Q"), "outputs": ("Q",), "clock": "CLK", "clear": "RESET_B",
               "store": {0: {"SHIFT": 1, "SDI": 0}, 1: {"SHIFT": 1, "SDI": 1}}},
    "rmux4": {"ports": ("A0", "A1", "A2", "A3", "S0", "S1", "X"), "outputs": ("X",)},
    "rmux8": {"ports": ("A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "S0", "S1", "S2", "X"), "outputs": ("X",)},
}


def corners():
    return {corner.process: corner for corner in run.corners(ROOT)}


# Choose the side states

def side_states(cell, pin):
    """[{pin: level, and IQ for a flip-flop}] from which the pin's edges are measured.

    Every state where there are at most STATES, else all low, all high and the
    rest drawn with a fixed seed. A flip-flop's states hold the clear inactive
    and take the clock and the stored bit as sides; the clock is no side of its
    own pin.
    """
    spec = CELLS[cell]
    inputs = [port for port in spec["ports"] if port not in spec["outputs"]]
    clear = spec.get("clear")
    others = [name for name in inputs if name not in (pin, clear)]
    if clear:
        others.append("IQ")
    states = [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]
    if len(states) > STATES:
        draw = random.Random(f"{SEED} {cell} {pin}")
        states = [states[0], states[-1]] + draw.sample(states[1:-1], STATES - 2)
    if clear and pin != clear:
        states = [dict(state, **{clear: 1}) for state in states]
    return states


# Write the deck

class Waves:
    """PWL points of every input, laid step by step; all inputs start low."""

    def __init__(self, inputs, vdd, settle, set_up):
        self.vdd, self.settle, self.set_up = vdd, settle, set_up
        self.levels = dict.fromkeys(inputs, 0)
        self.points = {name: [(0.0, 0.0)] for name in inputs}
        self.now = 0.2e-9

    def step(self, moves, measured=False):
        """Move the pins of moves together, by a measured edge or a quick one; the (start, end) of the step, its quiet time included."""
        moves = {name: level for name, level in moves.items() if self.levels[name] != level}
        if not moves:
            return self.now, self.now
        start, length = self.now, (SLEW if measured else QUICK) * RAMP_PER_SLEW
        for name, level in moves.items():
            self.points[name] += [(start, (1 - level) * self.vdd), (start + length, level * self.vdd)]
            self.levels[name] = level
        self.now = start + length + (self.settle if measured else self.set_up)
        return start, self.now


def lay(cell, pin, waves):
    """Reach each side state of the pin and move it there; [(state, edge level, start, end)] of the measured edges."""
    spec = CELLS[cell]
    clock, clear = spec.get("clock"), spec.get("clear")
    measured = []
    for state in side_states(cell, pin):
        levels = {name: level for name, level in state.items() if name != "IQ"}
        if clear:
            waves.step({clear: 1})
            stored = state["IQ"]
            waves.step({clock: 0})
            waves.step(spec["store"][stored])
            waves.step({clock: 1})
            # Move the data with the clock high, so the stored bit stays
            waves.step({name: level for name, level in levels.items() if name != clock} | ({pin: 0} if pin not in (clock, clear) else {}))
            waves.step({clock: levels.get(clock, 0)})
        else:
            waves.step(dict(levels, **{pin: 0}))
        first = 0 if pin == clear else 1
        for level in (first, 1 - first):
            start, end = waves.step({pin: level}, measured=True)
            measured.append((state, level, start, end - READ_EARLY))
    return measured


def deck(cell, pin, corner):
    """(deck text, measured edges) of one pin of a cell at a corner."""
    spec, vdd = CELLS[cell], corner.vdd
    inputs = [port for port in spec["ports"] if port not in spec["outputs"]]
    waves = Waves(inputs, vdd, SETTLE[corner.process], SET_UP[corner.process])
    measured = lay(cell, pin, waves)
    netlist = ROOT / f"build/extracted/{cell}.spice"
    lines = [f"* {cell} {pin}: charge over swing at {corner.name}", *run.header(corner), f'.include "{netlist}"',
             f"x{cell} " + " ".join(port.lower() for port in spec["ports"]) + f" vdd vss {cell}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for name, points in waves.points.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")")
    lines += [f"c{name.lower()} {name.lower()} 0 {LOAD}" for name in spec["outputs"]]
    lines += [".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16", ".control", f"tran 5p {waves.now + 0.2e-9:.9g} 0 20p"]
    for number, (_, _, start, end) in enumerate(measured):
        lines += [f"meas tran q{number} integ i(v{pin.lower()}) from={start:.9g} to={end:.9g}",
                  f"meas tran i{number} find i(v{pin.lower()}) at={end:.9g}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), measured


# Read and judge

def read_charges(text, measured, vdd):
    """[(state, edge level, capacitance in F)] from ngspice's printout; a missing or garbled value fails."""
    found = []
    for number, (state, level, start, end) in enumerate(measured):
        values = []
        for name in (f"q{number}", f"i{number}"):
            match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
            assert match, f"ngspice printed no {name}"
            try:
                values.append(float(match[1]))
            except ValueError:
                raise AssertionError(f"ngspice printed {name} as {match[1]!r}") from None
        charge, current = values
        found.append((state, level, abs(charge - current * (end - start)) / vdd))
    return found


def outside(liberty, measured, factor=FACTOR):
    """[(state, measured)] of the states whose figure lies further than factor from the Liberty's, either way."""
    if not measured:
        raise ValueError("no state was measured")
    if liberty <= 0:
        raise ValueError(f"the Liberty gives {liberty}")
    return [(state, value) for state, value in measured if not liberty / factor <= value <= liberty * factor]


def largest_state(measured):
    """(state, figure) of the largest figure of [(state, figure)]; the first on a tie."""
    if not measured:
        raise ValueError("no state was measured")
    return max(measured, key=lambda pair: pair[1])


def test_largest_state_in_either_order():
    print("picking the largest of two unequal states, in both orders")
    small, large = ({"D": 0}, 3e-15), ({"D": 1}, 5e-15)
    assert largest_state([small, large]) == large == largest_state([large, small])
    with pytest.raises(ValueError, match="no state"):
        largest_state([])


def test_outside_flags_just_past_the_factor_either_way():
    print("judging figures just inside and just past 1.35 of the Liberty's, above and below")
    liberty = 4.0e-15
    inside = [("a", liberty * 1.349), ("b", liberty / 1.349)]
    assert outside(liberty, inside) == []
    above, below = ("c", liberty * 1.351), ("d", liberty / 1.351)
    assert outside(liberty, inside + [above]) == [above]
    assert outside(liberty, [below] + inside) == [below]
    with pytest.raises(ValueError, match="no state"):
        outside(liberty, [])
    with pytest.raises(ValueError, match="gives 0"):
        outside(0, inside)


def test_read_charges_refuses_missing_and_garbled_values():
    print("reading a good, a short and a garbled printout")
    measured = [({"D": 0}, 1, 1e-9, 2e-9)]
    (state, level, farads), = read_charges("q0 = -4.8e-15\ni0 = 1e-9\n", measured, 1.2)
    assert farads == pytest.approx(abs(-4.8e-15 - 1e-9 * 1e-9) / 1.2)
    with pytest.raises(AssertionError, match="no i0"):
        read_charges("q0 = -4.8e-15\n", measured, 1.2)
    with pytest.raises(AssertionError, match="printed q0 as"):
        read_charges("q0 = nan(ind)x\ni0 = 0\n", measured, 1.2)


def test_side_states_hold_the_clear_inactive():
    print("listing the side states of cfgdff's D_N and cfgbit's RESET_B")
    states = side_states("cfgdff", "D_N")
    assert len(states) == 4 and all(state["RESET_B"] == 1 for state in states)
    assert {(state["CLK"], state["IQ"]) for state in states} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all("RESET_B" not in state for state in side_states("cfgbit", "RESET_B"))
    drawn = side_states("rmux8", "S0")
    assert len(drawn) == STATES and drawn == side_states("rmux8", "S0"), "the draw is not fixed"
    assert drawn[0] == dict.fromkeys(drawn[0], 0) and drawn[1] == dict.fromkeys(drawn[1], 1)


# Hold the Liberty to every state

def work():
    return [(process, cell, pin) for process in ("tt", "ss") for cell, spec in CELLS.items()
            for pin in spec["ports"] if pin not in spec["outputs"]]


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    """{(process, cell, pin): [(state, edge level, farads)]} of every input, run side by side."""
    folder = tmp_path_factory.mktemp("capacitance")
    missing = [cell for cell in CELLS if not (ROOT / f"build/extracted/{cell}.spice").exists()]
    assert not missing, f"build/extracted/{missing[0]}.spice is missing (make extracts it)"
    found, jobs = {}, work()
    print(f"measuring {len(jobs)} input pins over their side states")

    def one(process, cell, pin):
        corner = corners()[process]
        text, measured = deck(cell, pin, corner)
        return read_charges(run_deck(folder / f"{process}_{cell}_{pin}", text), measured, corner.vdd)

    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {pool.submit(one, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            found[futures[future]] = future.result()
    return found


@pytest.mark.parametrize("process, cell, pin", work(), ids=[f"{process}-{cell}-{pin}" for process, cell, pin in work()])
def test_liberty_capacitance_within_factor_of_the_largest_state(charges, process, cell, pin):
    corner = corners()[process]
    group = liberty_pins(ROOT / f"build/lib/kotile_{corner.name}.lib", cell)[pin]
    failed = []
    for level, attribute in ((1, "rise_capacitance"), (0, "fall_capacitance")):
        liberty = float(group[attribute]) * 1e-12
        measured = [(state, farads) for state, edge, farads in charges[process, cell, pin] if edge == level]
        state, largest = largest_state(measured)
        least = min(farads for _, farads in measured)
        print(f"{corner.name} {cell} {pin} {attribute}: Liberty {liberty * 1e15:.2f} fF, states {least * 1e15:.2f} to {largest * 1e15:.2f} fF "
              f"over {len(measured)}, the largest at {' '.join(f'{name}={value}' for name, value in state.items())}")
        if outside(liberty, [(state, largest)]):
            failed.append((attribute, state, largest, liberty))
    assert not failed, (f"the Liberty {failed[0][0]} {failed[0][3] * 1e15:.2f} fF lies further than {FACTOR} from "
                        f"{failed[0][2] * 1e15:.2f} fF at {failed[0][1]}")
