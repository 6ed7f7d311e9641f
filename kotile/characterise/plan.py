"""Stimulus plans: input edges on a timeline, and what is measured on them.

A timeline holds every input's edges for one transient run. An edge is a
straight ramp from rail to rail whose 20-80 % time is its slew, so it lasts
slew / 0.6; its time is that of its 50 % crossing. A search edge or pulse
moves with a control-language variable of the deck, one per search.
"""

import dataclasses
import itertools
import re

from .logic import Model, names, parse

RAMP_PER_SLEW = 1 / 0.6  # rail to rail over 20 to 80 %
GUARD = 20e-12  # after a race is judged, before the next prefix starts
# A clear that a race ends lies at its rail this long before the clock starts to rise. ngspice stops with "Timestep
# too small" where two sources' corners fall within rounding of each other, as they would with no lead.
CLEAR_LEAD = 10e-12


class PlanError(RuntimeError):
    pass


def ramp(slew):
    return slew * RAMP_PER_SLEW


@dataclasses.dataclass
class Edge:
    pin: str
    level: int
    slew: float
    time: float  # 50 % crossing; for a moving edge, at a shift of zero
    start: float = 0.0
    end: float = 0.0  # the settled end of its slot
    before: dict = None
    after: dict = None
    measured: dict = None  # what the edge is measured for
    shift: tuple = None  # (variable, sign): the crossing lies at time + sign * variable
    pulse: str = None  # variable holding the width of a pulse that this edge starts
    clear: tuple = None  # (least width, latest fall): this moving edge ends a clear pulse that falls before it (see _clear_points)
    alone: bool = True  # no other input moves in its slot

    @property
    def length(self):
        return ramp(self.slew)


class Timeline:
    """Input edges in time order, with the cell's logic state after each step."""

    def __init__(self, model: Model, levels, settle, quick):
        self.model, self.settle, self.quick = model, settle, quick
        self.start = dict(levels)
        self.levels = dict(levels)
        self.edges = []
        self.now = 0.1e-9  # the first edge starts after the operating point
        if model.storage:
            self.levels["IQ"] = 0 if model.cleared(dict(levels, IQ=0)) else None

    def step(self, moves, slew=None, settle=None, measured=None):
        """Edges that all start now, in an order that does not matter; now moves past their settling."""
        moves = {pin: level for pin, level in moves.items() if self.levels[pin] != level}
        if not moves:
            return []
        slew = self.quick if slew is None else slew
        before = dict(self.levels)
        after = self._apply_all(moves)
        length = ramp(slew)
        end = self.now + length + (self.settle if settle is None else settle)
        edges = []
        for pin, level in moves.items():
            edge = Edge(pin, level, slew, self.now + length / 2, start=self.now, end=end, before=before, after=after,
                        measured=measured, alone=len(moves) == 1)
            edges.append(edge)
        self.edges += edges
        self.levels, self.now = after, end
        return edges

    def move(self, pin, level, slew=None, settle=None, measured=None):
        if self.levels[pin] == level:
            raise PlanError(f"{pin} is already at {level}")
        return self.step({pin: level}, slew, settle, measured)[0]

    def wait(self, time):
        self.now += time

    def _apply_all(self, moves):
        """The levels after simultaneous moves, which must give the same state in either order."""
        outcomes = []
        for order in (list(moves), list(reversed(moves))):
            levels = dict(self.levels)
            for pin in order:
                levels = self._apply(levels, pin, moves[pin])
            outcomes.append(levels)
        if outcomes[0] != outcomes[1]:
            raise PlanError(f"{self.model.cell.name}: the moves {moves} from {self.levels} race")
        return outcomes[0]

    def _apply(self, levels, pin, level):
        if self.model.storage and levels.get("IQ") is None:
            # An unknown bit stays unknown unless the move decides it either way.
            outcomes = [self.model.apply(dict(levels, IQ=stored), pin, level) for stored in (0, 1)]
            return outcomes[0] if outcomes[0] == outcomes[1] else dict(outcomes[0], IQ=None)
        return self.model.apply(levels, pin, level)

    @property
    def end(self):
        return self.now

    def points(self, vdd):
        """{pin: [(time or expression, volts or expression)]} for the PWL sources."""
        found = {pin: [("0", _volts(level, vdd))] for pin, level in self.start.items()}
        for edge in sorted(self.edges, key=lambda edge: edge.start):
            found[edge.pin] += _edge_points(edge, vdd)
        return found


def _volts(level, vdd):
    return f"{level * vdd:.9g}"


def _number(value):
    return f"{value:.12g}"


def _edge_points(edge, vdd):
    if edge.clear:
        return _clear_points(edge, vdd)
    half, old, new = edge.length / 2, _volts(1 - edge.level, vdd), _volts(edge.level, vdd)
    if edge.pulse:
        # Two ramps of one pin overlap when the pulse is shorter than a ramp, and their sum stops short of the rail.
        width, length = edge.pulse, _number(edge.length)
        least = f"(({width}) + {length} - abs(({width}) - {length})) / 2"
        most = f"(({width}) + {length} + abs(({width}) - {length})) / 2"
        first = edge.time - half
        top = f"{old} + ({new} - {old}) * {least} / {length}"
        return [(_number(first), old), (f"{_number(first)} + {least}", top),
                (f"{_number(first)} + {most} + 1e-14", top), (f"{_number(edge.time + half)} + ({width})", old)]
    if edge.shift:
        variable, sign = edge.shift
        moved = f" {'+' if sign > 0 else '-'} {variable}"
        return [(f"{_number(edge.time - half)}{moved}", old), (f"{_number(edge.time + half)}{moved}", new)]
    return [(_number(edge.time - half), old), (_number(edge.time + half), new)]


def _clear_points(edge, vdd):
    """A low pulse of a clear whose rise is the moving edge: it falls least width before the rise, or at the latest fall if
    that is earlier, so that the clear is in force as the clock starts to rise. Ramps that overlap stop short of the rail."""
    variable, sign = edge.shift
    least_width, latest = edge.clear
    half, length, low, high = _number(edge.length / 2), _number(edge.length), _volts(1 - edge.level, vdd), _volts(edge.level, vdd)
    rise = f"({_number(edge.time)} {'+' if sign > 0 else '-'} {variable})"
    early = f"({rise} - {_number(least_width)})"
    fall = f"(({_number(latest)} + {early} - abs({_number(latest)} - {early})) / 2)"
    width = f"({rise} - {fall})"
    least = f"(({width} + {length} - abs({width} - {length})) / 2)"
    most = f"(({width} + {length} + abs({width} - {length})) / 2)"
    first = f"{fall} - {half}"
    bottom = f"{high} + ({low} - {high}) * {least} / {length}"
    return [(first, high), (f"{first} + {least}", bottom), (f"{first} + {most} + 1e-14", bottom), (f"{rise} + {half}", high)]


# Reach a state

def reach(timeline, target):
    """Steps of quick edges that take the inputs (and IQ, where given) to target, moving together where that is safe."""
    model, storage = timeline.model, timeline.model.storage
    inputs = model.cell.inputs
    if not storage:
        timeline.step({pin: target[pin] for pin in inputs if pin in target})
    else:
        clock = storage.clocked_on
        clears = clears_of(model)
        data = {pin: target[pin] for pin in inputs if pin in target and pin != clock and pin not in clears}
        wanted = target.get("IQ")
        if wanted is not None and timeline.levels.get("IQ") != wanted and not model.cleared(dict(target, IQ=0)):
            store(timeline, wanted, data if target[clock] == 0 else None)
        if target[clock] == 1:
            if timeline.levels[clock] == 0:
                keep = model.storing(timeline.levels["IQ"], timeline.levels)
                timeline.step({pin: keep[pin] for pin in inputs if pin != clock} | {pin: model.idle()[pin] for pin in clears})
                timeline.step({clock: 1})
            timeline.step(data | {pin: target[pin] for pin in clears})
        else:
            timeline.step({clock: 0} | data | {pin: target[pin] for pin in clears})
    wrong = [pin for pin in (*inputs, "IQ") if pin in target and timeline.levels.get(pin) != target[pin]]
    if wrong:
        raise PlanError(f"{model.cell.name}: could not reach {target}, {wrong} differ")


def clears_of(model):
    """The inputs that the flip-flop's clear expression names."""
    return [pin for pin in model.cell.inputs if pin in names(parse(model.storage.clear))]


def store(timeline, level, data=None):
    """Store a level in the flip-flop: by the clear for 0, else by a clock edge; data are the inputs to leave behind."""
    model, storage = timeline.model, timeline.model.storage
    clock, clears, idle = storage.clocked_on, clears_of(model), model.idle()
    if level == 0 and clears:
        timeline.step({pin: 1 - idle[pin] for pin in clears} | {clock: 0} | (data or {}))
        timeline.step({pin: idle[pin] for pin in clears})
        return
    keep = model.storing(level, timeline.levels)
    timeline.step({clock: 0} | {pin: idle[pin] for pin in clears} | {pin: keep[pin] for pin in model.cell.inputs if pin != clock and pin not in clears})
    timeline.step({clock: 1})
    if timeline.levels["IQ"] != level:
        raise PlanError(f"{model.cell.name}: the clock did not store {level}")


# Find arcs and side states

@dataclasses.dataclass
class Arc:
    pin: str  # output
    related: str
    timing_type: str
    timing_sense: str
    states: list  # [(pre-state levels, input level after the edge)]


def arcs(model):
    """Every arc of the cell, each with the side states that make it switch (those its side rule keeps), in the order they are measured."""
    cell, storage, found = model.cell, model.storage, []
    if not storage:
        for output in cell.outputs:
            for pin in cell.inputs:
                states = [(dict(side, **{pin: 1 - edge}), edge) for side, _, _ in model.sides(pin, output) for edge in (1, 0)]
                found.append(Arc(output, pin, "combinational", model.sense(pin, output), states))
        return found
    clock, clears = storage.clocked_on, clears_of(model)
    output = next(iter(cell.outputs))
    others = [pin for pin in cell.inputs if pin != clock and pin not in clears]
    idle = model.idle()
    captures = {0: [], 1: []}
    for side in model.vectors(others, {pin: idle[pin] for pin in clears} | {clock: 0}):
        for prior in (0, 1):
            levels = dict(side, IQ=prior)
            if model.next_state(levels) != prior:
                captures[1 - prior].append(levels)
    states = [(levels, 1) for pair in itertools.zip_longest(captures[1], captures[0]) for levels in pair if levels]
    found.append(Arc(output, clock, "rising_edge", "non_unate", states))
    for pin in clears:
        fixed = {name: idle[name] for name in others if name not in storage.clear_sides}
        states = []
        for side in model.vectors([clock, *storage.clear_sides], fixed):
            levels = dict(side, **{pin: idle[pin]}, IQ=1)
            states.append((levels, 1 - idle[pin]))
        found.append(Arc(output, pin, "clear", "positive_unate" if idle[pin] == 1 else "negative_unate", states))
    return found


# Find races for the constraints

@dataclasses.dataclass
class Race:
    kind: str  # setup hold recovery removal high low
    pin: str  # constrained pin
    related: str
    edge: int  # the constrained pin's level after its edge (for a pulse, after its first edge)
    before: dict  # levels before the race, IQ included
    expected: int  # the output's level when the race passes
    stake: int
    history: str = ""  # of a race of a clear's release: HELD, or AFTER and the level the bit held

    @property
    def switching(self):
        return self.expected != self.before["IQ"]


# A race of a clear's release starts from the clear held since power-up, or from a bit that ran holding 0 or 1 with the
# inputs at the race's levels and was then cleared as late as the clear's least width and the clock's edge allow.
HELD = "held"
AFTER = "after"


def histories(model, race):
    """The race from each history that its kind takes: a recovery or removal of a clear from each of HELD, AFTER 0 and AFTER 1."""
    if race.kind not in ("recovery", "removal") or race.pin not in clears_of(model):
        return [race]
    return [dataclasses.replace(race, history=history) for history in (HELD, f"{AFTER} 0", f"{AFTER} 1")]


def ran_holding(race):
    """The level that the bit held before the clear of a race from AFTER, else None."""
    return int(race.history.split()[1]) if race.history.startswith(AFTER) else None


def constrained(model):
    """(pin, kind, edge) of each setup, hold, recovery and removal entry, in table order: both edges of each data pin, the clear's release."""
    storage = model.storage
    found = [(pin, kind, edge) for pin in storage.data for kind in ("setup", "hold") for edge in (1, 0)]
    return found + [(pin, kind, model.idle()[pin]) for pin in clears_of(model) for kind in ("recovery", "removal")]


def races(model, pin, kind, edge):
    """Every start from which the order of pin's edge and the clock's decides the stored level."""
    cell, storage = model.cell, model.storage
    clock, clears = storage.clocked_on, clears_of(model)
    idle = model.idle()
    others = [name for name in cell.inputs if name not in (pin, clock) and name not in clears]
    found = []
    for side in model.vectors(others, {name: idle[name] for name in clears if name != pin} | {clock: 0}):
        for prior in (0, 1):
            before = dict(side, **{pin: 1 - edge}, IQ=prior)
            if model.cleared(before) and prior:
                continue
            data_first = model.apply(model.apply(before, pin, edge), clock, 1)["IQ"]
            clock_first = model.apply(model.apply(before, clock, 1), pin, edge)["IQ"]
            if data_first != clock_first:
                expected = data_first if kind in ("setup", "recovery") else clock_first
                found.append(Race(kind, pin, clock, edge, before, expected, expected))
    return found


def pulse_races(model):
    """High and low pulses of the clock that store a change, one for each level stored, and a low pulse of the clear."""
    cell, storage = model.cell, model.storage
    clock = storage.clocked_on
    clears = clears_of(model)
    idle = model.idle()
    others = [name for name in cell.inputs if name != clock and name not in clears]
    found = []
    for level, kind in ((0, "high"), (1, "low")):
        for stored in (1, 0):
            side = next((side for side in model.vectors(others, {name: idle[name] for name in clears})
                         if model.next_state(dict(side, **{clock: level}, IQ=1 - stored)) == stored), None)
            if side is None:
                raise PlanError(f"{cell.name}: no input stores {stored} at a {kind} pulse of {clock}")
            found.append(Race(kind, clock, clock, 1 - level, dict(side, **{clock: level}, IQ=1 - stored), stored, stored))
    for pin in clears:
        before = dict(idle, **{clock: 0}, IQ=1)
        found.append(Race("low", pin, pin, 1 - idle[pin], before, 0, 0))
    return found


# Plan whole runs

@dataclasses.dataclass
class Search:
    """One bisection: the race, its variable and bracket, and when and how its output is judged.

    The deciding edge is the one whose clock-to-output delay the push-out
    criterion bounds: the clock's rising edge for a race, a pulse's storing
    or clearing edge. Where that edge moves with the variable (the rising
    edge that ends a low clock pulse), decide_moves is set.
    """

    index: int
    race: Race
    slews: dict  # {pin: slew} of the constrained and the related edge
    variable: str
    failing: float
    passing: float
    start: float = 0.0
    decide: float = 0.0  # 50 % crossing of the deciding edge, at a shift of zero
    decide_moves: bool = False
    end: float = 0.0  # the output must have settled by then


def timing_plan(model, found_arcs, slews, settle, quick, lone_edges=False):
    """Every arc's measured edges, every side state at every slew, on one timeline.

    With lone_edges, every input ends with an edge of each direction that no
    other input shares, for its capacitance.
    """
    timeline = Timeline(model, _first_levels(model), settle, quick)
    for number, arc in enumerate(found_arcs):
        if arc.timing_type == "combinational":
            sides = []
            for levels, _ in arc.states:
                side = {pin: level for pin, level in levels.items() if pin != arc.related}
                if side not in sides:
                    sides.append(side)
            for side in sides:
                reach(timeline, dict(side, **{arc.related: 0}))
                for row, slew in enumerate(slews):
                    for level in (1, 0):
                        _measured(timeline, arc, number, row, slew, level, side)
        else:
            for row, slew in enumerate(slews):
                for levels, level in arc.states:
                    reach(timeline, levels)
                    _measured(timeline, arc, number, row, slew, level, levels)
    if lone_edges:
        for pin in model.cell.inputs:
            lone = {edge.level for edge in timeline.edges if edge.pin == pin and edge.alone and acts(model, edge)}
            if lone != {0, 1}:
                reach(timeline, acting_state(model, pin))
                _move_and_back(timeline, pin)
    return timeline


def _move_and_back(timeline, pin):
    """Move pin to its other level and back, each a lone edge that must act."""
    first = 1 - timeline.levels[pin]
    for level in (first, 1 - first):
        if not acts(timeline.model, timeline.move(pin, level)):
            raise PlanError(f"{timeline.model.cell.name}: {pin} {'rise' if level else 'fall'} does not act from {timeline.levels}")


def acts(model, edge):
    """Whether an input's edge acts on the cell, so that its charge gives the pin's capacitance.

    A combinational cell's edge must move an output. A flip-flop's clear pin
    always acts; any other pin acts only with the clear inactive before and
    after: the clock at any edge, a data pin with the clock low (its first
    stage open) where it moves the next state.
    """
    before, after = edge.before, edge.after
    if before is None or after is None:
        return False
    storage = model.storage
    if not storage:
        return model.outputs(before) != model.outputs(after)
    if edge.pin in clears_of(model):
        return True
    if None in before.values() or model.cleared(before) or model.cleared(after):
        return False
    clock = storage.clocked_on
    return edge.pin == clock or (before[clock] == 0 and model.next_state(before) != model.next_state(after))


def acting_state(model, pin):
    """The first state, in counting order, from which pin moves and moves back acting; a flip-flop's with the clock low.

    A clear pin starts inactive; any other starts low.
    """
    storage = model.storage
    if not storage:
        start = 0
        states = (dict(side, **{pin: start}) for side in model.vectors([name for name in model.cell.inputs if name != pin]))
    else:
        clock, clears, idle = storage.clocked_on, clears_of(model), model.idle()
        others = [name for name in model.cell.inputs if name not in (pin, clock) and name not in clears]
        start = idle[pin] if pin in clears else 0
        states = (dict(side, **{pin: start}, IQ=stored) for side in model.vectors(others, {name: idle[name] for name in clears} | {clock: 0})
                  for stored in (0, 1))
    for state in states:
        moved = model.apply(state, pin, 1 - start)
        edges = [Edge(pin, 1 - start, 0.0, 0.0, before=state, after=moved),
                 Edge(pin, start, 0.0, 0.0, before=moved, after=model.apply(moved, pin, start))]
        if all(acts(model, edge) for edge in edges):
            return state
    raise PlanError(f"{model.cell.name}: no state lets {pin} act")


def state_plans(model, found_arcs, slews, settle, quick, lone_edges=False, skip=None):
    """A timeline of its own for each side state of each combinational arc at each slew, holding its kept edges.

    Each timeline starts at its side state's levels, so that its first edge
    starts from the state's operating point and no input moves but the
    arc's own; where both edges are kept, the rise comes first. The slew of
    row skip is left out. With lone_edges, an input without edges of both
    directions that act gets a timeline of a rise and a fall from a state
    where it acts, for its capacitance.
    """
    timelines = []
    for number, arc in enumerate(found_arcs):
        if arc.timing_type != "combinational":
            raise PlanError(f"{model.cell.name}: {arc.related} to {arc.pin} is no combinational arc")
        for side, kept in _sides(arc):
            for row, slew in enumerate(slews):
                if row == skip:
                    continue
                timeline = Timeline(model, dict(side, **{arc.related: 1 - max(kept)}), settle, quick)
                for level in sorted(kept, reverse=True):
                    _measured(timeline, arc, number, row, slew, level, side)
                timelines.append(timeline)
    if lone_edges:
        for pin in model.cell.inputs:
            if {edge.level for timeline in timelines for edge in timeline.edges if edge.pin == pin and acts(model, edge)} != {0, 1}:
                timeline = Timeline(model, acting_state(model, pin), settle, quick)
                _move_and_back(timeline, pin)
                timelines.append(timeline)
    return timelines


def _sides(arc):
    """[(side levels, {levels of the related pin after its kept edges})] of a combinational arc, in the order of its states."""
    sides = []
    for levels, level in arc.states:
        side = {pin: value for pin, value in levels.items() if pin != arc.related}
        found = next((kept for known, kept in sides if known == side), None)
        if found is None:
            sides.append((side, {level}))
        else:
            found.add(level)
    return sides


def state_name(arc, levels):
    """The name that a measured edge of a combinational arc gives its state: the side levels by pin, then the related pin's level before."""
    side = " ".join(f"{pin}={value}" for pin, value in sorted(levels.items()) if pin != arc.related)
    return f"{side} {arc.related}={levels[arc.related]}"


def _measured(timeline, arc, number, row, slew, level, state):
    before = timeline.model.outputs(timeline.levels) if None not in timeline.levels.values() else None
    edge = timeline.move(arc.related, level, slew)
    after = timeline.model.outputs(timeline.levels)
    if before is None or before[arc.pin] == after[arc.pin]:
        raise PlanError(f"{timeline.model.cell.name}: {arc.related} {'rise' if level else 'fall'} does not move {arc.pin} from {state}")
    edge.measured = {"arc": number, "row": row, "output": arc.pin, "output_level": after[arc.pin],
                     "state": " ".join(f"{pin}={value}" for pin, value in sorted(state.items()))}


def _first_levels(model):
    """All inputs low: a flip-flop then starts cleared, where its clear is active low."""
    return dict.fromkeys(model.cell.inputs, 0)


def leakage_plan(model, states, settle, quick, hold):
    """Each leakage state held long enough for its stacked nodes to settle; [(state, time)] to read."""
    timeline = Timeline(model, _first_levels(model), settle, quick)
    reads = []
    for state in states:
        reach(timeline, state)
        timeline.wait(hold)
        reads.append((state, timeline.now))
    return timeline, reads


def search_plan(model, entries, settle, quick, window, margin, near, numbers=None, widths=None):
    """Races laid one after another, each behind a prefix from a home state that stores its start; [Search] with their brackets.

    A race's bracket reaches past the overlap of its two ramps: by margin on
    the side where the constrained edge is far from the clock, and by near on
    the side where it is past the clock. A pulse's runs from nothing to its
    ramp and the window. numbers gives each entry's search number (by default
    0, 1, 2 ...), which names its variable. A race from HELD lies alone, and
    its timeline starts at its levels, so that the operating point holds the
    clear as if for ever; a race from AFTER clears a running bit by a pulse
    no shorter than widths gives, {(clear pin, slew): least width}.
    """
    numbers = list(range(len(entries))) if numbers is None else list(numbers)
    if len(numbers) != len(entries) or len(set(numbers)) != len(numbers):
        raise PlanError(f"{len(entries)} races need as many distinct search numbers, not {numbers}")
    home = _first_levels(model)
    held = [race for race, _ in entries if race.history == HELD]
    if held and len(entries) > 1:
        raise PlanError(f"{model.cell.name}: a race from a clear held since power-up lies alone on its timeline, not among {len(entries)}")
    start = {pin: held[0].before[pin] for pin in model.cell.inputs} if held else home
    timeline = Timeline(model, start, settle, quick)
    searches = []
    for index, (race, slews) in zip(numbers, entries):
        variable, width = f"gap{index}", None
        if race.history != HELD:
            # Start every race from the same home state, so that the charge left on a cell's inner nodes does not
            # depend on the race before it.
            reach(timeline, home)
            running = ran_holding(race)
            if running is None:
                reach(timeline, race.before)
            else:
                reach(timeline, dict(race.before, **{race.pin: 1 - race.before[race.pin]}, IQ=running))
                width = (widths or {}).get((race.pin, slews[race.pin]))
                if width is None:
                    raise PlanError(f"{model.cell.name}: no least width of a {race.pin} pulse at {slews[race.pin] * 1e9:g} ns, "
                                    f"which a race from {race.history} needs")
        if race.kind in ("high", "low"):
            searches.append(_lay_pulse(timeline, index, race, slews, variable, window))
        else:
            searches.append(_lay_race(timeline, index, race, slews, variable, window, margin, near, width))
    return timeline, searches


def _lay_race(timeline, index, race, slews, variable, window, margin, near, width=None):
    """The constrained edge at the clock's time shifted by the variable, earlier for setup and recovery.

    Setup and recovery fail with the edge past the clock and pass with it
    early; hold and removal fail with it early and pass with it past the
    clock. With width, the edge ends a clear pulse at least that wide that
    lies at its rail CLEAR_LEAD before the clock starts to rise.
    """
    clock = race.related
    data, related = ramp(slews[race.pin]), ramp(slews[clock])
    overlap = (data + related) / 2
    sign = -1 if race.kind in ("setup", "recovery") else 1
    if sign < 0:
        failing, passing = -(overlap + near), overlap + margin
    else:
        failing, passing = -(overlap + margin), overlap + near
    starts = [sign * shift - data / 2 for shift in (failing, passing)]
    ends = max(starts) + data
    latest_fall = -overlap - CLEAR_LEAD
    if width is not None:
        starts.append(min(latest_fall, min(sign * failing, sign * passing) - width) - data / 2)
    earliest, latest = min(*starts, -related / 2), max(ends, related / 2)
    at = timeline.now - earliest
    clear = (width, at + latest_fall) if width is not None else None
    moved = Edge(race.pin, race.edge, slews[race.pin], at, start=at + min(starts), shift=(variable, sign), clear=clear)
    struck = Edge(clock, 1, slews[clock], at, start=at - related / 2)
    timeline.edges += [moved, struck]
    end = at + window
    timeline.now = max(end, at + latest) + GUARD
    timeline.levels = dict(timeline.levels, **{race.pin: race.edge, clock: 1}, IQ=None)
    # The clock stays high: the next prefix lowers it along with its data.
    return Search(index, race, slews, variable, failing, passing, start=at + earliest, decide=at, end=end)


def _lay_pulse(timeline, index, race, slews, variable, window):
    """A pulse from the pin's level and back, as wide as the variable between its 50 % crossings.

    A low pulse of the clock stores at its second edge, which moves with the
    width; a high pulse of the clock and a pulse of the clear decide at their first.
    """
    length = ramp(slews[race.pin])
    failing, passing = 0.0, length + window
    first = timeline.now + length / 2
    edge = Edge(race.pin, race.edge, slews[race.pin], first, start=timeline.now, pulse=variable)
    timeline.edges.append(edge)
    end = first + passing + length / 2 + window
    second = race.pin == timeline.model.storage.clocked_on and race.edge == 0
    search = Search(index, race, slews, variable, failing, passing, start=timeline.now, decide=first, decide_moves=second, end=end)
    level = {race.pin: race.before[race.pin]}
    timeline.levels = dict(timeline.levels, **level, IQ=None)
    timeline.now = end + GUARD
    return search


# Plan the clock pin's energy

@dataclasses.dataclass
class ClockCondition:
    """A when condition of the clock pin's energy, and the one state at which it is measured.

    The conditions split every input state and stored level: the clear
    active, and with it inactive, each pair of stored level and next state.
    A rising clock edge that stores a change is the output arc's energy,
    so such a condition has no rise of its own (stores is set).
    """

    when: str  # Liberty expression over the input pins and the output that holds IQ
    state: dict  # the input levels and IQ at which the clock moves, the clock low
    stores: bool  # the rising clock edge changes the stored level


def clock_conditions(model):
    """The clock pin's when conditions, in order, each with its measured state."""
    storage, cell = model.storage, model.cell
    if not storage:
        return []
    output = next((pin for pin, function in cell.outputs.items() if function == "IQ"), None)
    if output is None:
        raise PlanError(f"{cell.name}: no output holds the stored bit")
    clock, clears, idle = storage.clocked_on, clears_of(model), model.idle()
    others = [pin for pin in cell.inputs if pin != clock and pin not in clears]
    clear = storage.clear.strip()
    active = clear[1:].strip() if clear.startswith("!") and clear[1:].strip().isidentifier() else f"!({clear})"
    following = re.sub(r"\bIQ\b", output, storage.next_state)
    conditions = []
    cleared = next((dict(side, **{clock: 0}, IQ=0) for side in model.vectors(others, {pin: 1 - idle[pin] for pin in clears})
                    if model.cleared(dict(side, IQ=0))), None)
    if clears:
        if cleared is None:
            raise PlanError(f"{cell.name}: no state clears the flip-flop")
        conditions.append(ClockCondition(clear, cleared, False))
    for stored in (1, 0):
        for following_level in (stored, 1 - stored):
            state = next((dict(side, **{clock: 0}, IQ=stored) for side in model.vectors(others, {pin: idle[pin] for pin in clears})
                          if model.next_state(dict(side, IQ=stored)) == following_level), None)
            if state is None:
                continue
            words = ([active] if clears else []) + [output if stored else f"!{output}"]
            words.append(f"({following})" if following_level else f"!({following})")
            conditions.append(ClockCondition("&".join(words), state, following_level != stored))
    return conditions


def clock_power_plan(model, conditions, slews, settle, quick):
    """For each slew and condition, a falling then, where it stores nothing, a rising clock edge; [(edge, condition, row)].

    Where the condition stores nothing, an unmeasured clock cycle in its
    state goes first, so its edges are those of a steady clock.
    """
    timeline = Timeline(model, _first_levels(model), settle, quick)
    clock = model.storage.clocked_on
    measured = []
    for row, slew in enumerate(slews):
        for number, condition in enumerate(conditions):
            reach(timeline, dict(condition.state, **{clock: 1}))
            if not condition.stores:
                # Run one clock cycle unmeasured, so that the measured edges find the cell as a clock that keeps
                # running in this state finds it, not with the first stage still taking the inputs just set.
                timeline.move(clock, 0)
                timeline.move(clock, 1)
            edge = timeline.move(clock, 0, slew)
            measured.append((edge, number, row))
            if not condition.stores:
                edge = timeline.move(clock, 1, slew)
                if timeline.levels["IQ"] != condition.state["IQ"]:
                    raise PlanError(f"{model.cell.name}: the clock changes the stored bit under {condition.when}")
                measured.append((edge, number, row))
    return timeline, measured
