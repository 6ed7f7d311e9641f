# Characterising the routing multiplexers

`rmux4` and `rmux8` are characterised like every other combinational cell (README, Characterisation), with two rules that keep their cost down: a side-state rule that names the states setting each arc's worst case, and a screening run that picks, from those, the states the table runs simulate. This page gives the reasons and the runs behind both.

## Side-state rule

A data arc is simulated with the unselected inputs all low and all high. Those inputs reach the path only through the off tri-states on its first-level node, whose inner nodes hang on that node through whichever data transistor is on, and through the overlap of the off transmission gates, whose far nodes stand still while a data input moves.

A select arc is simulated with the two inputs it chooses between at opposite levels, with every other input all low, all high, or at the level of the chosen input on its own side of the select, and at every level of the other selects. That last state is the slowest for the first-level select, although it moves only unselected nodes, because every tri-state that turns on then swings its inner node and output, and their Miller charge slows the tail of the select inverter that they share.

| Run | Result |
|---|---|
| `python -m kotile.characterise --cells rmux4 --all-sides` on the schematic, both corners: all 64 sensitising states | the rule's tables come within 0.75 ps (0.2 %) of the slowest delay at every table point |
| the same comparison without the third state of a select arc | the select is missed by up to 6.8 ps (1.4 %) |
| the same comparison with the all-high state alone for a data arc | the data arc is missed by 7.5 ps (4 %) |

`tests/test_side_states.py` repeats the comparison for the `A0` and `S0` arcs at the typical corner, 0.1 ns and 10 fF, on the extracted netlist, and fails where the slowest state is left out.

## Screening

One ngspice process first runs every state that the rule keeps at 0.4 ns and 0.001 pF, each from its own operating point. The table runs then simulate, of each arc and output edge, only the state slowest by delay and, where its transition is more than 2 % larger, the state slowest by transition. The delay table holds the first state, the transition table the larger of the two and the energy table their mean, and the input capacitances are taken over every screened edge. Each table edge of a screened cell runs as a short transient of its own from its state's operating point. Each cell's JSON (`build/char/CORNER/CELL.json`) keeps the screening's delay and transition of every state under `screening`.

The screening point is the table corner where the states differ most in transition. At 0.1 ns and 0.01 pF a select arc's ranking by transition is the reverse of that at 0.4 ns: a trial that screened there and kept the state slowest by delay alone, run outside the repository during this work, left transition tables up to 30 % low (`rmux4`'s `S1` rise at 0.4 ns and 0.001 pF: 24.7 ps against 35.4 ps). The 2 % margin is about the tolerances' own error, 2.7 % in transition at 0.02 ns and 0.001 pF against reltol 1e-4.

`tests/test_screening.py` holds the choice to the screening's slowest state, with unequal delays in both orders and a missing measurement, and compares `rmux4`'s `S1` arc at 0.02 ns and 0.025 pF, off the screening point, with the slowest of all its kept states in a separate deck.

| Core-minutes a corner, `python -m kotile.characterise --cells rmux4 rmux8 --jobs 4` on the extracted netlists of commit e45c290 | typical | slow |
|---|---|---|
| `rmux4`, every kept state at every table point | 2.5 | 2.3 |
| `rmux4`, screened | 0.9 | 0.8 |
| `rmux8`, every kept state at every table point | 9.2 | 9.0 |
| `rmux8`, screened | 2.1 | 1.5 |

Screened, the tables lie within 2.0 % in delay and 3.4 % in transition of those of every kept state (the Liberty files committed at e45c290). Both cells remain above the budget's 0.5 (`rmux4`) and 1.5 (`rmux8`) core-minutes a corner, held open in `brief:budget`. A shorter quiet time after each edge, 0.6 ns and 20 ns/pF, cut only about 5 % of the time points and failed the characteriser's own end-of-slot check on `rmux8`'s `S0` at the slow corner, so the cells keep the common one.
