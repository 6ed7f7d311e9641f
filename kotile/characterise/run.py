"""Cell characterisation with ngspice.

One deck and one ngspice process for each cell and corner holds every table
point, leakage state and the reference run of each constraint search; the
searches then go on in rounds, one ngspice process each, whose decks lay the
tries of that round side by side. A screened cell first runs every kept side
state at one table point in a process of its own, and its tables then hold
only the slowest. A flip-flop first searches its clear's pulse widths, which
the races of the clear's release take, then every race at one point, and its
tables then search only the slowest races. The results come back as printed
measurements.
"""

import argparse
import bisect
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import jinja2

from . import plan
from .cells import CELLS
from .logic import ExpressionError, Model
from .tables import Schedule, Undecided, greatest, kept_states, mean, passes, side_states, slowest

ROOT = Path(__file__).resolve().parents[2]
BREAK = "vbreak"  # the source whose PWL points are the breakpoints of a run
LIMITS = "signoff/kotile.limits.toml"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)")
READ_EARLY = 5e-12  # slot ends are read this much before the next slot's edges start
TAIL = 0.1e-9  # simulated past a run's last slot
# ngspice 45 stops a run with "Timestep too small" where its steps of 20 ps land on the run's end to within rounding,
# as they do on round times; the runs of a clear's races end this far off them.
CLEAR_TAIL = 1.37e-12
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|failed!|no such variable|"
                   r"not available or has zero length|RHS .* invalid|too many args|could not find a valid modelname", re.I)


class CharacteriseError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Settings:
    """Table indices, stimulus and search rules, and ngspice tolerances; times in s, capacitances in F."""

    slews: tuple = (0.02e-9, 0.1e-9, 0.4e-9)
    loads: tuple = (0.001e-12, 0.004e-12, 0.01e-12, 0.025e-12, 0.06e-12)
    constraint_slews: tuple = (0.02e-9, 0.1e-9, 0.4e-9)
    quick: float = 0.05e-9  # slew of the edges that only lead up to a measurement
    settle: float = 1.2e-9  # quiet time after each edge, at no load
    settle_per_farad: float = 40e-9 / 1e-12  # and more for each farad of load
    # A screened cell runs every kept side state at this table point. The states of an arc differ most in transition
    # at the slowest slew and the lightest load, and at 0.1 ns and 0.01 pF a select arc's ranking by transition is
    # the reverse of that at 0.4 ns.
    screen_slew: float = 0.4e-9
    screen_load: float = 0.001e-12
    # It keeps the state slowest by transition beside the one slowest by delay where that transition is larger by
    # more than this share there. Closer transitions lie within the tolerances' own error: against reltol 1e-4, the
    # timing options give transitions about 2.7 % off at 0.02 ns and 0.001 pF.
    transition_margin: float = 0.02
    # A search judges the output's final level this long after its deciding edge, and its bracket reaches this far
    # past the overlap of its two ramps on the side where the constrained edge is far from the clock. The far end
    # gives the settled delay of the reference run, so it must lie well past the longest setup; the slow corner's
    # gates take about twice as long as the typical's.
    window: tuple = (("tt", 1.0e-9), ("ss", 1.5e-9), ("ff", 1.0e-9))
    margin: tuple = (("tt", 0.6e-9), ("ss", 1.0e-9), ("ff", 0.5e-9))
    near: float = 0.1e-9  # and this far on the side where the constrained edge is past the clock
    # Every race of each setup, hold, recovery and removal entry is searched at this slew of the constrained pin and of
    # the clock; at every point the tables then search, of each entry and each level that a select pin stores, the race
    # with the greatest limit there.
    race_screen_slew: float = 0.1e-9
    steps: int = 7  # a search's bracket holds 2**steps cells, as after this many halvings
    # A race of a clear's release is searched on a finer grid and at the tolerances of tests/test_constraints.py's
    # decks: its table entry must lie within 2 ps of theirs, and a cell of 2**7 is 6 to 19 ps.
    clear_steps: int = 11
    clear_options: str = "method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-14 trtol=7"
    clear_step: float = 2e-12
    clear_largest_step: float = 20e-12
    # Over each race of a clear's release, its runs take breakpoints this far apart, where ngspice must land. The charge
    # tolerance of clear_options lies above the charge of the cell's inner nodes, so ngspice's step control does not see
    # them, and steps of 20 ps while a short clear moves them put the removal up to 7 ps early.
    # tests/test_constraints.py shows this step converged at three of cfgbit's removal entries.
    clear_spacing: float = 8e-12
    clear_lead: float = 20e-12  # the breakpoints start this far before the race's first ramp
    clear_tail: float = 0.2e-9  # and end this far after its last
    # A search starts from a guess that other slews of its table entry give; the slope between the last two slews is
    # carried this far on, as the limits bend towards the slow slews.
    extrapolation: float = 0.7
    push_out: float = 0.10  # a passing race delays the output by at most this share of its settled delay
    search_settle: float = 0.8e-9  # quiet time after each edge of a search's prefix
    settled: float = 0.1  # share of the swing within which a searched output must end
    glitch: float = 0.1  # share of the swing that an output that should stand may move
    cleared: float = 0.05  # share of the swing below which an output that a clear moves counts as cleared
    hold: float = 50e-6  # a leakage state's quiet time, for stacked nodes to settle
    capacitance_slew: float = 0.1e-9  # input edges up to this slew give the pin capacitance
    end_level: float = 0.02  # share of the swing within which an output ends each measured slot
    # ngspice's own charge tolerance is too coarse for the slews of femtofarad loads, so the light loads take a finer one.
    timing_options: str = "method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-10"
    heavy_load: float = 0.01e-12  # from this load on, the coarser charge tolerance
    heavy_options: str = "method=gear reltol=1e-3 chgtol=1e-15 trtol=1 abstol=1e-10"
    # Searches at the fastest slews keep the tolerances of the heavier loads; the others take a coarser time-step
    # tolerance, which tests/test_constraints.py holds to a separate bisection at 0.1 ns.
    fastest_options: str = "method=gear reltol=1e-3 chgtol=1e-15 trtol=1 abstol=1e-10"
    search_options: str = "method=gear reltol=1e-3 chgtol=1e-15 trtol=2 abstol=1e-10"
    leakage_options: str = "method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-14"
    step: float = 10e-12
    largest_step: float = 0.5e-9

    def settle_at(self, load):
        return self.settle + self.settle_per_farad * load

    def at(self, name, corner):
        """A setting given for each process, at the corner's."""
        found = dict(getattr(self, name))
        if corner.process not in found:
            raise CharacteriseError(f"the setting {name} has no value for process {corner.process}")
        return found[corner.process]


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(root=ROOT):
    """The corners of the locked limits file, in its order."""
    path = Path(root, LIMITS)
    if not path.exists():
        raise CharacteriseError(f"{LIMITS} is missing")
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in table.get("corner", [])]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    kit = Path(root, "ihp-sg13g2")
    if not kit.is_dir():
        raise CharacteriseError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return kit


def header(corner):
    """The lines that load the kit's models, as signoff's models checks load them."""
    models = kit_root() / "libs.tech/ngspice/models"
    process = corner.process
    sections = (("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"), ("cornerRES.lib", "res_typ"),
                ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"),
                ("cornerDIO.lib", f"dio_{process if process in ('ss', 'ff') else 'tt'}"))
    for file, _ in sections:
        if not (models / file).exists():
            raise CharacteriseError(f"the kit has no {models / file}")
    return ([f".lib {models / file} {section}" for file, section in sections]
            + [f".include {models / 'sg13g2_bondpad.lib'}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"])


def spiceinit():
    folder = kit_root() / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (folder / f"{name}.osdi").exists():
            raise CharacteriseError(f"the kit has no {folder / name}.osdi")
        lines.append(f"osdi {folder / name}.osdi")
    return "\n".join(lines) + "\n"


def subcircuit_ports(path, name):
    """The ports of .subckt name in a netlist file."""
    if not path.exists():
        raise CharacteriseError(f"the netlist {path} is missing (run make, which extracts it)")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise CharacteriseError(f"{path} has no .subckt {name}")
    return tuple(word for word in match[1].split() if "=" not in word)


def node(pin):
    return re.sub(r"\W", "_", pin.lower())


def lef_area(path):
    """Width times height of the LEF SIZE statement, in um2."""
    if not path.exists():
        raise CharacteriseError(f"the LEF view {path} is missing")
    match = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text())
    if not match:
        raise CharacteriseError(f"{path} has no SIZE")
    return round(float(match[1]) * float(match[2]), 6)


# Write the deck

class Deck:
    """The deck of one cell at one corner, and what its output must hold."""

    def __init__(self, cell, corner, netlist, settings):
        self.cell, self.corner, self.netlist, self.settings = cell, corner, netlist, settings
        self.model = Model(cell)
        self.runs, self.expected, self.edges, self.searches, self.reads = [], {}, {}, [], []
        self.arcs = plan.arcs(self.model) if not cell.physical_only else []
        self.kept = None  # of a screened cell: {(arc, output level): (state slowest by delay, and by transition where another)}
        self.screened = None  # and what the screening measured: {(arc, output level): {state: (delay, transition, energy)}}
        self.pins = None  # and the pins that it gave
        self.conditions, self.clocked = plan.clock_conditions(self.model), []
        self.options, self.settled = {}, {}  # of each search: its ngspice options, and its settled delay from the reference run
        self.races = None  # of a flip-flop whose races were screened: {race name: limit at the screening point} of those kept
        self.screening = False  # a deck that searches every race at one point, and no pulse
        self.clear_pulses = False  # a deck that searches only the pulses of the clear
        self.widths = None  # {(clear pin, slew): its least pulse width}, which the races from AFTER take
        self.pulse_limits = []  # [(race, slews, limit)] of the clear's pulses, searched before this deck

    def build(self):
        ports = subcircuit_ports(self.netlist, self.cell.name)
        if [port.upper() for port in ports] != [port.upper() for port in self.cell.ports]:
            raise CharacteriseError(f"{self.netlist}: .subckt {self.cell.name} has ports {' '.join(ports)}, and the cell table "
                                    f"{' '.join(self.cell.ports)}")
        if self.cell.physical_only:
            self.runs.append({"kind": "dc", "title": "supply current at the operating point", "options": self.settings.leakage_options,
                              "vectors": [], "loads": []})
            self.expected["kdc"] = ("leakage", None)
        else:
            for row, load in enumerate(self.settings.loads):
                self._timing(row, load)
            self._leakage()
            if self.model.storage:
                self._clock_power()
                self._searches()
        return self.render(self.runs)

    def render(self, runs):
        """The deck text of the cell with these runs."""
        environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                                         trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
        saved = [f"v({node(pin)})" for pin in self.cell.pins] + ["i(vvdd)"] + [f"i(v{node(pin)})" for pin in self.cell.inputs]
        breaks = any(source["name"] == BREAK for run in runs for source in run.get("vectors", []))
        if breaks:
            # The breakpoints of one run must not carry over to the next.
            flat = {"name": BREAK, "vector": "pwl_break", "points": [("0", "0")]}
            runs = [run if run["kind"] != "timing" or any(source["name"] == BREAK for source in run["vectors"])
                    else dict(run, vectors=run["vectors"] + [flat]) for run in runs]
        return environment.get_template("deck.sp.j2").render(breaks=breaks,
            cell=self.cell.name, corner=self.corner, header=header(self.corner), netlist=self.netlist.resolve(),
            nodes=[node(port) for port in self.cell.ports], saved=saved if self.cell.pins else [],
            sources=[{"name": f"v{node(pin)}", "node": node(pin)} for pin in self.cell.inputs],
            loads=[{"name": f"cload_{node(pin)}", "node": node(pin)} for pin in self.cell.outputs],
            options="klu", runs=runs)

    def _vectors(self, timeline, gaps=None):
        """PWL vectors, and the points of the moving edges, each at its gap in gaps ({variable: s}).

        The deck sets each gap and computes each moving point with its own arithmetic, as the runs of one search
        have always done, so that the points of a reference run do not depend on how Python rounds them.
        """
        vectors, moving = [], []
        for pin, points in timeline.points(self.corner.vdd).items():
            vector, static = f"pwl_{node(pin)}", []
            for when, volts in points:
                values = []
                for text in (when, volts):
                    if "gap" in text:
                        moving.append({"vector": vector, "index": len(static) * 2 + len(values), "value": text})
                        try:
                            text = f"{eval(text, {'abs': abs, '__builtins__': {}}, dict(gaps or {})):.12g}"
                        except NameError as error:
                            raise CharacteriseError(f"{self.cell.name}: no gap for the moving edge {text!r} ({error})") from None
                    values.append(text)
                static.append(tuple(values))
            vectors.append({"name": f"v{node(pin)}", "vector": vector, "points": static})
        return vectors, moving

    def keep(self, kept, screened=None):
        """Simulate only the states that kept names, {(arc, output level): (state, ...)}.

        With the screening's measurements, screened, the table point of the
        screening is taken from it and not simulated again.
        """
        for number, arc in enumerate(self.arcs):
            names = {state for (at, _), states in kept.items() if at == number for state in states}
            states = [(levels, level) for levels, level in arc.states if plan.state_name(arc, levels) in names]
            unknown = names - {plan.state_name(arc, levels) for levels, _ in states}
            if unknown or not states:
                raise CharacteriseError(f"{self.cell.name}: {arc.related} to {arc.pin} has no side state {next(iter(unknown), 'kept')}")
            self.arcs[number] = dataclasses.replace(arc, states=states)
        self.kept, self.screened = dict(kept), screened

    def screening_point(self):
        """(slew row, load row) of the table point that the screening measured, or None."""
        settings = self.settings
        slews = [row for row, slew in enumerate(settings.slews) if math.isclose(slew, settings.screen_slew, rel_tol=1e-9)]
        loads = [row for row, load in enumerate(settings.loads) if math.isclose(load, settings.screen_load, rel_tol=1e-9)]
        return (slews[0], loads[0]) if self.screened is not None and slews and loads else None

    def _timing(self, row, load, pins=None):
        """The table runs at one load; with pins (by default at the first load), each input's capacitance too.

        A screened cell runs each measured edge alone from its state's
        operating point, one transient each; every other cell runs one
        transient that reaches each state in turn.
        """
        settings = self.settings
        pins = row == 0 and self.pins is None if pins is None else pins
        options = settings.heavy_options if load >= settings.heavy_load * 0.9999 else settings.timing_options
        loads = [{"name": f"cload_{node(pin)}", "farads": f"{load:.6g}"} for pin in self.cell.outputs]
        self.edges[row] = []
        if not self.cell.screened:
            timeline = plan.timing_plan(self.model, self.arcs, settings.slews, settings.settle_at(load), settings.quick, lone_edges=pins)
            self.runs.append(self._timing_run(row, f"m{row}_", timeline, pins, f"tables at load {load * 1e12:g} pF", options, loads))
            return
        point = self.screening_point()
        skip = point[0] if point and point[1] == row else None
        timelines = plan.state_plans(self.model, self.arcs, settings.slews, settings.settle_at(load), settings.quick, lone_edges=pins, skip=skip)
        for part, timeline in enumerate(timelines):
            first = timeline.edges[0]
            if first.measured:
                title = (f"{first.pin} {'rise' if first.level else 'fall'} at {first.slew * 1e9:g} ns from {first.measured['state']}, "
                         f"load {load * 1e12:g} pF")
            else:
                title = f"{first.pin} alone, load {load * 1e12:g} pF"
            self.runs.append(self._timing_run(row, f"m{row}_{part}_", timeline, pins, title, options, loads))

    def _timing_run(self, row, prefix, timeline, pins, title, options, loads):
        """One transient of a timeline, measuring each measured edge and, with pins, the input charge of each lone edge that acts."""
        settings, vdd = self.settings, self.corner.vdd
        measures = []
        for number, edge in enumerate(timeline.edges):
            stem, stop = f"{prefix}{number}_", f"{edge.end - READ_EARLY:.12g}"
            if edge.measured:
                out, rising = node(edge.measured["output"]), edge.measured["output_level"] == 1
                measures += [
                    {"kind": "delay", "name": stem + "d", "trig": node(edge.pin), "trig_edge": "rise" if edge.level else "fall",
                     "targ": out, "targ_edge": "rise" if rising else "fall", "volts": f"{vdd / 2:.9g}", "start": f"{edge.start:.12g}"},
                    {"kind": "slew", "name": stem + "s", "node": out, "edge": "rise" if rising else "fall", "start": f"{edge.start:.12g}",
                     "first": f"{vdd * (0.2 if rising else 0.8):.9g}", "last": f"{vdd * (0.8 if rising else 0.2):.9g}"},
                    {"kind": "integral", "name": stem + "e", "vector": "i(vvdd)", "start": f"{edge.start:.12g}", "stop": stop},
                    {"kind": "find", "name": stem + "i", "vector": "i(vvdd)", "at": stop},
                    {"kind": "find", "name": stem + "v", "vector": f"v({out})", "at": stop},
                ]
                for key in "dseiv":
                    self.expected[stem + key] = ("timing", (row, number))
            if pins and edge.alone and edge.slew <= settings.capacitance_slew * 1.0001 and plan.acts(self.model, edge):
                source = f"i(v{node(edge.pin)})"
                measures += [{"kind": "integral", "name": stem + "c", "vector": source, "start": f"{edge.start:.12g}", "stop": stop},
                             {"kind": "find", "name": stem + "j", "vector": source, "at": stop}]
                for key in "cj":
                    self.expected[stem + key] = ("timing", (row, number))
            self.edges[row].append((stem, edge))
        vectors, _ = self._vectors(timeline)
        return {"kind": "timing", "title": title, "options": options, "vectors": vectors, "loads": loads,
                "tran": [f"{settings.step:.6g}", f"{timeline.end + TAIL:.12g}", "0", f"{settings.largest_step:.6g}"],
                "measures": measures}

    def _leakage(self):
        settings = self.settings
        timeline, self.reads = plan.leakage_plan(self.model, self.cell.leakage, settings.settle_at(settings.loads[0]),
                                                 settings.quick, settings.hold)
        measures = []
        for number, (state, at) in enumerate(self.reads):
            # The inputs held high feed their gates' leakage, which counts as the cell's.
            sources = ["vdd", *(pin for pin in self.cell.inputs if state[pin])]
            for source in sources:
                name = f"l{number}_{node(source)}"
                measures.append({"kind": "find", "name": name, "vector": f"i(v{node(source)})", "at": f"{at:.12g}"})
                self.expected[name] = ("leakage", number)
        vectors, _ = self._vectors(timeline)
        self.runs.append({"kind": "timing", "title": "leakage states, each held until its stacked nodes settle",
                          "options": settings.leakage_options, "vectors": vectors,
                          "loads": [{"name": f"cload_{node(pin)}", "farads": f"{settings.loads[0]:.6g}"} for pin in self.cell.outputs],
                          "tran": [f"{settings.step:.6g}", f"{timeline.end + TAIL:.12g}", "0", f"{settings.hold / 20:.6g}"], "measures": measures})

    def _clock_power(self):
        """The clock pin's energy under each when condition, at every slew, at the lightest load."""
        settings, vdd = self.settings, self.corner.vdd
        load = settings.loads[0]
        timeline, self.clocked = plan.clock_power_plan(self.model, self.conditions, settings.slews, settings.settle_at(load), settings.quick)
        output = node(next(iter(self.cell.outputs)))
        measures = []
        for number, (edge, _, _) in enumerate(self.clocked):
            stem, stop = f"k{number}_", f"{edge.end - READ_EARLY:.12g}"
            measures += [{"kind": "integral", "name": stem + "e", "vector": "i(vvdd)", "start": f"{edge.start:.12g}", "stop": stop},
                         {"kind": "find", "name": stem + "i", "vector": "i(vvdd)", "at": stop},
                         {"kind": "find", "name": stem + "v", "vector": f"v({output})", "at": stop}]
            for key in "eiv":
                self.expected[stem + key] = ("clock", number)
        vectors, _ = self._vectors(timeline)
        self.runs.append({"kind": "timing", "title": f"clock energy under {len(self.conditions)} conditions", "options": settings.heavy_options,
                          "vectors": vectors, "loads": [{"name": f"cload_{node(pin)}", "farads": f"{load:.6g}"} for pin in self.cell.outputs],
                          "tran": [f"{settings.step:.6g}", f"{timeline.end + TAIL:.12g}", "0", f"{settings.largest_step:.6g}"],
                          "measures": measures})

    def _entries(self):
        """(race, {pin: slew}) for every search, in table order.

        The pulses of a clear are searched in a deck of their own before the
        others, since the races from AFTER take their widths.
        """
        storage, settings, entries = self.model.storage, self.settings, []
        clears = plan.clears_of(self.model)
        if not self.clear_pulses:
            for pin, kind, level in plan.constrained(self.model):
                found = self._races(pin, kind, level)
                entries += [(race, {pin: data, storage.clocked_on: clock}) for data in settings.constraint_slews
                            for clock in settings.constraint_slews for race in found]
        if not self.screening:
            for race in plan.pulse_races(self.model):
                if (race.pin in clears) == self.clear_pulses:
                    entries += [(race, {race.pin: slew}) for slew in settings.constraint_slews]
        return entries

    def _races(self, pin, kind, level):
        """The races of one table entry that the deck searches: every race, or those its screening kept, the slowest first."""
        found = [each for race in plan.races(self.model, pin, kind, level) for each in plan.histories(self.model, race)]
        if self.races is None:
            return found
        kept = sorted((race for race in found if race_name(race) in self.races), key=lambda race: -self.races[race_name(race)])
        if not kept:
            raise CharacteriseError(f"{self.cell.name}: the screening kept no race of the {kind} of {pin} "
                                    f"({'rise' if level else 'fall'})")
        return kept

    def entry(self, race):
        """The table entry whose greatest limit a race's search joins; in a screening, a select pin's for each level it stores,
        and a clear's for each history."""
        key = (race.kind, race.pin, race.edge)
        if self.screening and race.pin in self.model.storage.selects:
            key += (race.stake,)
        if self.screening and race.history:
            key += (race.history,)
        return key

    def _searches(self):
        """The reference runs: every race at the passing end of its bracket, those at the fastest slews with fine tolerances.

        A race of a clear's release takes the clear's own tolerances, and one
        from HELD a run of its own.
        """
        entries = self._entries()
        laid = {}
        for numbers in self._groups({number: race for number, (race, _) in enumerate(entries)},
                                    {number: self._options(*entry) for number, entry in enumerate(entries)}):
            timeline, searches = self._lay([entries[number] for number in numbers], numbers)
            options = self._options(*entries[numbers[0]])
            for search in searches:
                self.options[search.index] = options
                laid[search.index] = search
            title = (f"reference run of search {numbers[0]}, the clear held since power-up" if searches[0].race.history == plan.HELD
                     else f"reference runs of {len(searches)} searches, side by side")
            self.runs.append(self._race_run(title, options, timeline, searches, {search.variable: search.passing for search in searches}, "r"))
        self.searches = [laid[number] for number in range(len(entries))]

    def _options(self, race, slews):
        """The ngspice options of a race's runs."""
        settings, fastest = self.settings, min(self.settings.constraint_slews)
        if race.history:
            return settings.clear_options
        return settings.fastest_options if all(slew == fastest for slew in slews.values()) else settings.search_options

    @staticmethod
    def _groups(races, options):
        """The searches that share a run, in order: one group for each options, and each race from HELD alone."""
        groups = {}
        for number, race in races.items():
            groups.setdefault(("alone", number) if race.history == plan.HELD else options[number], []).append(number)
        return list(groups.values())

    def _lay(self, entries, numbers):
        settings = self.settings
        return plan.search_plan(self.model, entries, settings.search_settle, settings.quick, settings.at("window", self.corner),
                                settings.at("margin", self.corner), settings.near, numbers=numbers, widths=self.widths)

    def _race_run(self, title, options, timeline, searches, gaps, stem):
        """One transient of races side by side at the given gaps; a reference run (stem r) reads each output's crossing, a
        try (stem t) its level at the push-out time, which the reference runs' settled delays give."""
        settings, vdd = self.settings, self.corner.vdd
        step, largest, tail = ((settings.clear_step, settings.clear_largest_step, TAIL + CLEAR_TAIL) if options == settings.clear_options
                               else (settings.step, settings.largest_step, TAIL))
        output = node(next(iter(self.cell.outputs)))
        measures = []
        for search in searches:
            name, expected = f"{stem}{search.index}_", search.race.expected
            measures.append({"kind": "find", "name": name + "f", "vector": f"v({output})", "at": f"{search.end:.12g}"})
            if not search.race.switching and plan.ran_holding(search.race) not in (None, expected):
                # The clear moves an output that held the other level as the race starts: its excursion counts once it is cleared.
                if expected != 0:
                    raise CharacteriseError(f"{self.cell.name}: search {search.index} stands at 1 after a clear")
                measures.append({"kind": "peak_once_low", "name": name + "p", "vector": f"v({output})", "level": f"{settings.cleared * vdd:.9g}",
                                 "start": f"{search.start:.12g}", "stop": f"{search.end:.12g}", "vdd": f"{vdd:.9g}"})
            elif not search.race.switching:
                measures.append({"kind": "extreme", "name": name + "p", "vector": f"v({output})", "extreme": "max" if expected == 0 else "min",
                                 "start": f"{search.start:.12g}", "stop": f"{search.end:.12g}"})
            elif stem == "r":
                measures.append({"kind": "since", "name": name + "c", "vector": f"v({output})", "volts": f"{vdd / 2:.9g}",
                                 "edge": "rise" if expected else "fall", "start": f"{search.start:.12g}",
                                 "origin": f"{search.decide + (gaps[search.variable] if search.decide_moves else 0):.12g}"})
            else:
                check = search.decide + (gaps[search.variable] if search.decide_moves else 0) + (1 + settings.push_out) * self.settled[search.index]
                measures.append({"kind": "find", "name": name + "l", "vector": f"v({output})", "at": f"{check:.12g}"})
        notes = [f"search {search.index} at {gaps[search.variable]:.6g} s: {search.race.kind} of {search.race.pin} "
                 f"({'rise' if search.race.edge else 'fall'}) from {race_key(search.race)} at slews {_slews(search.slews)}" for search in searches]
        vectors, moving = self._vectors(timeline, gaps)
        if options == settings.clear_options:
            vectors.append({"name": BREAK, "vector": "pwl_break", "points": self._breakpoints(timeline, searches, gaps, vectors)})
        return {"kind": "timing", "title": title, "notes": notes, "options": options, "vectors": vectors, "moving": moving,
                "gaps": [{"variable": search.variable, "value": f"{gaps[search.variable]:.12g}"} for search in searches],
                "loads": [{"name": f"cload_{node(pin)}", "farads": f"{settings.loads[0]:.6g}"} for pin in self.cell.outputs],
                "tran": [f"{step:.6g}", f"{timeline.end + tail:.12g}", "0", f"{largest:.6g}"], "measures": measures,
                "searches": searches}

    def _breakpoints(self, timeline, searches, gaps, vectors):
        """PWL points of the breakpoint source: every clear_spacing over each race at its gap, from the first ramp of its clear,
        its moving edge and its clock edge to past the last, none nearer than a third of the spacing to a point of vectors.

        ngspice steps from breakpoint to breakpoint, so that no step over a
        race is longer than 4/3 of the spacing.
        """
        settings, spacing = self.settings, self.settings.clear_spacing
        marks = sorted(float(when) for source in vectors for when, _ in source["points"])
        times = []
        for search in searches:
            moved = next(edge for edge in timeline.edges if edge.shift and edge.shift[0] == search.variable)
            clock = next(edge for edge in timeline.edges if edge.pin == search.race.related and edge.time == moved.time and not edge.shift)
            rise = moved.time + moved.shift[1] * gaps[search.variable]
            firsts = [rise - moved.length / 2, clock.time - clock.length / 2]
            if moved.clear:
                least_width, latest = moved.clear
                firsts.append(min(latest, rise - least_width) - moved.length / 2)
            first = min(firsts) - settings.clear_lead
            last = max(rise + moved.length / 2, clock.time + clock.length / 2) + settings.clear_tail
            times += [first + number * spacing for number in range(int((last - first) / spacing) + 1)]
        times = [time for time in sorted(times) if not _near(marks, time, spacing / 3)]
        return [("0", "0")] + [(f"{time:.12g}", "0.001" if number % 2 else "0") for number, time in enumerate(times)]

    def round(self, trials):
        """The runs of one round of tries, {search: gap}: each options group on a timeline of its own, each race from HELD alone."""
        runs = []
        for numbers in self._groups({index: self.searches[index].race for index in trials}, self.options):
            entries = [(self.searches[index].race, self.searches[index].slews) for index in numbers]
            timeline, searches = self._lay(entries, numbers)
            runs.append(self._race_run(f"{len(searches)} tries side by side", self.options[numbers[0]], timeline, searches,
                                       {search.variable: trials[search.index] for search in searches}, "t"))
        return runs


def _near(marks, time, distance):
    """Whether a value of the sorted marks lies within distance of time."""
    at = bisect.bisect_left(marks, time)
    return any(abs(marks[index] - time) <= distance for index in (at - 1, at) if 0 <= index < len(marks))


# Read ngspice's output

def errors(text):
    """The error lines of ngspice's output, those that name a cause first."""
    found = [line.strip()[:200] for line in text.splitlines() if ERROR.search(line)]
    return sorted(found, key=lambda line: not re.search(r"too small|aborted|^error", line, re.I))


def read_values(text, expected):
    """{name: value} of every expected measurement, each printed once as a number."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in expected:
            if match[1] in found:
                raise CharacteriseError(f"ngspice printed {match[1]} twice")
            try:
                value = float(match[2])
            except ValueError:
                raise CharacteriseError(f"ngspice printed {match[1]} as {match[2]!r}, which is no number") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"ngspice printed {match[1]} as {match[2]}")
            found[match[1]] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise CharacteriseError(f"ngspice printed no {missing[0]}" + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    return found


def race_names(runs):
    """The measurement names of the race runs among runs."""
    return [item["name"] for run in runs if run.get("searches") for item in run["measures"]]


def references(deck, values):
    """{search: settled delay} from the reference runs; each passing end must pass, and a switching output must move after its deciding edge."""
    settings, vdd, found = deck.settings, deck.corner.vdd, {}
    for search in deck.searches:
        stem, race = f"r{search.index}_", search.race
        names = [stem + "f", stem + ("c" if race.switching else "p")]
        missing = [name for name in names if name not in values]
        if missing:
            raise CharacteriseError(f"ngspice printed no {missing[0]} for the reference run of search {search.index}")
        # At the passing end a switching output need only settle: its crossing there is what the push-out is measured from.
        target = race.expected * vdd
        if abs(values[stem + "f"] - target) > settings.settled * vdd or (
                not race.switching and abs(values[stem + "p"] - target) > settings.glitch * vdd):
            raise CharacteriseError(f"search {search.index}: the output does not settle at the passing end of the bracket ({search.passing:.4g} s)")
        delay = 0.0
        if race.switching:
            delay = values[stem + "c"]
            if delay <= 0:
                raise CharacteriseError(f"search {search.index}: the settled delay is {delay:.4g} s; the output moved before its deciding edge")
        found[search.index] = delay
    return found


def verdicts(deck, runs, values):
    """{search: whether its try passed} of one round."""
    settings, vdd, found = deck.settings, deck.corner.vdd, {}
    for run in runs:
        for search in run["searches"]:
            stem, race = f"t{search.index}_", search.race
            names = [stem + "f", stem + ("l" if race.switching else "p")]
            missing = [name for name in names if name not in values]
            if missing:
                raise CharacteriseError(f"ngspice printed no {missing[0]} for the try of search {search.index}")
            found[search.index] = passes(race.switching, race.expected, vdd, settings.settled, settings.glitch, values[stem + "f"],
                                         level=values.get(stem + "l"), peak=values.get(stem + "p"))
    return found


def simulate(folder, deck):
    """Run ngspice in batch mode in folder, its output going to ngspice.log as it runs; that output, or an error."""
    return simulate_timed(folder, deck)[0]


def simulate_timed(folder, deck):
    """As simulate, with the processor seconds that ngspice took, user and system."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log, messages = folder / "ngspice.log", folder / "ngspice.err"
    try:
        with open(log, "w") as out, open(messages, "w") as err:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=out, stderr=err)
            # Wait for this child alone, so that its own processor time comes back with it.
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = code = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on the PATH") from None
    text = log.read_text(errors="replace")
    said = errors(text) + errors(messages.read_text(errors="replace"))
    if said:
        raise CharacteriseError(f"ngspice reported an error in {folder / 'deck.sp'}: {said[0]}")
    if code != 0:
        raise CharacteriseError(f"ngspice exited with code {code} on {folder / 'deck.sp'}")
    return text, usage.ru_utime + usage.ru_stime


# Assemble the tables

def results(deck, text):
    """The cell's tables, capacitances and leakage, in Liberty's units; the settled delays of its searches go to the deck."""
    cell, corner, settings, vdd = deck.cell, deck.corner, deck.settings, deck.corner.vdd
    names = [name for name in deck.expected if not name.startswith("@")]
    values = read_values(text, names)
    found = {"measurements": len(values)}
    if cell.physical_only:
        found["leakage"] = {"states": [], "cell": round(_leakage(values["kdc"], vdd), 6) + 0.0}  # no negative zero
        return found
    found["pins"], found["timing"] = deck.pins if deck.pins is not None else _timing(deck, values), []
    tables = _tables(deck, values)
    for number, arc in enumerate(deck.arcs):
        entry = {"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense}
        for level, edge in ((1, "rise"), (0, "fall")):
            if (number, level) in tables:
                delay, transition, energy, states = tables[number, level]
                entry |= {f"cell_{edge}": delay, f"{edge}_transition": transition, f"{edge}_power": energy, f"{edge}_slowest": states}
        found["timing"].append(entry)
    found["leakage"] = _leakages(deck, values)
    if deck.clocked:
        found["clock_power"] = _clock_power(deck, values)
    if deck.searches:
        deck.settled = references(deck, read_values(text, race_names(deck.runs)))
        found["measurements"] += len(deck.searches)
    return found


def _leakage(amperes, vdd):
    return -amperes * vdd * 1e12


def _timing(deck, values):
    """Input capacitances, from the charge each source gives its pin over an edge (the light load's run)."""
    cell, vdd, charges = deck.cell, deck.corner.vdd, {}
    for stem, edge in deck.edges[0]:
        if stem + "c" in values:
            charge = -(values[stem + "c"] - values[stem + "j"] * (edge.end - READ_EARLY - edge.start))
            charges.setdefault((edge.pin, edge.level), []).append(abs(charge) / vdd)
    pins = {}
    for pin in cell.inputs:
        if (pin, 1) not in charges or (pin, 0) not in charges:
            raise CharacteriseError(f"{cell.name}: no edge of {pin} in both directions was measured for its capacitance")
        rise, fall = mean(charges[pin, 1]) * 1e12, mean(charges[pin, 0]) * 1e12
        pins[pin] = {"direction": "input", "rise_capacitance": round(rise, 7), "fall_capacitance": round(fall, 7),
                     "capacitance": round((rise + fall) / 2, 7)}
    for pin, function in cell.outputs.items():
        pins[pin] = {"direction": "output", "function": function}
    return pins


def measured_states(deck, values):
    """{(arc, output level, slew row, load row): {state: (delay, transition, energy)}} of every measured edge.

    A state names the side levels and the related pin's level before its
    edge. Each output must end its slot at its rail.
    """
    settings, vdd = deck.settings, deck.corner.vdd
    gathered = {}
    for row, load in enumerate(settings.loads):
        for stem, edge in deck.edges[row]:
            if not edge.measured:
                continue
            measured = edge.measured
            level = measured["output_level"]
            end = values[stem + "v"]
            if abs(end - level * vdd) > settings.end_level * vdd:
                raise CharacteriseError(f"{deck.cell.name}: {measured['output']} ends at {end:.4g} V, not at its rail, after {edge.pin} "
                                        f"{'rise' if edge.level else 'fall'} from {measured['state']} at load {load * 1e12:g} pF")
            energy = -vdd * (values[stem + "e"] - values[stem + "i"] * (edge.end - READ_EARLY - edge.start)) - (load * vdd ** 2 if level else 0)
            key = (measured["arc"], level, measured["row"], row)
            gathered.setdefault(key, {})[measured["state"] + f" {edge.pin}={1 - edge.level}"] = (values[stem + "d"], values[stem + "s"], energy)
    return gathered


def _tables(deck, values):
    """{(arc, output level): (delay, transition, energy, slowest states)}: the slowest side state's delay, the largest slew, mean energy.

    A screened deck takes the delay of the state that its screening found
    slowest, and the largest slew and the mean energy of the states it kept.
    """
    settings, tables = deck.settings, {}
    found = measured_states(deck, values)
    point = deck.screening_point()
    if point:
        for (arc, level), states in deck.kept.items():
            found[(arc, level, *point)] = {state: deck.screened[arc, level][state] for state in states if state in deck.screened[arc, level]}
    for (arc, level, slew_row, load_row), states in found.items():
        delay, transition, energy, names = tables.setdefault((arc, level), tuple(
            [[None] * len(settings.loads) for _ in settings.slews] for _ in range(4)))
        if deck.kept is None:
            state, worst, slew, charge = side_states(states)
        else:
            if (arc, level) not in deck.kept:
                raise CharacteriseError(f"{deck.cell.name}: the screening kept no state of arc {arc} to output level {level}")
            try:
                state, worst, slew, charge = kept_states(states, deck.kept[arc, level])
            except ValueError as error:
                raise CharacteriseError(f"{deck.cell.name}: arc {arc} to output level {level}: {error}") from None
        delay[slew_row][load_row] = round(worst * 1e9, 6)
        transition[slew_row][load_row] = round(slew * 1e9, 6)
        energy[slew_row][load_row] = round(charge * 1e12, 9)
        names[slew_row][load_row] = state
    for key, parts in tables.items():
        if any(entry is None for part in parts for row in part for entry in row):
            raise CharacteriseError(f"{deck.cell.name}: a table of arc {key} has an empty entry")
    return tables


def _clock_power(deck, values):
    """The clock pin's energy tables, one for each when condition; a rise that stores a change is the output arc's."""
    settings, vdd, cell = deck.settings, deck.corner.vdd, deck.cell
    output = next(iter(cell.outputs))
    tables = [{"pin": cell.storage.clocked_on, "when": condition.when, "state": _state(condition.state),
               "rise_power": None if condition.stores else [None] * len(settings.slews), "fall_power": [None] * len(settings.slews)}
              for condition in deck.conditions]
    for number, (edge, condition, row) in enumerate(deck.clocked):
        stem = f"k{number}_"
        level = deck.conditions[condition].state["IQ"]
        end = values[stem + "v"]
        if abs(end - level * vdd) > settings.end_level * vdd:
            raise CharacteriseError(f"{cell.name}: {output} ends at {end:.4g} V, not at its stored level, after {edge.pin} "
                                    f"{'rise' if edge.level else 'fall'} under {deck.conditions[condition].when}")
        energy = -vdd * (values[stem + "e"] - values[stem + "i"] * (edge.end - READ_EARLY - edge.start))
        tables[condition]["rise_power" if edge.level else "fall_power"][row] = round(energy * 1e12, 9)
    for table in tables:
        if any(value is None for key in ("rise_power", "fall_power") for value in table[key] or []):
            raise CharacteriseError(f"{cell.name}: the clock energy under {table['when']} has an empty entry")
    return tables


def _leakages(deck, values):
    cell, vdd = deck.cell, deck.corner.vdd
    states = []
    state_pin = next((pin for pin, function in cell.outputs.items() if function == "IQ"), None)
    for number, (state, _) in enumerate(deck.reads):
        words = [("" if state[pin] else "!") + pin for pin in cell.inputs]
        if "IQ" in state:
            words.append(("" if state["IQ"] else "!") + state_pin)
        amperes = sum(value for name, value in values.items() if name.startswith(f"l{number}_"))
        states.append({"when": "&".join(words), "value": round(_leakage(amperes, vdd), 4)})
    return {"states": states, "cell": round(mean(state["value"] for state in states), 4)}


def search(deck, folder):
    """Search every constraint of the deck, round by round after its reference runs; ({search: limit or None}, tries, processor seconds).

    Each round is one ngspice process whose deck lays the searches that take part side by side, each at the value
    it tries, in the options group of its reference run.
    """
    settings, seconds, number = deck.settings, 0.0, 0
    ramps = [plan.ramp(slew) for slew in settings.constraint_slews]
    try:
        schedule = Schedule([(search.index, deck.entry(search.race), race_key(search.race),
                              tuple(settings.constraint_slews.index(slew) for slew in search.slews.values()), (ramps,) * len(search.slews),
                              search.failing, search.passing, settings.clear_steps if search.race.history else settings.steps)
                             for search in deck.searches], settings.steps, settings.extrapolation)
        while True:
            trials = schedule.trials()
            if not trials:
                break
            number += 1
            runs = deck.round(trials)
            text, spent = simulate_timed(Path(folder) / f"round{number:02d}", deck.render(runs))
            seconds += spent
            for index, verdict in verdicts(deck, runs, read_values(text, race_names(runs))).items():
                schedule.record(index, trials[index], verdict)
        limits = schedule.limits()
    except Undecided as error:
        if getattr(error, "index", None) is None:
            raise CharacteriseError(f"{deck.cell.name}: the searches stopped: {error}") from None
        search = deck.searches[error.index]
        raise CharacteriseError(f"{deck.cell.name}: the {search.race.kind} search of {search.race.pin} ({'rise' if search.race.edge else 'fall'}) "
                                f"from {race_key(search.race)} at slews {_slews(search.slews)}: {error}") from None
    except ValueError as error:
        raise CharacteriseError(f"{deck.cell.name}: cannot search its constraints: {error}") from None
    print(f"characterise: {deck.cell.name} {deck.corner.name}: {schedule.tried} tries of {len(deck.searches)} searches in {number} rounds",
          flush=True)
    return limits, schedule.tried, seconds


def _constraints(deck, found):
    """The constraint tables: at each point the greatest limit of the entry's races; found is {search: limit, or None}."""
    settings, storage = deck.settings, deck.model.storage
    limits = {}
    for race, slews, limit in [(search.race, search.slews, found[search.index]) for search in deck.searches] + deck.pulse_limits:
        limits.setdefault((race.kind, race.pin, race.edge, tuple(slews.items())), []).append((limit, race_key(race)))
    slews = settings.constraint_slews
    entries = []
    kinds = (("setup", "setup_rising"), ("hold", "hold_rising"), ("recovery", "recovery_rising"), ("removal", "removal_rising"))
    clears = plan.clears_of(deck.model)
    pins = [*storage.data, *clears]
    for pin in pins:
        for kind, timing_type in kinds:
            entry = {"pin": pin, "related_pin": storage.clocked_on, "timing_type": timing_type}
            for level, edge in ((1, "rise"), (0, "fall")):
                cells = [[limits.get((kind, pin, level, ((pin, data), (storage.clocked_on, clock)))) for clock in slews] for data in slews]
                if all(cell for row in cells for cell in row):
                    entry[f"{edge}_constraint"] = [[round(_greatest(cell) * 1e9, 6) for cell in row] for row in cells]
                    entry[f"{edge}_races"] = sorted({state for row in cells for cell in row for _, state in cell})
            if len(entry) > 3:
                entries.append(entry)
    for pin in [storage.clocked_on, *clears]:
        entry = {"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width"}
        for kind, edge in (("high", "rise"), ("low", "fall")):
            first = 1 if kind == "high" else 0
            cells = [limits.get((kind, pin, first, ((pin, slew),))) for slew in slews]
            if all(cells):
                entry[f"{edge}_constraint"] = [round(_greatest(cell) * 1e9, 6) for cell in cells]
        if len(entry) > 3:
            entries.append(entry)
    return entries


def race_name(race):
    """A race by its entry and its start: kind, constrained pin, its edge, the levels before and the clear's history."""
    return f"{race.kind} {race.pin} {'rise' if race.edge else 'fall'} from {race_key(race)}"


def race_key(race):
    """A race's start within its entry: the levels before and, for a clear's release, the clear's history."""
    return f"{_state(race.before)} {race.history}" if race.history else _state(race.before)


def _greatest(cell):
    """The greatest limit of the races at one point; a race that only showed it needs no later edge than another gives none."""
    return greatest(value for value, _ in cell if value is not None)


def _state(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def _slews(slews):
    return ", ".join(f"{pin} {slew * 1e9:g} ns" for pin, slew in slews.items())


# Screen the races

def screen_races(deck, folder):
    """Every race of the deck's setup, hold, recovery and removal entries at the screening slew, in runs of their own.

    Returns {race name: limit at the screening point} of the races to keep, the screening's record for the cell's JSON
    and the processor seconds. Of each entry, of each level that a select pin stores and of each history of a clear, the
    race with the greatest limit is kept, the first on a tie; a race that passed at the greatest limit before it has no
    limit of its own.
    """
    settings = deck.settings
    point = dataclasses.replace(settings, constraint_slews=(settings.race_screen_slew,))
    screening = Deck(deck.cell, deck.corner, deck.netlist, point)
    screening.screening, screening.widths = True, deck.widths
    screening._searches()
    folder = Path(folder) / "races"
    text, seconds = simulate_timed(folder, screening.render(screening.runs))
    screening.settled = references(screening, read_values(text, race_names(screening.runs)))
    limits, tries, more = search(screening, folder)
    slowest_of, entries = {}, {}
    for item in screening.searches:
        key, limit = screening.entry(item.race), limits[item.index]
        entries.setdefault(" ".join(map(str, key)), {})[race_key(item.race)] = None if limit is None else round(limit * 1e9, 6)
        if limit is not None and (key not in slowest_of or limit > slowest_of[key][1]):
            slowest_of[key] = (race_name(item.race), limit)
    kept = dict(slowest_of.values())
    record = {"slew": round(settings.race_screen_slew * 1e9, 6), "searched": len(screening.searches), "kept": len(kept), "tries": tries,
              "core_seconds": round(seconds + more, 1), "entries": entries}
    return kept, record, seconds + more


# Search the clear's pulses

def search_clear_pulses(deck, folder):
    """The least widths of the clear's pulses at every slew, in runs of their own before the other searches.

    Returns {(clear pin, slew): least width}, which the races from AFTER take, [(race, slews, limit)] for the
    tables, the search's record for the cell's JSON and the processor seconds.
    """
    pulses = Deck(deck.cell, deck.corner, deck.netlist, deck.settings)
    pulses.clear_pulses = True
    pulses._searches()
    if not pulses.searches:
        return {}, [], None, 0.0
    folder = Path(folder) / "clear_pulses"
    text, seconds = simulate_timed(folder, pulses.render(pulses.runs))
    pulses.settled = references(pulses, read_values(text, race_names(pulses.runs)))
    limits, tries, more = search(pulses, folder)
    widths, found = {}, []
    for item in pulses.searches:
        (pin, slew), = item.slews.items()
        if limits[item.index] is not None:
            widths[pin, slew] = max(widths.get((pin, slew), limits[item.index]), limits[item.index])
        found.append((item.race, item.slews, limits[item.index]))
    record = {"searched": len(pulses.searches), "tries": tries, "core_seconds": round(seconds + more, 1),
              "widths": {f"{pin} {slew * 1e9:g}": round(width * 1e9, 6) for (pin, slew), width in widths.items()}}
    return widths, found, record, seconds + more


# Screen the side states

def screen(deck, folder):
    """Every state of the deck's arcs at the screening point, in an ngspice process of its own.

    Returns {(arc, output level): {state: (delay, transition, energy)}}, the input pins and the processor seconds.
    The pins' capacitances are the mean over every kept state's edges, as a cell that is not screened takes them
    over its table runs; charge over swing does not depend on the slew, so the screening's edges serve at any slew.
    """
    settings = deck.settings
    if deck.model.storage:
        raise CharacteriseError(f"{deck.cell.name}: only a combinational cell can be screened")
    point = dataclasses.replace(settings, slews=(settings.screen_slew,), loads=(settings.screen_load,),
                                capacitance_slew=max(settings.capacitance_slew, settings.screen_slew))
    screening = Deck(deck.cell, deck.corner, deck.netlist, point)
    screening.arcs = list(deck.arcs)
    screening._timing(0, settings.screen_load, pins=True)
    text, seconds = simulate_timed(Path(folder) / "screening", screening.render(screening.runs))
    values = read_values(text, list(screening.expected))
    found = {(arc, level): states for (arc, level, _, _), states in measured_states(screening, values).items()}
    for number, arc in enumerate(deck.arcs):
        for level in (1, 0):
            if (number, level) not in found:
                raise CharacteriseError(f"{deck.cell.name}: the screening measured no state of {arc.related} to {arc.pin} "
                                        f"{'rise' if level else 'fall'}")
    return found, _timing(screening, values), seconds


def choose(screened, margin):
    """{(arc, output level): (state slowest by delay, and the state slowest by transition where it is slower by more than margin)}."""
    kept = {}
    for key, states in screened.items():
        try:
            delay, _ = slowest({state: values[0] for state, values in states.items()})
            transition, largest = slowest({state: values[1] for state, values in states.items()})
        except ValueError as error:
            raise CharacteriseError(f"the screening of arc {key[0]} to output level {key[1]}: {error}") from None
        kept[key] = (delay, transition) if largest > states[delay][1] * (1 + margin) else (delay,)
    return kept


def screening_record(deck, screened, kept, seconds):
    """What the screening measured and kept, in Liberty's units, for the cell's JSON."""
    settings, arcs = deck.settings, []
    for number, arc in enumerate(deck.arcs):
        entry = {"pin": arc.pin, "related_pin": arc.related}
        for level, edge in ((1, "rise"), (0, "fall")):
            states = screened[number, level]
            entry[edge] = {"kept": list(kept[number, level]),
                           "delay": {name: round(values[0] * 1e9, 6) for name, values in states.items()},
                           "transition": {name: round(values[1] * 1e9, 6) for name, values in states.items()}}
        arcs.append(entry)
    return {"slew": round(settings.screen_slew * 1e9, 6), "load": round(settings.screen_load * 1e12, 6),
            "screened": sum(len(states) for states in screened.values()), "kept": len({state for states in kept.values() for state in states}),
            "core_seconds": round(seconds, 1), "arcs": arcs}


def characterise(cell, corner, netlist, folder, settings=Settings(), area=None):
    """Build, run and read one cell at one corner; the dictionary that its JSON holds."""
    deck = Deck(cell, corner, Path(netlist), settings)
    seconds, screening = 0.0, None
    if cell.screened:
        screened, deck.pins, seconds = screen(deck, folder)
        kept = choose(screened, settings.transition_margin)
        screening = screening_record(deck, screened, kept, seconds)
        deck.keep(kept, screened)
        print(f"characterise: {cell.name} {corner.name}: screened {screening['screened']} side states at {screening['slew']:g} ns and "
              f"{screening['load']:g} pF, kept {screening['kept']} for the tables", flush=True)
    races = pulses = None
    if deck.model.storage:
        deck.widths, deck.pulse_limits, pulses, more = search_clear_pulses(deck, folder)
        seconds += more
        deck.races, races, more = screen_races(deck, folder)
        seconds += more
        print(f"characterise: {cell.name} {corner.name}: searched {races['searched']} races at {races['slew']:g} ns, "
              f"kept {races['kept']} for the tables", flush=True)
    text, more = simulate_timed(Path(folder), deck.build())
    seconds += more
    found = results(deck, text)
    if screening:
        found["screening"] = screening
        found["measurements"] += screening["screened"]
    if races:
        found["race_screening"] = races
        found["measurements"] += races["searched"] + races["tries"]
    if pulses:
        found["clear_pulses"] = pulses
        found["measurements"] += pulses["searched"] + pulses["tries"]
    if deck.searches:
        limits, tries, more = search(deck, folder)
        found["constraints"] = _constraints(deck, limits)
        found["measurements"] += tries
        seconds += more
    found["core_seconds"] = round(seconds, 1)
    return {
        "cell": cell.name,
        "corner": dataclasses.asdict(corner),
        "netlist": _shown(netlist),
        "area": area,
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "pW", "voltage": "V"},
        "thresholds": {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80},
        "driver": {"waveform": "straight ramp", "ramp_per_slew": round(plan.RAMP_PER_SLEW, 6)},
        "index": {"slew": [round(slew * 1e9, 6) for slew in settings.slews], "load": [round(load * 1e12, 6) for load in settings.loads],
                  "constraint_slew": [round(slew * 1e9, 6) for slew in settings.constraint_slews]},
        "search": {"load": round(settings.loads[0] * 1e12, 6), "window": round(settings.at("window", corner) * 1e9, 6), "steps": settings.steps,
                   "clear_steps": settings.clear_steps, "clear_spacing_ps": round(settings.clear_spacing * 1e12, 6),
                   "push_out_pct": round(settings.push_out * 100, 6), "settled_pct": round(settings.settled * 100, 6),
                   "glitch_pct": round(settings.glitch * 100, 6)},
        "ff": ({"state": ["IQ", "IQN"], "clocked_on": cell.storage.clocked_on, "next_state": cell.storage.next_state,
                "clear": cell.storage.clear} if cell.storage else None),
        **found,
    }


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Run from the command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kotile.characterise", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="all", help="a corner of signoff/kotile.limits.toml, or all")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="cells of the cell table")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice processes at once")
    parser.add_argument("--out", default="build/char", help="folder for the JSON files and run folders")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--lef", default="build/lef", help="folder of the built LEF views, for the cell areas")
    parser.add_argument("--all-sides", action="store_true", help="simulate every sensitising side state, past the cells' side rules")
    args = parser.parse_args(argv)
    try:
        known = corners()
        chosen = known if args.corner == "all" else [corner for corner in known if corner.name == args.corner]
        if not chosen:
            raise CharacteriseError(f"no corner {args.corner} in {LIMITS}; there are {', '.join(corner.name for corner in known)}")
        unknown = [name for name in args.cells if name not in CELLS]
        if unknown:
            raise CharacteriseError(f"no cell {unknown[0]} in the cell table")
        if args.jobs < 1:
            raise CharacteriseError("--jobs takes 1 or more")
        work = [(dataclasses.replace(CELLS[name], sides=None) if args.all_sides else CELLS[name], corner)
                for corner in chosen for name in args.cells]
        for cell, _ in work:
            subcircuit_ports(Path(args.extracted, f"{cell.name}.spice"), cell.name)
        areas = {cell.name: lef_area(Path(args.lef, f"{cell.name}.lef")) for cell, _ in work}
    except CharacteriseError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    # The largest decks go first, so that the pool ends together.
    work.sort(key=lambda pair: -_weight(pair[0]))
    began, failed = time.monotonic(), []

    def one(pair):
        cell, corner = pair
        start = time.monotonic()
        found = characterise(cell, corner, Path(args.extracted, f"{cell.name}.spice"), out / "run" / corner.name / cell.name,
                             area=areas[cell.name])
        path = out / corner.name / f"{cell.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(found, indent=1) + "\n")
        return found["measurements"], found["core_seconds"], time.monotonic() - start

    print(f"characterise: {len(work)} runs on {args.jobs} processes")
    spent = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(one, pair): pair for pair in work}
        for future in concurrent.futures.as_completed(futures):
            cell, corner = futures[future]
            try:
                count, core, seconds = future.result()
                spent[cell.name] = spent.get(cell.name, 0) + core
                print(f"characterise: {cell.name} {corner.name}: {count} measurements, {core / 60:.1f} core-minutes "
                      f"({seconds:.0f} s on the clock)", flush=True)
            except (CharacteriseError, plan.PlanError, ExpressionError) as error:
                failed.append(cell.name)
                print(f"characterise: error: {cell.name} {corner.name}: {error}", file=sys.stderr, flush=True)
    for name, core in sorted(spent.items(), key=lambda pair: -pair[1]):
        print(f"characterise: {name}: {core / 60:.1f} core-minutes over {sum(1 for cell, _ in work if cell.name == name)} corners")
    print(f"characterise: {len(work) - len(failed)} of {len(work)} runs in {time.monotonic() - began:.0f} s, "
          f"{sum(spent.values()) / 60:.1f} core-minutes")
    return 1 if failed else 0


def _weight(cell):
    return len(cell.inputs) * (4 if cell.storage else 1)
