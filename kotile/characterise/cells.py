"""Characterised cells: ports, functions and storage.

Functions are Liberty expressions (`!`, `&`, `|`, parentheses); the
characteriser derives its arcs, senses and side states from them, and the
Liberty writer copies them as they stand. A cell's side rule keeps, of the
states that sensitise an arc, those that set its worst case.
"""

import dataclasses

from .logic import Multiplexer


@dataclasses.dataclass(frozen=True)
class Storage:
    """An edge-triggered flip-flop with an active-low asynchronous clear."""

    clocked_on: str
    next_state: str  # over the input pins and IQ
    clear: str  # Liberty expression, true while the flip-flop is cleared
    data: tuple  # pins that get setup and hold against the clock
    selects: tuple = ()  # of data, the pins that choose a source: both stored levels are searched
    clear_sides: tuple = ()  # inputs whose levels are enumerated for the clear arc, besides the clock


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple  # in the netlist's order
    inputs: tuple
    outputs: dict  # output pin: Liberty function
    storage: Storage = None
    leakage: tuple = ()  # states, each {pin or IQ: level}, every input named
    supplies: tuple = ("VDD", "VSS")
    sides: object = None  # rule (function, pin, side levels) -> bool over an arc's sensitising states; None keeps all
    screened: bool = False  # run every kept state at one table point, and the tables on the slowest of each arc and edge only

    @property
    def physical_only(self):
        return not self.inputs and not self.outputs

    @property
    def pins(self):
        return self.inputs + tuple(self.outputs)


CELLS = {
    "cfgsmux2": Cell(
        name="cfgsmux2",
        ports=("SDI", "D", "Q_HOLD", "SHIFT", "LOAD", "Y_N", "VDD", "VSS"),
        inputs=("SDI", "D", "Q_HOLD", "SHIFT", "LOAD"),
        outputs={"Y_N": "!((SHIFT&SDI)|(!SHIFT&LOAD&D)|(!SHIFT&!LOAD&Q_HOLD))"},
        leakage=(
            {"SDI": 0, "D": 0, "Q_HOLD": 0, "SHIFT": 0, "LOAD": 0},
            {"SDI": 1, "D": 0, "Q_HOLD": 1, "SHIFT": 1, "LOAD": 0},
            {"SDI": 0, "D": 1, "Q_HOLD": 0, "SHIFT": 0, "LOAD": 1},
        ),
    ),
    "cfgdff": Cell(
        name="cfgdff",
        ports=("D_N", "CLK", "RESET_B", "Q", "VDD", "VSS"),
        inputs=("D_N", "CLK", "RESET_B"),
        outputs={"Q": "IQ"},
        storage=Storage(
            clocked_on="CLK",
            next_state="!D_N",
            clear="!RESET_B",
            data=("D_N",),
            clear_sides=("D_N",),
        ),
        leakage=(
            {"D_N": 0, "CLK": 0, "RESET_B": 0, "IQ": 0},
            {"D_N": 0, "CLK": 0, "RESET_B": 1, "IQ": 1},
            {"D_N": 1, "CLK": 0, "RESET_B": 1, "IQ": 0},
        ),
    ),
    "cfgbit": Cell(
        name="cfgbit",
        ports=("SDI", "D", "SHIFT", "LOAD", "CLK", "RESET_B", "Q", "VDD", "VSS"),
        inputs=("SDI", "D", "SHIFT", "LOAD", "CLK", "RESET_B"),
        outputs={"Q": "IQ"},
        storage=Storage(
            clocked_on="CLK",
            next_state="(SHIFT&SDI)|(!SHIFT&LOAD&D)|(!SHIFT&!LOAD&IQ)",
            clear="!RESET_B",
            data=("SDI", "D", "SHIFT", "LOAD"),
            selects=("SHIFT", "LOAD"),
            # The multiplexer reaches the flip-flop through Y_N alone: LOAD and D
            # give both Y_N levels and the hold path, SHIFT and SDI stay low.
            clear_sides=("LOAD", "D"),
        ),
        leakage=(
            {"SDI": 0, "D": 0, "SHIFT": 0, "LOAD": 0, "CLK": 0, "RESET_B": 0, "IQ": 0},
            {"SDI": 0, "D": 0, "SHIFT": 0, "LOAD": 0, "CLK": 0, "RESET_B": 1, "IQ": 1},
            {"SDI": 1, "D": 1, "SHIFT": 1, "LOAD": 1, "CLK": 0, "RESET_B": 1, "IQ": 0},
        ),
    ),
    "rmux4": Cell(
        name="rmux4",
        ports=("A0", "A1", "A2", "A3", "S0", "S1", "X", "VDD", "VSS"),
        inputs=("A0", "A1", "A2", "A3", "S0", "S1"),
        outputs={"X": "(S1&((S0&A3)|(!S0&A2)))|(!S1&((S0&A1)|(!S0&A0)))"},
        leakage=(
            {"A0": 0, "A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0},
            {"A0": 1, "A1": 0, "A2": 1, "A3": 0, "S0": 1, "S1": 0},
            {"A0": 1, "A1": 1, "A2": 1, "A3": 1, "S0": 1, "S1": 1},
        ),
        sides=Multiplexer(selects=("S0", "S1")),
        screened=True,
    ),
    "rmux8": Cell(
        name="rmux8",
        ports=("A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "S0", "S1", "S2", "X", "VDD", "VSS"),
        inputs=("A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "S0", "S1", "S2"),
        outputs={"X": "(S2&((S1&((S0&A7)|(!S0&A6)))|(!S1&((S0&A5)|(!S0&A4)))))"
                      "|(!S2&((S1&((S0&A3)|(!S0&A2)))|(!S1&((S0&A1)|(!S0&A0)))))"},
        leakage=(
            {"A0": 0, "A1": 0, "A2": 0, "A3": 0, "A4": 0, "A5": 0, "A6": 0, "A7": 0, "S0": 0, "S1": 0, "S2": 0},
            {"A0": 1, "A1": 0, "A2": 1, "A3": 0, "A4": 1, "A5": 0, "A6": 1, "A7": 0, "S0": 1, "S1": 0, "S2": 1},
            {"A0": 1, "A1": 1, "A2": 1, "A3": 1, "A4": 1, "A5": 1, "A6": 1, "A7": 1, "S0": 1, "S1": 1, "S2": 1},
        ),
        sides=Multiplexer(selects=("S0", "S1", "S2")),
        screened=True,
    ),
    "slice_tap": Cell(
        name="slice_tap",
        ports=("VDD", "VSS"),
        inputs=(),
        outputs={},
    ),
}
