# Kotile

Kotile is a cell library and a tiled configuration-and-routing macro for a small embedded FPGA fabric on IHP SG13G2. A configuration chain of flip-flops shifts in through the macro, and each bit sets a routing multiplexer or a tri-state track driver. Every leaf cell is drawn by a KLayout Ruby macro on the kit's `CoreSite` (0.48 x 3.78 um), from a template measured from the kit's own cells.

## Build and test

You need two commands:

| Command | What it does |
|---|---|
| `make` | builds everything from source into `build/`: the virtual environment, the template, the layouts, the extracted netlists, the characterisation, the LEF, Liberty and Verilog views, and the routed block |
| `make test` | runs the unit tests (pytest), then `signoff run signoff/kotile.toml`, whole |

`make test` prints the open items of `signoff/pending` at the end. `.ci/run` installs the Debian packages it uses, runs `make` and `make test`, and prints the minutes of each stage.

## Tools

The build runs on a machine that has the IHP SG13G2 kit in `$PDK_ROOT` and these tools on its `PATH`:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC and LVS decks, Magic extraction, netgen, the models and specification checks |
| `klayout` | drawing the cells (`klayout -b -r macros/CELL.rb`) |
| `magic`, `netgen`, `ngspice` | run by `signoff`; the tests also run `netgen` on the CDL and `ngspice` in separate decks |
| `yosys`, `iverilog`, `openroad` | the tests: synthesis against both Liberty files, the Verilog models, the padding check; `openroad` also routes the block |
| Python 3.11 | the `kotile` package in `.venv`: klayout, numpy, scipy, pytest, jinja2 and liberty-parser, all from PyPI |

`signoff`'s last line is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is where the project stands today.

## Cells

| Cell | Function | Ports | Size (um) |
|---|---|---|---|
| `slice_tap` | substrate tie under VSS, NWell tie under VDD; the chain track and the four slice-bus stripes pass through | `VDD`, `VSS` | 0.96 x 3.78 |
| `cfgsmux2` | compound-gate scan multiplexer, `Y_N = !(SHIFT ? SDI : LOAD ? D : Q_HOLD)` | `SDI`, `D`, `Q_HOLD`, `SHIFT`, `LOAD` in; `Y_N` out | 11.04 x 3.78 |
| `cfgdff` | six-NAND D-type, rising edge, `Q = !D_N`, asynchronous active-low reset | `D_N`, `CLK`, `RESET_B` in; `Q` out | 20.16 x 3.78 |
| `cfgbit` | `cfgsmux2` butted to `cfgdff`: next `Q` is `SHIFT ? SDI : LOAD ? D : Q`; `RESET_B` low clears `Q` at once | `SDI`, `D`, `SHIFT`, `LOAD`, `CLK`, `RESET_B` in; `Q` out | 31.20 x 3.78 |
| `rmux4` | 4:1 routing multiplexer, `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)` | `A0` to `A3`, `S0`, `S1` in; `X` out | 25.44 x 3.78 |
| `rmux8` | 8:1 routing multiplexer, `X` is the input that `S2 S1 S0` number | `A0` to `A7`, `S0` to `S2` in; `X` out | 33.12 x 3.78 |

Each of these passes `signoff`'s `drc`, `abutment`, `lvs`, `lef` and `original` checks, and the five with logic pass `logic` against their Verilog at both corners (`signoff run signoff/kotile.toml`).

To use the cells in a block of your own, read the user guide, `doc/user_guide.md`: it gives a pin table of every cell, the views and corners, the LEF reading order, and the settings a flow needs. Two properties of the library come first there. Every Kotile cell, `slice_tap` included, needs one site of placement padding on each side: chain pins and slice-bus stripes touch the cell edges, so two Kotile cells placed flush join nets, and a kit cell placed flush can break M1.b. And every Kotile cell is `dont_use` in Liberty, so synthesis and repair never pick one; a design instantiates them by hand.

`cfgbit` is 117.9 um2 inside its cell outline (the `lvs` figure `cfgbit.area_um2` of `signoff run signoff/kotile.toml` in `.ci/run` at commit 2242cac), beside 63.5 um2 for the kit's `sg13g2_sdfrbpq_1`, also taken from its outline (16.8 x 3.78 um in the kit's LEF). The specification row `cfgbit_area` of the same run prints 139.1 um2, because `signoff`'s `spec` check takes the layout's bounding box, 31.68 x 4.39 um: the NWell reaches 0.24 um past each side and up to y = 4.17 um, 0.39 um above the outline, and the VSS rail's lower half reaches y = -0.22 um. The gate-matrix style costs the difference: every diffusion node takes a whole 0.48 um column, and each NAND of the flip-flop is a strip of its own.

### The configuration bit

`cfgbit` has no wiring of its own: the two cells join by abutment. `SDI` enters on the chain track at the left edge, `Y_N` meets `D_N` on the chain track at the common edge, and `Q` leaves on the chain track at the right edge, where it meets the next bit's `SDI`.

`Q` returns to `cfgsmux2`'s `Q_HOLD` on a second track that `cfgdff` brings to its left edge: the chain-return track, Metal3 at y = 1.685 um. The architecture offers a second Metal1 track in `cfgdff` or a return drawn in `cfgbit`. In this style Metal1 inside a cell holds the diffusion stubs and the gate pads, so no horizontal Metal1 track can cross a cell, and a return drawn in `cfgbit` would have to land on `Q_HOLD` through the Metal3 tracks that `cfgsmux2` uses for its own nets. A Metal3 track that both cells keep free from `Q_HOLD` to the common edge joins them by abutment, like the chain, and leaves `cfgbit` nothing to draw.

| Signal | `SHIFT` | `LOAD` | Next `Q` |
|---|---|---|---|
| shift | 1 | x | `SDI` |
| load | 0 | 1 | `D` |
| hold | 0 | 0 | `Q` |
| reset | `RESET_B` = 0 | | 0, at once |

The other cells and arrays of the architecture are listed in `signoff/kotile.toml` and stand in `signoff/pending` until they are built.

### Pins

| Pin | Layer | Place |
|---|---|---|
| `SDI`, `D_N` (chain in); `Y_N`, `Q` (chain out) | Metal1 | touch the left and right cell edge on the chain track, y = 1.685 um, 0.26 um wide |
| `Q_HOLD` on `cfgsmux2`, `Q` on `cfgdff` (chain return) | Metal3 | touch the common edge of the two cells on the chain-return track, y = 1.685 um, 0.20 um wide |
| `CLK`, `SHIFT`, `LOAD`, `RESET_B` (slice bus) | Metal3 | full-width stripes at y = 0.455, 0.865, 2.915 and 3.325 um, 0.20 um wide; a cell that uses one labels it, a cell that only passes it carries it unlabelled; the LEF offers a router each pin's first and last 0.96 um and marks the rest `OBS` (`kotile/views/lef.py`), because OpenROAD's pin access on whole stripes took 48 processor-minutes for the routed block |
| `D` | Metal1 | a gate pad at y = 1.685 um, 0.26 x 0.36 um, holding a Via1 landing |
| `VDD`, `VSS` | Metal1 | rails centred on y = 3.78 and y = 0, 0.44 um wide |

## How a cell is drawn

`kotile/template.py` reads the kit's `sg13g2_stdcell` GDS, LEF, layer properties and DRC rule values, checks that `sg13g2_nand2_1`, `sg13g2_dfrbpq_1` and `sg13g2_fill_1` agree on rails, NWell and pSD, and writes `build/template.json`. It also fixes the chain track and the slice-bus tracks, and reports how close each kit cell's Metal1 comes to its sides (design review, DR-7). You run it as `python -m kotile.template --out build/template.json`; `--gds`, `--rules`, `--lyp` and `--lef` name other kit files than those under `$PDK_ROOT`.

`macros/kotile.rb` is the drawing library. A cell is a row of columns on the site grid, x = 0.24 + 0.48 k; each column holds a diffusion contact, a gate or a pin:

| Band | y (um) | Holds |
|---|---|---|
| VSS rail | -0.22 .. 0.22 | Metal1 |
| NMOS Activ | 0.48 .. 1.22 | 0.74 um devices, two contacts a column |
| gate pads | 1.685 | one poly contact a gate, on the chain track's y |
| PMOS Activ | 2.10 .. 3.30 | 1.20 um devices, three contacts a column |
| VDD rail | 3.56 .. 4.00 | Metal1 |

Metal1 holds the rails, the diffusion stubs, the output straps and the gate pads. Metal2 runs vertically in a column and on three horizontal tracks over the diffusion (y = 0.63, 2.80, 3.22). Metal3 holds the slice bus and four local tracks (y = 1.275, 1.685, 2.095, 2.505). The NMOS and PMOS heights follow from the kit: NMOS starts pSD.j (0.30 um) above the neighbours' substrate-tie pSD, and PMOS ends pSD.i (0.30 um) below the row's pSD edge.

`cfgsmux2` puts its seven compound-gate transistors on one Euler path in each network, gates `LOAD_B`, `Q_HOLD`, `SDI`, `SHIFT`, `SHIFT_B`, `D`, `LOAD`. Its two select inverters sit on a strip of their own at the left. `cfgdff` is six NAND strips; with `D_N` on the data input of the classic six-NAND flip-flop, the output latch's second node is `!D_N`, so that node is `Q`, and `RESET_B` presets the first node, which clears `Q`. Each three-input NAND takes `RESET_B` on the gate outside the Metal2 link that joins its PMOS drain to its output strap.

### Room for a rail via stack

A via stack from Metal4 down to either rail fits anywhere over a Kotile cell, so the platform's power grid and the tiler's Metal4 stripes need no exception for Kotile cells. A stack's landings on Metal2 to Metal4 reach 0.145 um from the rail's centre (half a 0.19 um via and a 0.05 um endcap, when the stack turns its endcaps across the rail), and M2.b to M4.b ask 0.21 um beside them (SG13G2 Layout Rules, Metal2 to Metal4), so a cell keeps every Metal2, Metal3 and Metal4 shape 0.355 um from each rail's centre.

| Metal3 track | y (um) | Holds |
|---|---|---|
| 1 | 0.455 | `CLK` stripe |
| 2 | 0.865 | `SHIFT` stripe |
| 3 | 1.275 | local |
| 4 | 1.685 | local; the chain return, at the chain's y |
| 5 | 2.095 | local |
| 6 | 2.505 | local |
| 7 | 2.915 | `LOAD` stripe |
| 8 | 3.325 | `RESET_B` stripe |

The eight tracks stand at the least Metal3 pitch (0.20 um wide, 0.21 um apart) and fill the cell exactly from 0.455 to 3.325 um. A drop from an outer stripe turns its Via2's Metal2 endcaps along the stripe and ends at the via, so its Metal2 reaches only 0.10 um past the via's centre, to 0.355 um from the rail; `RESET_B`'s Via2 in `cfgdff` sits 0.025 um left of its column, 0.215 um clear of the Metal2 link that starts one column to the right. `kotile/template.py` checks these tracks against the kit's rules when it writes the template, and records the clearance as `rail_stack`.

The eight tracks leave no room for a via whose Metal3 is wider than a stripe, so the kit platform's Via3s, which carry 0.21 um of Metal3 across the cut, cannot land inside a bus pin; `lef/kotile_vias.lef` gives routers one that can (Routed block).

`macros/qa/rail_stack.drc` is a KLayout Ruby QA deck that flags any Metal2, Metal3 or Metal4 shape of a cell within that clearance of either rail; `make qa` runs it on every built cell, and `tests/test_rail_stack.py` also on copies with a shape one grid step inside the limit and at it. To run it on one layout: `klayout -b -r macros/qa/rail_stack.drc -rd input=build/gds/CELL.gds -rd template=build/template.json`.

### Chain track QA deck

`macros/qa/chain_track.drc` is a KLayout Ruby QA deck: it flags a chain pin off the chain track or off its cell edge, a missing chain pin, and a slice-bus stripe off its track or short of the cell's full width, compared exactly in database units. `make qa` runs it on every built cell; `tests/test_chain_track.py` also runs it on damaged copies. To run it on one layout: `klayout -b -r macros/qa/chain_track.drc -rd input=build/gds/CELL.gds -rd template=build/template.json`; it prints `chain_track: CELL: N violations` and a line for each.

## Logic and faults

`signoff`'s `logic` check walks the inputs and states of each cell by itself, except where `signoff/kotile.toml` gives a cell its own `vectors`.

| Cell | What `logic` walks |
|---|---|
| `cfgbit` | 27 vectors: reset at either clock level and released in the vector before an edge; shift with `LOAD` high and `SDI` unlike `D`, at both levels; load with `SHIFT` low and `SDI` unlike `D`, at both levels; hold with `SDI` and `D` both unlike `Q`, at both stored levels; `CLK` falls in a vector of its own, so that `arcs` finds no other input's energy in a clock edge |
| `cfgdff`, `cfgsmux2`, `rmux4` | `signoff`'s own walk |
| `rmux8` | `signoff`'s own walk, on a sample of its 2048 input vectors |

With `vectors`, `signoff`'s `arcs` check simulates none of the cell's setup, hold, recovery, removal or pulse widths. So `cfgdff` keeps `signoff`'s own walk, and its constraints stay under `arcs`; `cfgbit`'s are held instead by `tests/test_constraints.py`, which tries every race of its setup, hold, recovery and removal tables at their fastest point at both corners, in decks of its own (`brief:arcs_constraints:cfgbit`).

Each planted fault is a patch in `tests/faults/` that `signoff`'s `faults` check applies to a copy of the project:

| Fault | What it plants | Must fail |
|---|---|---|
| `cfgsmux2_sdi_hold_swap` | `SDI` and `Q_HOLD` exchange gates inside `cfgsmux2`, in layout and schematic alike; every pin stays on its track | `logic:cfgsmux2*` |
| `cfgbit_load_over_shift` | `LOAD` takes priority over `SHIFT` in `cfgbit`'s Verilog model | `logic:cfgbit*` |
| `cfgdff_inner_cut` | the latch's inner node cut in `cfgdff`'s layout | `lvs:cfgdff*` |
| `chain_port_off_track` | a chain pin moved off its track | the QA deck (`make qa`) |
| `rmux4_inputs_swap` | `A0` and `A2` exchange places inside `rmux4`, in layout and schematic alike, with the committed LEF refreshed | `logic:rmux4*` |

The specification's fault "`D` and `SDI` swapped in `cfgsmux2`" cannot be planted in today's `cfgsmux2` with every pin in place: `D`'s pin is the contact of its own gate (column 18), so `D` can reach `SDI`'s gate (column 12) only by moving its pin, and the four local Metal3 tracks between the two columns and the bus drops at columns 14 to 17 leave no route for `SDI` to column 18. `brief:fault:cfgsmux2_d_sdi_swap` holds it open until the multiplexer is redrawn.

## Characterisation

`kotile/characterise/` simulates the netlists that `signoff extract` writes (`build/extracted/CELL.spice`) with ngspice and the kit's models, at both corners of the specification. It writes one deck for each cell and corner from Jinja2 templates, with every table run and the reference run of each constraint search, and runs it as one ngspice process with one thread; a flip-flop's constraint searches then go on in rounds, one more ngspice process each (see Constraints below). The cells and corners are spread over the cores by count (`--jobs`, all cores by default); the rounds of one cell and corner run one after another. The results go to `build/char/CORNER/CELL.json`, the decks and logs to `build/char/run/CORNER/CELL/` (the rounds in `roundNN/`), and `kotile/views/liberty.py` writes the results as `build/lib/kotile_CORNER.lib`.

| Item | How it is taken |
|---|---|
| Thresholds | 50 % for delays, 20 % to 80 % for slews; the input is a straight ramp |
| Delay and slew tables | 3 input slews (0.02, 0.1, 0.4 ns) x 5 loads (0.001, 0.004, 0.01, 0.025, 0.06 pF); each delay is that of the slowest side state that makes the arc sensitive, each slew the largest over those states; for the multiplexers, the states of Side states of the multiplexers below |
| Setup, hold, recovery, removal | 3 x 3 tables at the delay tables' slews (0.02, 0.1 and 0.4 ns on the constrained pin and on `CLK`), searched on the grid that 7 halvings of the bracket of the data edge's offset from the clock edge give (11 for recovery and removal, whose runs take a breakpoint every 8 ps over each race, as `tests/test_constraints.py`'s decks do), the passing end given; each entry takes the side state whose race needs the latest edge (Constraints, below), and a select pin is tried for both levels it stores |
| Pass rule of a race | 10 % push-out: `Q` crosses 50 % no later after the clock edge than 1.1 times its settled clock-to-`Q` delay, taken in a reference run with every data edge at the far end of its bracket, and lies within 10 % of its rail at the end of the window (1.0 ns after the clock at the typical corner, 1.5 ns at the slow); a race whose `Q` must not move (removal) passes while `Q` stays within 10 % of its rail, once below 5 % where the bit held 1 before its clear |
| History of a race | every race starts from the same home state (every input low, `RESET_B` low), then takes its own inputs and stored level, so the charge left on the cell's inner nodes does not depend on the race before it; a release of `RESET_B` races from each history of the clear instead: held since power-up, in a run of its own, and the shortest clear of a bit that ran holding 0 or 1 (Constraints, below) |
| Minimum pulse widths | `CLK` high and low, `RESET_B` low, for both stored levels, at the three slews; the same pass rule, timed from the edge that stores or clears; `RESET_B`'s are searched first, since its races take them |
| Pin capacitance | charge over swing of rising and falling ramps of at most 0.1 ns, the mean over the edges where the pin acts: in a combinational cell, an edge that moves an output; in a flip-flop, with the clear inactive, a clock edge or a data edge that moves the next state while the clock is low, and every edge of the clear |
| Leakage | three states and their mean |
| Energy | rise and fall `internal_power` tables, from the supply less leakage and the load's charge |
| Clock energy | `CLK` pin `internal_power` under five `when` conditions that split every state: the clear active; and with it inactive, each pair of stored level and next state. A rising edge that stores a change is the output arc's energy, so there the rise is a scalar 0. Each condition is measured at one state of it (the first in input order), at the three slews and the lightest load |
| Output `max_capacitance` | 95 % of the load at which the output's largest transition, over every arc, edge and input slew, reaches the inputs' `max_transition` (0.4 ns), interpolated linearly in the tables and rounded down to a femtofarad (`kotile/views/liberty.py`) |

`tests/test_input_capacitance.py` checks the pin capacitances in decks of its own: each input of each cell rises and falls in 0.1 ns from up to eight side states (a flip-flop's with the clear inactive, at both clock and stored levels), and its Liberty rise and fall capacitance must lie within a factor of 1.35 of the largest charge over swing, at both corners. A pin that does not act in a state loads its driver less: in that test's run on the build of the change that added it, an unselected data input of `rmux8` took about 1.6 fF, a selected one 2.7 fF.

### Side states of the multiplexers

Simulating every sensitising state of `rmux8` would mean 128 side states for each data input and 512 for each select, so `rmux4` and `rmux8` name the states that set each arc's worst case (`Multiplexer` in `kotile/characterise/logic.py`):

| Arc | Side states taken |
|---|---|
| data input to `X` | the input selected, every other data input low, and every other data input high |
| select to `X` | the two inputs it chooses between at opposite levels, with every other data input low, high, or at the level of the chosen input on its own side of the select; every level of the other selects |

The unselected inputs reach the path only through the off tri-states on its first-level node and the overlap of the off transmission gates, so all low and all high bound them. The third state of a select arc is the slowest for the first-level select: every tri-state that turns on then swings its inner node and output, and their Miller charge slows the select inverter that they share. Both cells are then screened: one ngspice process runs every state that the rule keeps at 0.4 ns and 0.001 pF, and the table runs simulate, of each arc and output edge, only the state slowest by delay there and, where its transition is more than 2 % larger, the state slowest by transition. `doc/multiplexers.md` gives the study behind both rules and their cost: screened, `rmux4` takes 0.9 and 0.8 core-minutes a corner and `rmux8` 2.1 and 1.5, above the budget's 0.5 and 1.5 (`brief:budget`).

### Constraints

A flip-flop's setup, hold, recovery and removal are searched race by race: a race is a start from which the order of the constrained edge and the rising `CLK` decides the stored bit. Each search narrows the offset of the constrained edge to a cell of 1/128 of its bracket (6 to 19 ps), in rounds: each round is one ngspice process that runs a try of every open search side by side. Every race of every entry is first searched at 0.1 ns on both pins, and each table then holds, of each entry and each level a select pin stores, the race with the greatest limit there: with `SDI` high and `SHIFT` low, a falling `D` or a rising `LOAD` needs its edge earlier than with `SDI` low. `cfgbit` has 132 races and keeps 30; `cfgdff` has 14 and keeps 10.

The recovery and removal of `RESET_B` hold for a clear held since power-up and for the shortest clear of a running bit that `min_pulse_width` allows, provided `RESET_B` lies at its rail 10 ps before the clock starts to rise. They do not cover a clear that is still falling as the clock rises (`brief:constraint_history`); keep the clear's assertion that far ahead of the clock edge.

`doc/constraints.md` gives the search, its noise, its cost and the checks behind it. `tests/test_constraints.py` tries every one of `cfgbit`'s races at its table's fastest point at both corners in decks of its own, and the races of `RESET_B` from each history at other points; it bisects again the setup of a falling `SDI` at two points a corner, the hold of a falling `SHIFT` at two points of the slow corner from two histories, the recovery at one and the removal at four, and lists the races that need more than the table gives (`brief:constraint_history`).

## Views

| View | Writer | What it holds |
|---|---|---|
| `build/lef/CELL.lef` | `kotile/views/lef.py` | size, pins, obstructions, and antenna areas measured on the layout: `ANTENNAGATEAREA` (with `ANTENNAMODEL OXIDE1`) on each input, the GatPoly over Activ of the gates on its net; `ANTENNADIFFAREA` on each output, the Activ outside GatPoly that a contact joins to its net |
| `build/lib/kotile_CORNER.lib` | `kotile/views/liberty.py` | the characterisation; every cell `dont_use` |
| `build/verilog/CELL.v` | `kotile/views/verilog.py` | the model in `cells/` with a `specify` block: path delays at the table point nearest to 0.1 ns and 0.01 pF, and the largest setup, hold, recovery, removal and pulse width of the typical Liberty, each timing check with a notifier that sets `Q` to X |
| `build/cdl/kotile.cdl` | `kotile/views/cdl.py` | one CDL subcircuit of each cell, with its `*.PININFO` line, from the schematics in `cells/`, for the LVS of a block |

`make views-commit` copies `build/lef/`, `build/lib/` and `build/verilog/` to the committed `lef/`, `lib/` and `verilog/`, which `signoff` reads and its `rebuilt` check compares with the ones just built. The CDL is built, not committed.

The clock path of a model names its real data source: `(posedge CLK => (Q : D_N))` in `cfgdff`, and in `cfgbit`, whose next state depends on several inputs, the whole next-state function. No simulator on this machine runs the timing checks: Icarus Verilog 13 applies the path delays and prints "Timing checks are not supported", and Verilator ignores the `specify` block. `tests/test_verilog.py` therefore changes the notifier from the bench to show that `Q` goes to X, and keeps a real setup and pulse-width violation as expected failures (its opening lines say what else was tried).


## Arrays

`kotile/tiler.py` builds an array of abutted cells from a plan in `tiles/`. It places the plan's cells side by side on the site grid, puts a `slice_tap` at each end of the row and wherever the next cell would leave more sites between two ties than the tie distance allows, draws Metal4 `VSS` and `VDD` stripes over every tie with Via1 to Via3 stacks onto the rails, labels the array's pins, and writes four views from the same plan:

| View | File |
|---|---|
| Layout, flattened | `build/gds/NAME.gds` |
| Schematic netlist, written from the plan (never extracted) | `build/schematic/NAME.spice` |
| Verilog model | `build/verilog/NAME.v`, committed as `verilog/NAME.v` |
| LEF abstract, `CLASS BLOCK` | `build/lef/NAME.lef`, committed as `lef/NAME.lef` |

You run it as `python -m kotile.tiler tiles/NAME.toml --out build`; `make layout` runs it for every plan of the `Makefile`'s `ARRAYS`. A plan names the tie cell, the row's cells (`"cfgbit*16"` for sixteen), and the array's pins: the chain's input, each bit's own pins as patterns numbered along the chain (`D{index}`, `Q{index}`), and the slice bus. `tie_gap` may narrow the widest run of sites between ties; the tiler refuses one past the limit.

| Plan item | Rule |
|---|---|
| Tie spacing | at most 2 x 20 um (LU.a, LU.b) less twice the tie's 0.96 um between two ties: 79 sites, so each `cfgbit` (65 sites) has a tie on both sides |
| Power stripes | Metal4, 0.20 um wide, `VSS` left and `VDD` right of each tie's centre, 0.21 um apart (M4.b), each a pin; landings 0.50 x 0.29 um on Metal2 and Metal3, the least area, within the room that every Kotile cell leaves on its rails |
| Chain | a tie passes the chain track through; each bit's `Q` is a Metal1 pin on the chain track of the tie after it, and the chain's input a pin on the first tie's |
| Slice bus | the four stripes run across the whole row; each is a pin, which the LEF offers for 0.96 um at each end of the array, as for a cell |
| Rows | one row a plan; the links between rows, mirrored slices and slice ends come with `chain2x4` |

### `chain16`

`chain16` (`tiles/chain16.toml`) is sixteen `cfgbit`s with seventeen `slice_tap`s, 515.52 x 3.78 um. Its pins are `SDI`, `D0` to `D15`, `Q0` to `Q15` (`Q15` ends the chain), `CLK`, `SHIFT`, `LOAD`, `RESET_B`, `VDD` and `VSS`. `signoff/kotile.toml` signs it off as a cell of its own (`row = false`), with its schematic from `build/schematic/`, and a `vectors` sequence for `logic` of 32 clock cycles: a clear, 16 shifts that fill every bit with a pattern, a load, a hold with every `D` unlike its bit, 14 shifts that move the loaded bits on, and a clear, 1 ns a vector.

The `chain16` bench (`benches/chain16.sp`) shifts a zero and a 32-bit pattern into the extracted `chain16` at 500 MHz (0.1 ns clock ramps), each `Q` loaded with 10 fF, and reads all sixteen `Q`s before every rising clock edge. `benches/chain16.py` runs after the deck: it counts the readings unlike an ideal shift register (`chain16_errors`), runs `verilog/chain16.v` in Icarus on the stimulus that the deck printed, and counts the cycles whose readings differ from the model's (`chain16_model`). A reading outside 10 % of either rail counts as wrong.

| `chain16` | typical | slow |
|---|---|---|
| `chain16_errors` (bits) | 0 | 0 |
| `chain16_model` (cycles) | 0 | 0 |
| `logic`, all 16 `Q`s against `verilog/chain16.v` | 66 vectors agree | 66 vectors agree |
| ngspice time of the bench, one thread | 3.5 min (1.5 with capacitance only) | 3.3 min (1.4) |
| ngspice time of `logic`, one thread | 16 min | 20 min |

These are the figures of `signoff run signoff/kotile.toml` on a `make` build of the working tree that added `chain16`, with `parasitics = "rc"` (wire resistance extracted), 8 cores, with the unit tests running beside it; `drc`, `lvs` (800 devices and 39 ports), `pex`, `lef` and `original` pass for `chain16`, which has no Liberty yet (`signoff` asks none of a block). `make extract` prints the array's extraction time (7 s). The `logic` runs are past the budget's models line (`brief:budget`): every vector costs about 200 time points of some 800 transistors, 2,700 resistors and 12,000 capacitors, even with KLU (`[spice] options` in `signoff/kotile.toml`), which factors this matrix about five times faster than ngspice's default solver.

With resistance, `logic` alone costs about 36 core-minutes, and with everything else CI cannot finish within 60 minutes on 2 cores (`.ci/run` at commit 34dae4f, on 2 cores, was still in `signoff`'s `logic` check after 57 minutes, and was stopped there). `signoff/kotile.toml` therefore signs `chain16` off with its capacitance only (`parasitics = "c"`), in `logic`, `pex` and the bench alike, and `brief:chain16_rc` holds the resistive sign-off open; with capacitance only, `logic` took 7 minutes for both corners on 2 cores. The issue asked for `"rc"`.

## Routed block

`make block` runs OpenROAD-flow-scripts on the kit's `ihp-sg13g2` platform with `flow/config.mk`: a structural top (`flow/kotile_block.v`) that uses every Kotile row cell drawn so far, chained `cfgbit`s among them, beside kit cells, with Kotile's LEF, Liberty and GDS from `build/`. The results land in `build/block/`, and `signoff`'s `routed` check runs the kit's DRC and LVS on its GDS.

| Rule | How the block keeps it |
|---|---|
| Ties within the kit's distance | `flow/tapcell.tcl` places `slice_tap` columns at the tie distance that `build/template.json` holds (LU.a and LU.b, 20 um) |
| No kit cell flush against Kotile edge metal (DR-7) | every Kotile cell, `slice_tap` included, gets one site of placement padding on each side (`flow/padding.tcl`) |
| No decap cell beside a Kotile pin (DR-7) | `FILL_CELLS` holds the kit's fill cells only |
| Power grid unchanged over Kotile cells | the cells leave room for a via stack on either rail (Room for a rail via stack), so the platform's grid drops its stacks over them as over any kit cell |
| A router reaches every bus pin | `lef/kotile_vias.lef` (`kotile/views/vias.py`) defines `KotileVia3_bus`, a Via3 whose Metal3 is no taller than a 0.20 um stripe; the platform's own Via3s carry 0.21 um and break M3.b against the stripe beside, so the router found no access point on `CLK` or `LOAD` without it |

## Shift rate

`benches/shift.sp` is the `shift` bench of `signoff/kotile.toml`, for the specification rows `shift_fmax` (at least 800 MHz) and `shift_kit`. It puts three chained `cfgbit`s beside three chained `sg13g2_sdfrbpq_1` in scan mode in one deck, on the netlists that `signoff extract` writes, each `Q` loaded with 10 fF. Each chain has its own clock, 0.1 ns ramps at a 50 % duty, so one transient run tries one period for each chain. After a reset each chain shifts a zero, the pattern 1 0 1 1 0 0 1 0 and three zeros, and all three `Q`s are read at every rising clock edge: a reading within 10 % of the right rail is right, and a chain passes a period only if all 39 readings are. Two runs try the ends of each chain's bracket (0.4 to 1.68 ns), and eight halvings bring it to 5 ps.

| Corner | `cfgbit` chain | `sg13g2_sdfrbpq_1` chain | `cfgbit` / kit |
|---|---|---|---|
| typical | 1481.5 MHz (675 ps) | 2083.3 MHz (480 ps) | 0.71 |
| slow | 917.4 MHz (1090 ps) | 1273.9 MHz (785 ps) | 0.72 |

These are the figures of `signoff run signoff/kotile.toml` on a `make` build of the working tree that moved the bus tracks (Room for a rail via stack), 8 cores. Before that move, at commit f62c48a, `cfgbit` shifted at 1503.8 and 925.9 MHz; the outer stripes now lie 0.21 um from their neighbours instead of 0.22 um, and the bit is one or two steps of 5 ps slower. `shift_fmax` holds at both corners; the kit's rate, the goal of the shift work, is not reached (`brief:sizing`). At the limit `cfgbit` fails because a falling `Q` is still 0.12 V above ground at the next edge, not because a wrong bit is captured; the kit's chain fails by capturing a wrong bit.

`tests/test_shift_bench.py` runs the deck itself at the typical corner. It replays the bisection, fixes each chain at its found period (which passes) and at one step shorter (which fails), and holds a copy with one expected bit wrong, copies that stop short or lose a figure, to failing. It also predicts each chain's period from its cell's typical Liberty, clock-to-`Q` at 0.1 ns into 10 fF and the next stage's pin, plus the setup of that pin, and requires 0.85 to 1.15 of it: at commit f62c48a it predicted 671.8 ps for `cfgbit` (found 665, a ratio of 0.99) and 458.7 ps for the kit cell (found 480, 1.05); a copy of the Liberty with one cell's delays doubled falls outside.

### Sizing study

`kotile/studies/sizing.py` estimates how fast a redrawn `cfgbit` with stronger devices would shift if it kept today's wiring. A variant is the extracted netlist with chosen devices multiplied (`m`, so their junctions count as many times) and every wiring capacitance as extracted; the study runs the shift bench on it at both corners, measures its `CLK` pin capacitance in a deck of its own, estimates its width (each extra finger of a gate column costs that column and a contact column, 0.96 um), and takes the 24-bit `CLK` spread of the Metal5 spine (section "Slice clock") for its width and capacitance. `python -m kotile.studies.sizing --jobs 4` with its work folder outside the repository and each ngspice pinned to cores 4 to 7, on the build of commit f62c48a, gave:

| Variant | fmax typical (MHz) | fmax slow (MHz) | / kit, typical | / kit, slow | `CLK` capacitance (fF) | Estimated area (um2) | `CLK` spread, 24 bits (ps) |
|---|---|---|---|---|---|---|---|
| as drawn | 1503.8 | 925.9 | 0.72 | 0.73 | 13.6 | 117.9 | 10.9 |
| `Q` and `qs` NANDs x2 | 1639.3 | 1025.6 | 0.79 | 0.81 | 13.6 | 136.1 | 14.0 |
| three-input NANDs' NMOS x2 | 1459.8 | 900.9 | 0.70 | 0.71 | 14.7 | 161.5 | 19.8 |
| every `cfgdff` device x2 | 1851.8 | 1142.9 | 0.89 | 0.90 | 18.2 | 176.0 | 26.4 |
| `cfgdff` x2, multiplexer's compound gate x2 | 1904.8 | 1183.4 | 0.91 | 0.93 | 18.2 | 201.4 | 33.0 |
| `cfgdff` x3, multiplexer x2 | 2061.9 | 1282.0 | 0.99 | 1.01 | 22.8 | 266.7 | 60.2 |
| `cfgdff` x4, multiplexer x2 | 2127.7 | 1333.3 | 1.02 | 1.05 | 27.4 | 324.8 | 91.9 |

The kit's chain ran at 2083.3 and 1273.9 MHz in the same study. Sizing alone reaches the kit's rate only at 2.3 to 2.8 times today's area, and the wider bit then spreads the slice clock past 25 ps; the figures are optimistic, since a wider cell has longer wires. Half of today's `CLK` capacitance is the stripe's coupling to `SHIFT` (6.6 of 13.3 fF in the extraction). So the bit is not resized yet: the layout's wiring, the larger lever, comes first (`brief:sizing`). `tests/test_sizing.py` checks the variant writer, the area rule against a hand count, and the `CLK` capacitance deck against the Liberty's 13.30 fF (13.61 fF, 2.4 % above).

The bench takes about 3 core-minutes a corner (ten runs of about 276 transistors), against the budget's 4 for the whole bench at both corners (plan review, WR-3); `brief:budget` holds the excess.

## Routing multiplexers

`rmux4` and `rmux8` take their data on transistor gates, so that Liberty's fixed pin capacitance and driver-independent delay hold. The first level is a tri-state inverter for each data input, in pairs that share an output node (`l`, `h` in `rmux4`; `l0` to `l3` in `rmux8`) and are chosen by `S0`. Transmission gates pass one node on by `S1`, and in `rmux8` by `S2` after it, and an inverter of two fingers restores `X`. Inverters inside the cell make `s0b`, `s1b` and `s2b`.

| Stage | `rmux4` | `rmux8` |
|---|---|---|
| select inverters | 2 | 3 |
| tri-state inverters | 4, two fingers each | 8, one finger each |
| transmission gates | 2 | 4, then 2 |
| output inverter | two fingers | two fingers |

Every device is 0.64 um NMOS and 1.0 um PMOS. A tri-state finger runs rail, enable, data, output: the data transistor sits at the output, so the node between the two is already at its rail when the data moves. The enable gate is split, its NMOS and PMOS parts taking opposite selects, each with a pad of its own just outside its Activ (y = 1.34 and 2.08 um, Cnt.e clear); the two pads leave room for Gat.b only with Activ narrower than the configuration cells' 0.74 and 1.20 um. `rmux8` keeps one finger a tri-state, because with two it is 48.48 um wide, and a cell wider than twice the tie distance (40 um) breaks LU.a between the taps at its sides: a draw of that variant outside the repository failed `signoff`'s `drc` on LU.a at x = 24.24 um, its middle.

Both cells are drawn in the gate-matrix style of the other cells, with their local nets on all eight Metal3 tracks of the cell (y = 0.455 to 3.325 um, since a routing cell carries no slice bus) and Metal2 drops between them. The first and last columns stay empty, so that any neighbour's edge metal keeps its spacing. Each data input is a gate pad, 0.26 x 0.36 um at y = 1.685 um, on a routing-track x; each select input is a gate pad with its Metal2 drop, which is part of the pin; `X` is the output strap on Metal1. The architecture asks for Metal1 and below only, so that Metal2 tracks pass over a routing cell; these cells do not meet that yet, and their LEF marks their Metal2 and Metal3 as `OBS` (`brief:routing_metal1`).

| Figure | `rmux4` | `sg13g2_mux4_1` | `rmux8` | two `sg13g2_mux4_1` and one `sg13g2_mux2_1` |
|---|---|---|---|---|
| Area (um2) | 96.2 | 38.1 | 125.2 | 94.3 |
| Data to `X`, typical (ps) | 216.8 | 244.6 | 423.0 | 344.7 |
| Data to `X`, slow (ps) | 334.0 | 380.1 | 673.8 | 529.0 |

The areas are the cells' outlines (`lvs` figures of `signoff run signoff/kotile.toml` on the `make` build of commit e45c290, 6 cores; the kit's from its LEF). The delays are the slower edge of the slowest data input at 0.1 ns input slew and 10 fF. For `rmux4` and `sg13g2_mux4_1` they are the `rmux4_kit` bench's figures in that run; the ratio, 0.89 typical and 0.88 slow, meets the specification's `rmux4_delay` (at most 1.0) but not the aim of 0.7 (`brief:routing_speed`). For `rmux8` they are its typical and slow Liberty tables, from the screened run of Side states of the multiplexers, read at that point, and for the kit's pair of levels `sg13g2_mux4_1` into a `sg13g2_mux2_1` input read from the kit's Liberty (its delay and output slew into the `sg13g2_mux2_1` pin, 2.78 and 2.59 fF, then `sg13g2_mux2_1` at that slew into 10 fF). `rmux8` is 1.23 to 1.27 times slower than that pair.

### Bench `rmux4_kit`

`benches/rmux4_kit.sp` is the `rmux4_kit` bench of `signoff/kotile.toml`, for the specification rows `rmux4_delay`, `rmux4_ps` and `rmux4_kit_ps`. It puts the extracted `rmux4` beside the kit's `sg13g2_mux4_1` in one deck, driven by the same sources, with 10 fF on each `X`. One transient run walks the four data inputs: the selects pick an input, which then rises and falls as a 0.1 ns ramp (20 to 80 %) while the other three are held low. `benches/rmux4_kit.py` runs after the deck and takes the slower edge of the slowest input of each cell (`rmux4_ps`, `kit_ps`) and their ratio. It prints no figure when a measurement is missing, failed or outside its 1 ns gap, or when the run stopped short. `tests/test_rmux4_kit_bench.py` holds both cells' delays to their Liberty tables at 0.1 ns and 0.01 pF within 10 % at both corners.

## Slice clock

`slice_l` drives `CLK` onto the slice bus at the slice's left end, and each bit, a `cfgbit` and its `slice_tap` (32.16 um of row), loads it with its Liberty pin capacitance. A 0.20 um Metal3 stripe alone spreads the clock's arrival over 36 ps in 20 bits and 52 ps in 24, against the 25 ps of `slice20_skew` and `macro_skew` (plan review, WR-1). The slice clock is therefore this:

| Part | What it is |
|---|---|
| Spine | Metal5, 1.0 um wide, over the whole slice row at y = 0.12 to 1.12 um in cell coordinates, from `slice_l` to `slice_r`; two slices flipped about a shared VSS rail keep 0.24 um (M5.e) between their spines |
| Joint in each bit | a single-cut Via3 and Via4 stack over each `cfgbit`, placed from the cell's transformed `CLK` pin, with a Metal4 landing 0.20 x 0.72 um along the `CLK` stripe (M4.d), at least 0.24 um from the Metal4 power stripe over the tie column |
| Feed | `slice_l` drives the spine and the stripe together through 2 x 2 cuts at each via level |
| Bit's budget | the bit's `CLK` pin capacitance may reach 29 fF before 24 bits spread over 25 ps |
| Macro LEF | Metal5 `OBS` over every slice row and Metal4 `OBS` at each landing, because the block platform routes on Metal5 |

`kotile/studies/clock_stripe.py` estimates the spread as the first moments (Elmore delays) of a ladder with one segment a bit, solved on the nodes so that the stripe, the spine and their joints may form a mesh. It takes the sign-off extraction's sheet resistance (Magic's default style: 0.088 ohm/sq on Metal3 and Metal5; the kit's tech LEF gives 0.103, Magic's high corner), the bit's width from the LEF and its `CLK` capacitance from the typical Liberty. You run it as `python -m kotile.studies.clock_stripe`. Its table, on the committed views at commit 54ca7d4:

| `CLK` distribution | R a bit (ohm) | Spread, 20 bits (ps) | Spread, 24 bits (ps) | Largest `CLK` pin capacitance for 25 ps over 24 bits (fF) |
|---|---|---|---|---|
| Metal3 0.20 um, left end (the cells as drawn) | 14.15 | 36.0 | 52.3 | 6.3 |
| Metal3 0.40 um, left end | 7.08 | 18.1 | 26.3 | 12.6 |
| Metal3 0.60 um, left end | 4.72 | 12.1 | 17.6 | 19.0 |
| Metal3 0.20 um, fed at its middle by a spine | 14.15 | 8.5 | 12.5 | 26.7 |
| **Metal5 1 um spine joined in every bit** | 2.36 | 7.4 | 10.7 | 35.3 |
| Metal5 2 um spine joined in every bit | 1.29 | 4.1 | 5.9 | 67.1 |
| TopMetal1 1.64 um spine joined in every bit | 0.34 | 1.1 | 1.6 | 259.4 |

A stripe of 0.39 um or wider needs 0.24 um to `SHIFT` and pushes into the room kept for a via stack onto VSS; the middle feed needs a spine anyway and spreads more than a spine joined in every bit; TopMetal1 is the kit's vertical layer and carries the platform's power grid. A joint of 18 ohm in every bit moves the spread by under 0.1 ps.

The Elmore spread is an estimate, not a bound: the design review of this change (`doc/design_review.rst`, CS-4) found a fast edge behind a resistive driver spreading 4 to 19 % more. The budget above therefore takes the spine's 10.7 ps with 20 % added, 12.8 ps, and the bit's capacitance that keeps that within 25 ps. `tests/test_clock_stripe.py` holds the study to a hand calculation of a three-segment ladder and to ngspice on the 24-segment stripe: for a 2 ns ramp ngspice spreads 52.28 ps, Elmore's figure, and for 100 ps and 10 ps ramps 46.8 and 42.0 ps. The tiler draws the spine (`brief:clock_spine`), and the `slice20` bench measures the drawn slice with resistance.

## Budget

CI must finish within 60 minutes on a machine with 2 cores. The project keeps 10 % margin and counts the stages that run on one core: the whole run holds at most 54 wall-minutes on 2 cores. The budget below holds 96 core-minutes with at most 6 of them on one core, which take (96 - 6) / 2 + 6 = 51 wall-minutes on 2 cores, inside the 54. The architecture's table adds up to 119 core-minutes; the project's budget keeps every check and corner (second review of the plan, SR-3, and its review, RC-4 and RC-5):

| Stage | Core-minutes |
|---|---|
| Set-up, template, layout, extraction, tiler, views, databook, unit tests | 6 |
| Characterisation of the leaf cells | 10 |
| Characterisation of the macro, on a cut netlist of about 150 transistors | 4 |
| OpenROAD block, run beside the drawn checks of the leaf cells | 6 |
| `signoff` drawn checks | 20 |
| `signoff` models checks; `chain16` keeps at least 32 cycles, `chain2x4` at least 25 | 20 |
| Benches; `macro_path` holds the configuration for one clock cycle | 22 |
| Fault trials | 8 |
| **Total** | **96** |

`.ci/run` prints the minutes of each stage; `brief:budget` stays open until every stage is built and the measured run is within the budget.

| `.ci/run` at commit 806fd96, clean clone | set-up | layout | characterise | views | block | test | total |
|---|---|---|---|---|---|---|---|
| 8 cores | 0.1 | 1.4 | 8.6 | 0.0 | 2.3 | 4.5 | 16 min |
| 2 cores (`taskset -c 0,1`) | 0.0 | 1.3 | 11.1 | 0.0 | 2.9 | 7.9 | 23 min |

| `.ci/run`, clean clone | set-up | layout | characterise | views | block | test | total |
|---|---|---|---|---|---|---|---|
| commit 2242cac, 6 cores (`taskset -c 0-5`) | 0.1 | 1.4 | 21.2 | 0.0 | 2.2 | 4.4 | 29 min |
| commit 7765fc6, 2 cores (`taskset -c 6,7`) | 0.1 | 1.4 | 23.8 | 0.0 | 2.8 | 8.4 | 36 min |

The two runs overlapped in time on one 8-core machine. Between the two commits only the `Makefile`'s virtual-environment stamp and the README differ.

| `.ci/run`, clean clone | set-up | layout | characterise | views | block | test | total |
|---|---|---|---|---|---|---|---|
| commit 54ca7d4, 2 cores (`taskset -c 0,1`) | 0.0 | 1.1 | 17.4 | 0.0 | 2.1 | 7.8 | 28 min |
| commit 389db4c, 2 cores (`taskset -c 0,1`) | 0.1 | 1.0 | 17.5 | 0.0 | 2.0 | 12.8 | 33 min |
| commit 1ed7a54, 6 cores (`taskset -c 2-7`) | 0.0 | 1.1 | 15.3 | 0.0 | 1.7 | 9.9 | 28 min |

The last two overlapped in time on one 8-core machine. After 54ca7d4, the test stage holds the `shift` bench (about 3 core-minutes a corner) and its own tests.

## Repository

| Folder | Holds |
|---|---|
| `macros/` | the drawing library `kotile.rb`, one Ruby macro per leaf cell, and the QA decks `qa/chain_track.drc` and `qa/rail_stack.drc` |
| `cells/` | schematics (`CELL.spice`, transistor netlists written directly) and Verilog models (`CELL.v`) |
| `kotile/` | Python: `template.py`, `tiler.py`, `characterise/`, `views/lef.py`, `views/liberty.py`, `views/verilog.py` |
| `tiles/` | the tiler's plans, one for each array |
| `benches/` | ngspice decks of `signoff`'s benches, and `chain16.py`, which runs after the `chain16` deck |
| `flow/` | the OpenROAD block: top, SDC, `config.mk`, the tapcell and padding scripts, `block.mk` |
| `signoff/` | `kotile.toml`, the locked `kotile.limits.toml`, and `pending` |
| `lef/`, `lib/`, `verilog/` | committed views; `make views-commit` refreshes them from `build/`, and `signoff`'s `rebuilt` check compares the two |
| `doc/` | `user_guide.md`, the guide for block designers; `multiplexers.md`, how the routing multiplexers are characterised; `constraints.md`, how the flip-flops' constraints are searched; and `design_review.rst`, the design-review table |
| `tests/` | unit tests; `cases/` holds inputs written here, `faults/` planted-bug patches that `signoff`'s `faults` check applies to a copy (no test uses files taken from elsewhere yet, so there is no `fixtures/`) |
