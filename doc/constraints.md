# Constraint searches of the flip-flops

`cfgdff` and `cfgbit` get setup, hold, recovery, removal and minimum pulse width tables from searches of races (README, Characterisation and Constraints). This page gives how a search runs, how the race of each table entry is chosen, what the searches cost and which runs check them.

## Searching a constraint

A search looks for the smallest offset of the constrained edge at which its race passes, on the grid of 2^7 cells that 7 halvings of its bracket give, the passing end given. Where the verdicts change once along the bracket, every way of searching below finds the cell that the bisection finds. The deck of the tables runs each race once at the passing end of its bracket: that reference run gives the settled delay of the pass rule, and must pass. The searches then go on in rounds. A round is one ngspice process whose deck lays the searches that take part side by side, one try each, each behind its own prefix from the home state, in the options group of its reference run (at the fastest slews, the finer time-step tolerance).

| Point of a table entry | First try |
|---|---|
| Both slews 0.02 ns (a pulse: 0.02 ns) | the middle of the bracket; the search halves it 7 times |
| Along one slew axis from there | a guess: the limit at the point before, moved on as the first entry of the same kind of race (its pilot) moved between the same two points; the pilot carries 0.7 of the slope of its last two points on (`extrapolation` in `Settings`) |
| Inside the 3 x 3 grid | a guess: the two neighbours before the point, less their common neighbour |

From a guess the search tries the guess's cell, then cells 1, 2, 4 ... away from it while the tries stay on one side, and halves what is left once a try lands on the other side; a wrong guess costs a few more tries and can reach the whole bracket. A table entry with two races (the two stored levels of a select pin or of a clock pulse) searches the race that held the larger limit at the point before; the other race is tried once at that limit and searched on past it only where it fails there, since the table holds the larger. Such a race is then shown to pass at the limit, never to fail anywhere, so a second race that passed everywhere would go unseen; the bisection of commit 24cc548 checked that every search failed somewhere. A search whose tries all passed, or all failed, stops the run, as before. A point waits for the points its guess comes from, so a cell takes about 35 rounds.

| Core-minutes a corner | typical | slow |
|---|---|---|
| `cfgbit`, every search bisected in two long runs (commit 24cc548, `--jobs 1`) | 15.1 | 14.6 |
| `cfgbit`, in rounds, one race a stored level chosen by logic alone (`--jobs 1`) | 9.1 | 8.9 |
| `cfgbit`, in rounds after the race screening (Side states of a race) | 8.4 | 8.3 |
| of which the race screening | 2.4 | 2.3 |
| `cfgdff`, in rounds after the race screening | 1.5 | 1.4 |
| `cfgsmux2` (no searches) | 0.4 | 0.4 |

The last four rows are the `make characterise` run on 8 cores (`--jobs 8`) in the working tree of the change that added the race screening; the machine ran other jobs beside the first two, and the same run varies by about 15 %. `cfgbit` takes 676 tries of 249 searches in 37 rounds at the typical corner, 680 in 35 at the slow, after 329 and 336 tries of its 108 races in 24 and 26 rounds of screening; the bisection took 1743. In the `--jobs 1` run its table runs (delay, energy, leakage and clock energy) took 2.0 and 2.2 core-minutes and its 249 reference runs 1.6, which with the rounds' tries (about 0.4 core-seconds each, three fifths of it the prefix from the home state) make up the rest. The tables and the reference runs alone exceed the aim of 3 core-minutes a corner for `cfgbit`: that needs cheaper table runs or a pass rule without a reference run for every search, not a cheaper search.

On the machine of the change that added the histories of the clear (Histories of the clear), `make characterise` on 8 cores with nothing else running took:

| Core-minutes a corner | typical | slow |
|---|---|---|
| `cfgbit` at commit fe22de1 | 11.5 | 11.2 |
| `cfgbit` with the histories of the clear | 13.5 | 13.6 |
| of which the clear's pulse widths | 0.3 | 0.3 |
| of which the race screening | 3.8 | 3.8 |
| `cfgdff` at commit fe22de1 | 2.4 | 2.3 |
| `cfgdff` with the histories of the clear | 3.3 | 3.1 |

Every cell together took 34.6 core-minutes at commit fe22de1 and 39.8 with the histories, 696 and 832 s on the clock. With the histories, `cfgbit` takes 768 tries of 282 searches in 53 rounds at the typical corner and 793 in 65 at the slow, after 404 and 412 tries of its 132 races in the screening.

Where a race's verdict at a grid point lies within the simulator's noise (a level within a few millivolts of 50 % at the push-out time), its result can move by one cell (6 to 19 ps) when the races beside it on the timeline change. Against the results of commit 24cc548, 15 of `cfgbit`'s 171 values at the typical corner and 27 at the slow moved by one cell, and 7 of `cfgdff`'s 63 over both corners; separate decks of each race alone behind its prefix, at reltol 1e-4 and steps of at most 20 ps, bisected inside the cell, side with the new value in 22 of these, with the old in 23, and with neither in 4, so both lie within the search's own noise at its tolerances. Two runs in rounds that differ only in which races share a round (`extrapolation` 0.6 and 0.7) differ in 7 of `cfgbit`'s values at the slow corner, each by one cell. The bisection of commit 24cc548 also read its crossing and push-out times through ngspice's `$&` substitution, which keeps six digits and so rounds a time past 1 us to 10 ps; the rounds write each push-out time with 12 digits and print each settled delay with `numdgt` digits.

Up to commit 4edab15 a race passed when `Q` lay within 10 % of its rail at the end of the window, and the slow corner's window is 1.5 ns: that admitted captures that delay `Q` well past the delay table, and gave a falling `SDI` of `cfgbit` a setup of 156 ps at the slow corner and 0.02 ns slews (`lib/` at 4edab15). `tests/test_constraints.py` keeps that case as a race that must fail, bisects the setup of a falling `SDI` again at 0.02/0.02 and 0.1/0.1 ns at both corners in decks of its own, and holds the Liberty table to it within 5 % or 2 ps. The run of that test on the build of the change that added the race screening (`pytest tests/test_constraints.py` in its working tree) gave:

| Falling `SDI` of `cfgbit`, setup | Liberty | separate bisection |
|---|---|---|
| slow corner, 0.02/0.02 ns | 513.8 ps | 516.6 ps |
| slow corner, 0.1/0.1 ns | 517.2 ps | 517.6 ps |
| typical corner, 0.02/0.02 ns | 315.9 ps | 316.4 ps |
| typical corner, 0.1/0.1 ns | 314.6 ps | 315.4 ps |

The same test holds `SHIFT`'s falling hold at the slow corner to two histories. In the same run, with `SHIFT` and `SDI` high since power-up the separate decks need -170.7 ps at 0.02/0.02 ns and -142.4 ps at 0.02/0.1 ns, and from the cleared state -40.8 ps and -16.4 ps, where the table gives -49.0 ps and -33.6 ps. The charge left on `cfgsmux2`'s inner nodes moves that race by over 100 ps; the misses are listed in the test and in `brief:constraint_history`.

## Side states of a race

A race starts from one of several side states. A falling `D` with `LOAD` high races the clock whatever `SDI` holds, and with `SDI` high and `SHIFT` low the compound gate's `SDI` PMOS is off, so `Y_N` rises through one device and the race needs its edge earlier than with `SDI` low: about 32 ps at the typical corner and 45 ps at the slow, at 0.1 ns slews, in a screening run in the working tree of the change that added it, which searched each race on to its own limit. Each setup, hold, recovery and removal entry must hold the latest of them. The characteriser therefore first searches every race of every such entry at one table point, 0.1 ns on the constrained pin and on `CLK` (`race_screen_slew` in `Settings`), in rounds of their own, as Searching a constraint describes. Of each entry, and of each level that a select pin stores, it keeps the race with the greatest limit there, the first on a tie, and the tables search only the kept races, at all nine points. The cell's JSON (`race_screening`) gives every race's limit at that point, or none where it passed at the greatest limit found before it. `cfgbit` has 132 races, of which it keeps 30; `cfgdff` has 14 and keeps 10 (with the histories of the clear, below). Minimum pulse widths are not screened: each stored level has one race.

## Histories of the clear

The recovery and removal of `RESET_B` depend on how long the clear has been in force, over microseconds: a clear held since power-up needs the earliest release before the clock (recovery), and the shortest clear of a running bit the latest release after it (removal). The nodes between the stacked NMOS of the flip-flop's three-input NAND gates, which charge through transistors near threshold while `RESET_B` is low and must discharge as the master's NAND falls after the release, would act on that time scale; no run here probed them. The separate decks of `tests/test_constraints.py`, with the breakpoints of Converged step of the clear's races, bisected `cfgbit`'s race with `SHIFT` and `SDI` high at the typical corner, 0.1 ns on both pins, to 0.2 ps, with the inputs at the race's levels from power-up and a clear of a bit that holds 0 ending at the release (a scratch run in the working tree of the change that added the breakpoints). They gave:

| Clear before the release | Recovery | Removal |
|---|---|---|
| 0.2 ns | 16.02 ps | 0.78 ps |
| 0.5 ns | 18.55 ps | -2.15 ps |
| 1 ns | 19.53 ps | -3.12 ps |
| 3 ns | 20.51 ps | -4.30 ps |
| since power-up | 25.98 ps | -12.70 ps |

Each race of a clear's release is therefore searched from three histories (`plan.histories`):

| History | Start of the race |
|---|---|
| `held` | the clear held since power-up: the race has a run of its own, whose operating point holds the clear |
| `after 0`, `after 1` | a bit that ran holding 0 or 1, with the inputs at the race's levels and the clock low, cleared by a pulse that ends at the release and falls as late as two rules allow: the pulse is no narrower than the least width of a `RESET_B` pulse at the pin's slew (the Liberty's `min_pulse_width`), and `RESET_B` lies at its rail 10 ps before the clock starts to rise (`CLEAR_LEAD` in `plan`) |

The second rule keeps the clear in force at the clock's edge, and the tables do not cover a clear that is still falling as the clock rises. `tests/test_constraints.py` keeps two such clears, exactly as wide as `min_pulse_width` and ending at the table's removal and its tolerance, as listed misses (`brief:constraint_history`). In a scratch run of that test's decks on the build of the change that added the histories, one such clear at the slow corner's 0.4/0.4 ns let `Q` stand from a release 25 ps after the clock on, but not at 7.1 ps, the table's 5.1 ps and its tolerance; at the typical corner's 0.02/0.4 ns one lets the clock take its data at every release tried from 100 ps before the clock to 400 ps after it. The 10 ps keep two sources' corners from meeting: ngspice stops with "Timestep too small" where they fall within rounding of each other. A bit that held 1 counts as cleared once `Q` falls below 5 % of its swing (`cleared` in `Settings`); from then on it must stay within 10 % of its rail.

The characteriser searches the pulse widths of the clear first, in rounds of their own (`search_clear_pulses`), since the races from `after` take them; the Liberty's `min_pulse_width` of `RESET_B` is that search's. The race screening then searches every race from every history, 36 of `cfgbit`'s 132 and 6 of `cfgdff`'s 14, and keeps, of each entry and each history, the race with the greatest limit there: the history that needs the latest edge changes over the grid, as at the slow corner's 0.02/0.4 ns, where `cfgbit`'s recovery after a bit that held 1 needs more than the race held since power-up. The tables search the three kept races of an entry at every point and hold the greatest. A race of the clear's release is searched on a grid of 2^11 cells of its bracket (`clear_steps` in `Settings`), 0.4 to 1.2 ps, where a cell of 2^7 is 6 to 19 ps. Its runs take reltol 1e-4 and steps of at most 20 ps (`clear_options`, `clear_largest_step`), and over each race a source of its own (`vbreak`, into a resistor that nothing else sees) sets a breakpoint, where ngspice must land, every 8 ps from 20 ps before the first ramp of the clear, the release or the clock edge to 0.2 ns past the last (`clear_spacing`, `clear_lead`, `clear_tail`); a corner of the stimulus within a third of the spacing stands in for one. The charge of the cell's inner nodes lies below ngspice's charge tolerance (1e-14 C), so its step control does not see them; without the breakpoints, steps of 20 ps over the shortest clear put `cfgbit`'s removal up to 7 ps early.

`tests/test_constraints.py` tries each of `cfgbit`'s recovery races held since power-up at three points, its removal after a clear 3 ns before the clock at seven, every race of both after the shortest clear of a bit that held 0 (and the race with `SHIFT` and `SDI` high after one that held 1) at two more, and clears of 0.5 and 1 ns at two. It bisects again the recovery held since power-up and the removal after the shortest clear of a bit that held 0, each with `SHIFT` and `SDI` high, and holds the Liberty to each within 5 % or 2 ps. In its run on the build of the change that added the breakpoints (Converged step of the clear's races, below), every case passed but the two listed misses:

| Entry | Liberty | Separate bisection |
|---|---|---|
| recovery held since power-up, typical 0.4/0.1 ns | 80.8 ps | 78.7 ps |
| removal after the shortest clear, slow 0.4/0.4 ns | 5.1 ps | 5.1 ps |
| removal after the shortest clear, slow 0.1/0.02 ns | -14.6 ps | -14.8 ps |
| removal after the shortest clear, slow 0.1/0.1 ns | 14.0 ps | 13.5 ps |
| removal after the shortest clear, typical 0.1/0.02 ns | -17.1 ps | -17.2 ps |

## Converged step of the clear's races

The separate decks of `tests/test_constraints.py` run every race of `RESET_B` with the same breakpoints, from their own stimulus. The test bisects the removal after the shortest clear of a bit that held 0, with `SHIFT` and `SDI` high, at the three entries where steps of 20 ps put it earliest, and runs a deck with halved steps (10 ps, breakpoints every 4 ps) 0.3 ps before the last failing gap and 0.3 ps after the least passing one: it must fail and pass there, so halving the steps moves the removal by less than 0.5 ps. It did at all three in the run of the table above. In a scratch bisection of the slow corner's entry at 0.1/0.02 ns, breakpoints every 16 ps left it 0.4 ps early, and every 8, 4, 2 and 1 ps, or a largest step of 1 ps over the whole run, gave the same cell of 0.2 ps or its neighbour.

The breakpoints cost the flip-flops a quarter to two fifths more. On the machine of the change that added them, `make characterise` on 8 cores with nothing else running took:

| Core-minutes a corner | typical | slow |
|---|---|---|
| `cfgbit` at commit c312dac | 10.0 | 9.9 |
| `cfgbit` with the breakpoints | 13.4 | 13.8 |
| of which the race screening, at c312dac and with the breakpoints | 3.0 and 4.2 | 3.1 and 4.1 |
| `cfgdff` at commit c312dac | 2.7 | 2.7 |
| `cfgdff` with the breakpoints | 4.4 | 4.2 |
| `cfgsmux2`, `rmux4` and `rmux8`, which the change leaves alone, at c312dac and with the breakpoints | 2.7 and 2.9 | 2.3 and 2.5 |

Every cell together took 30.2 core-minutes at commit c312dac and 41.1 with the breakpoints, 609 and 839 s on the clock. An earlier run of the same characteriser on the same machine took 36.5 core-minutes (`cfgbit` 11.8 and 12.6, `cfgdff` 3.7 and 3.6), with its tables the same to the digit: the same work took over 10 % more time in the second run.


## Cost before the rounds

The characterisation of `slice_tap`, `cfgsmux2`, `cfgdff` and `cfgbit` at both corners took 49 core-minutes in `.ci/run` at commit 2242cac on 6 cores (`taskset -c 0-5`, beside a 2-core run on the other two): 1208 s and 1272 s for `cfgbit` at the slow and typical corners, 170 s a corner for `cfgdff`, about 60 s for `cfgsmux2`. Most of `cfgbit`'s time is its 249 constraint searches a corner (3 x 3 tables, a reference run and 7 halvings). That is five times the budget's 10 core-minutes for the leaf cells, before the routing cells are drawn: `cfgbit`'s constraints need a cheaper search, and `rmux8`, with 128 side states a data input, needs a cap on the side states it simulates. `brief:budget` holds this open. The CI log prints the stage's time as `stage characterise`. The cost table of Searching a constraint gives the figures of the searches in rounds and of the race screening.
