"""Pure rules that turn measurements into table entries."""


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


def bisect(passes, failing, passing, steps):
    """The passing end of the bracket after steps halvings; passes(value) is the oracle.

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


class Replay:
    """An oracle that gives back the verdicts an ngspice search printed, and checks it was asked the same values."""

    def __init__(self, trials, scale):
        self.trials, self.scale, self.at = list(trials), scale, 0

    def __call__(self, value):
        if self.at >= len(self.trials):
            raise Undecided(f"the search printed {len(self.trials)} trials, and the bisection asks for more")
        tried, verdict = self.trials[self.at]
        self.at += 1
        if abs(tried - value) > 1e-5 * self.scale:
            raise Undecided(f"trial {self.at} ran at {tried:.6g}, and the bisection asks for {value:.6g}")
        return verdict


def mean(values):
    values = list(values)
    if not values:
        raise ValueError("no value to average")
    return sum(values) / len(values)
