"""Pure rules that turn measurements into table entries."""

import math


class Undecided(RuntimeError):
    """A search whose bracket did not hold its limit."""


def slowest(values):
    """(state, value) of the largest value in {state: value}; the first state on a tie."""
    if not values:
        raise ValueError("no side state was measured")
    state = max(values, key=lambda key: values[key])
    return state, values[state]


def greatest(values):
    """The largest of values."""
    values = list(values)
    if not values:
        raise ValueError("no value to compare")
    return max(values)


def side_states(states):
    """(slowest state, its delay, the largest transition, the mean energy) over {state: (delay, transition, energy)}.

    The delay and the transition may come from different states: each table
    holds its own worst case.
    """
    state, delay = slowest({state: values[0] for state, values in states.items()})
    return state, delay, greatest(values[1] for values in states.values()), mean(values[2] for values in states.values())


def kept_states(states, kept):
    """(first kept state, its delay, the largest transition, the mean energy) over the kept states of {state: (delay, transition, energy)}.

    kept names the state slowest by delay first, then any that a screening
    found slower by transition.
    """
    missing = [state for state in kept if state not in states]
    if not kept or missing:
        raise ValueError(f"the kept state {missing[0] if missing else 'of the arc'} was not measured")
    return kept[0], states[kept[0]][0], greatest(states[state][1] for state in kept), mean(states[state][2] for state in kept)


def bisect(passes, failing, passing, steps):
    """The passing end of the bracket after steps halvings; passes(value) is the oracle. Finder keeps to its grid.

    Both ends must have been seen on their side, else the limit may lie
    outside the bracket and the result is undecided.
    """
    seen = {True: False, False: False}
    for _ in range(steps):
        middle = (failing + passing) / 2
        verdict = bool(passes(middle))
        seen[verdict] = True
        if verdict:
            passing = middle
        else:
            failing = middle
    if not seen[True]:
        raise Undecided(f"no trial passed: the limit lies beyond {passing:.4g}")
    if not seen[False]:
        raise Undecided(f"no trial failed: the limit lies below {failing:.4g}")
    return passing


def mean(values):
    values = list(values)
    if not values:
        raise ValueError("no value to average")
    return sum(values) / len(values)


# Search a constraint on the grid of its bracket

def passes(switching, expected, vdd, settled, glitch, final, level=None, peak=None):
    """The pass rule of one try of a race; levels in V, settled and glitch as shares of the swing.

    The output must end within settled of the rail it should reach. A switching output must also lie past 50 % at
    the push-out time (level, read there); an output that must stand may move by at most glitch (peak, its furthest
    excursion).
    """
    target = expected * vdd
    if abs(final - target) > settled * vdd:
        return False
    if switching:
        if level is None:
            raise ValueError("a switching race needs its level at the push-out time")
        return (level - vdd / 2) * (1 if expected else -1) > 0
    if peak is None:
        raise ValueError("a standing race needs its furthest excursion")
    return abs(peak - target) <= glitch * vdd


class Finder:
    """One search on the grid of its bracket: 2**steps cells from the failing end to the passing end.

    The reference run tries the passing end (the last cell); the failing end (cell 0) is taken to fail and never tried.
    Without a guess the finder halves what is left and tries the values that bisect tries. With a guess it tries the
    guess's cell, then steps away from it by 1, 2, 4 ... cells while the tries stay on one side, and halves what is
    left once a try lands on the other. Either way the result is the passing end of two neighbouring cells that were
    both tried, the lower one failing: where the verdicts change once along the bracket, the cell that bisect finds.
    """

    def __init__(self, failing, passing, steps):
        if not (math.isfinite(failing) and math.isfinite(passing)) or failing == passing:
            raise ValueError(f"the bracket {failing!r} to {passing!r} holds no search")
        if steps < 1:
            raise ValueError("a search needs at least one halving")
        self.failing, self.passing, self.steps, self.cells = failing, passing, steps, 2 ** steps
        self.low, self.high = 0, self.cells  # the last failing and the first passing cell
        self.tried = []  # (cell, verdict)
        self.guess, self.direction, self.stride = None, 0, 1
        self.ceiling, self.capped = None, False

    def value(self, cell):
        return self.failing + (self.passing - self.failing) * cell / self.cells

    def cell(self, value):
        return (value - self.failing) / (self.passing - self.failing) * self.cells

    def aim(self, value):
        """Start from the cell nearest value instead of the middle; None keeps the middle."""
        if value is None:
            return
        if not math.isfinite(value):
            raise ValueError(f"cannot aim a search at {value!r}")
        self.guess = min(max(round(self.cell(value)), 1), self.cells - 1)

    def bound(self, value):
        """Try value's cell first, and stop there if it passes: the limit then lies no later than value.

        A value off the grid is only aimed at, since a pass at the cell past it would not bound the limit by value.
        """
        if not math.isfinite(value):
            raise ValueError(f"cannot bound a search at {value!r}")
        self.aim(value)
        if abs(self.cell(value) - self.guess) <= 1e-6:
            self.ceiling = self.guess

    @property
    def done(self):
        return self.capped or self.high - self.low <= 1

    def next(self):
        """The cell to try next, or None when the search is over."""
        if self.done:
            return None
        if self.guess is not None:
            if not self.tried:
                return min(max(self.guess, self.low + 1), self.high - 1)
            cell = self.high - self.stride if self.direction < 0 else self.low + self.stride
            if self.low < cell < self.high:
                return cell
            self.guess = None
        return (self.low + self.high) // 2

    def record(self, cell, verdict):
        if not self.low < cell < self.high or self.done:
            raise Undecided(f"cell {cell} was tried outside the open cells {self.low} to {self.high}")
        verdict, first = bool(verdict), not self.tried
        self.tried.append((cell, verdict))
        if verdict:
            self.high = cell
        else:
            self.low = cell
        if first and verdict and cell == self.ceiling:
            self.capped = True
        if self.guess is not None:
            side = -1 if verdict else 1
            if first:
                self.direction, self.stride = side, 1
            elif side == self.direction:
                self.stride *= 2
            else:
                self.guess = None

    def result(self):
        """The limit, once both sides were seen; None where the bound held."""
        if self.capped:
            return None
        if not self.done:
            raise Undecided(f"the search stopped with cells {self.low} to {self.high} open")
        if self.high == self.cells:
            raise Undecided(f"no trial passed: the limit lies beyond {self.value(self.cells - 1):.4g}")
        if self.low == 0:
            raise Undecided(f"no trial failed: the limit lies below {self.value(1):.4g}")
        return self.value(self.high)


def guessed_from(point):
    """The points whose limits give the guess at point, as predict takes them."""
    moved = [axis for axis, at in enumerate(point) if at]
    if not moved:
        return []
    if len(moved) == 1:
        axis = moved[0]
        return [_moved(point, {axis: step - point[axis]}) for step in range(max(point[axis] - 2, 0), point[axis])]
    if len(moved) == 2:
        return [_moved(point, {axis: -1 for axis in axes}) for axes in (moved[:1], moved[1:], moved)]
    raise ValueError(f"no guess for a point that moves along {len(moved)} axes")


def _moved(point, steps):
    return tuple(at + steps.get(axis, 0) for axis, at in enumerate(point))


def predict(limits, point, ramps, extrapolation):
    """A guess of the limit at point from the limits at earlier points of one table entry.

    limits: {point: limit}; a point holds one position for each slew axis; ramps: for each axis, the ramp length at
    each position. The first point has no guess (None). Along an axis from the first point, the limit of the point
    before, moved on by extrapolation times the slope between the last two; inside the grid, the sum of the two
    neighbours before it less their common neighbour.
    """
    used = guessed_from(point)
    if not used:
        return None
    missing = [at for at in used if at not in limits]
    if missing:
        raise ValueError(f"no limit at {missing[0]} to guess {point} from")
    if len(used) == 1:
        return limits[used[0]]
    if len(used) == 2:
        axis = next(axis for axis, at in enumerate(point) if at)
        ramp, at = ramps[axis], point[axis]
        slope = (limits[used[1]] - limits[used[0]]) / (ramp[at - 1] - ramp[at - 2])
        return limits[used[1]] + extrapolation * slope * (ramp[at] - ramp[at - 1])
    return limits[used[0]] + limits[used[1]] - limits[used[2]]


class Schedule:
    """The tries of every search of a cell, round by round.

    Each search belongs to one table entry (a kind of race, its constrained pin and edge) at one point of the slew
    grid, and the entry holds there the greatest limit of its races. At each point one race, the leader, is searched
    from the guess that the entry's earlier points give (the first point from the middle); each other race is then
    tried at the greatest limit so far, and searched on only where it fails there. The leader is the race that held
    the greatest limit at the nearest point the guess came from.

    The first entry of each kind of race is the pilot of the others: along an axis from the first point, an entry
    guesses that its limit moves from the point before as the pilot's did, and so waits for the pilot there.
    """

    def __init__(self, searches, steps, extrapolation):
        """searches: (index, entry, race, point, ramps, failing, passing) of each, and its own steps where they are not steps;
        ramps as predict takes them."""
        self.extrapolation, self.finders, self.entries, self.tried = extrapolation, {}, {}, 0
        for index, entry, race, point, ramps, failing, passing, *own in searches:
            if index in self.finders:
                raise ValueError(f"search {index} is given twice")
            point, ramps = tuple(point), tuple(tuple(axis) for axis in ramps)
            if len(ramps) != len(point) or any(not 0 <= at < len(axis) for at, axis in zip(point, ramps)):
                raise ValueError(f"search {index}: the point {point} lies off its slews")
            if len(own) > 1:
                raise ValueError(f"search {index} is given {len(own) + 7} fields, not 7 or 8")
            self.finders[index] = Finder(failing, passing, own[0] if own else steps)
            table = self.entries.setdefault(entry, _Entry(ramps))
            if table.ramps != ramps:
                raise ValueError(f"the searches of {entry} disagree on their slews")
            races = table.points.setdefault(point, {})
            if race in races:
                raise ValueError(f"{entry} has two searches of one race at {point}")
            races[race] = index
        pilots = {}
        for entry, table in self.entries.items():
            for point in table.points:
                missing = [at for at in guessed_from(point) if at not in table.points]
                if missing:
                    raise ValueError(f"{entry} has no search at {missing[0]}, which guesses {point}")
            pilot = pilots.setdefault((entry[0], table.ramps, frozenset(table.points)), table)
            table.pilot = pilot if pilot is not table else None

    def trials(self):
        """{search: value to try} for this round; empty once every search is done."""
        self._advance()
        found = {}
        for table in self.entries.values():
            for point, queue in table.queues.items():
                if queue:
                    index = table.points[point][queue[0]]
                    finder = self.finders[index]
                    try:
                        found[index] = finder.value(finder.next())
                    except Undecided as error:
                        error.index = index
                        raise
        return found

    def record(self, index, value, verdict):
        """The verdict of a try that trials gave."""
        finder = self.finders[index]
        cell = round(finder.cell(value))
        try:
            if abs(finder.cell(value) - cell) > 1e-6:
                raise Undecided(f"it was tried at {value:.6g}, off its grid")
            finder.record(cell, verdict)
        except Undecided as error:
            error.index = index
            raise
        self.tried += 1

    def limits(self):
        """{search: limit, or None where the search only showed that another race of its entry needs the later edge}."""
        if self.trials():
            raise Undecided("the searches are not done")
        return {index: finder.result() for index, finder in self.finders.items()}

    def _advance(self):
        changed = True
        while changed:
            changed = False
            for table in self.entries.values():
                for point in sorted(table.points, key=lambda point: (sum(point), point)):
                    if point not in table.limits:
                        changed |= self._step(table, point)

    def _step(self, table, point):
        """Start, move on or close one point of an entry; whether anything changed."""
        races, queue = table.points[point], table.queues.get(point)
        if queue is None:
            used, along = guessed_from(point), _along(point)
            if any(at not in table.limits for at in used):
                return False
            if along and table.pilot is not None:
                if any(at not in table.pilot.limits for at in along):
                    return False
                guess = table.limits[along[0]] + table.pilot.limits[along[1]] - table.pilot.limits[along[0]]
            else:
                guess = predict(table.limits, point, table.ramps, self.extrapolation)
            leader = table.leaders[max(used, key=lambda at: (sum(at), at))] if used else next(iter(races))
            if leader not in races:
                leader = next(iter(races))
            table.queues[point] = [leader] + [race for race in races if race != leader]
            self.finders[races[leader]].aim(guess)
            return True
        changed = False
        while queue and self.finders[races[queue[0]]].done:
            race = queue.pop(0)
            try:
                limit = self.finders[races[race]].result()
            except Undecided as error:
                error.index = races[race]
                raise
            if limit is not None and (point not in table.best or limit > table.best[point][0]):
                table.best[point] = (limit, race)
            if queue:
                self.finders[races[queue[0]]].bound(table.best[point][0])
            changed = True
        if not queue:
            table.limits[point], table.leaders[point] = table.best[point]
            changed = True
        return changed


def _along(point):
    """(the point before, point) where point lies on an axis from the first point, else None."""
    moved = [axis for axis, at in enumerate(point) if at]
    if len(moved) != 1:
        return None
    return _moved(point, {moved[0]: -1}), point


class _Entry:
    """The searches of one table entry: {point: {race: search}}, and what its done points found."""

    def __init__(self, ramps):
        self.ramps, self.points, self.queues, self.best, self.limits, self.leaders = ramps, {}, {}, {}, {}, {}
        self.pilot = None
