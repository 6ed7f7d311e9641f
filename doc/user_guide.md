# Kotile user guide for block designers

Kotile's row cells stand in the rows of a placed and routed block on IHP SG13G2 beside the kit's own cells. Each one is 3.78 um high on the kit's `CoreSite` (0.48 x 3.78 um, defined in the kit's cell LEF) and carries no well or substrate ties. The configuration cells bring their chain pins and four full-width slice-bus stripes to their sides; the routing multiplexers keep their metal off their sides. Six cells exist today:

| Cell | What it is | Size (um, `SIZE` in `lef/CELL.lef`) |
|---|---|---|
| `slice_tap` | substrate tie under `VSS`, NWell tie under `VDD`; carries the chain track and the four slice-bus stripes across | 0.96 x 3.78 |
| `cfgsmux2` | scan multiplexer with inverted output | 11.04 x 3.78 |
| `cfgdff` | rising-edge D-type with inverted data input and active-low asynchronous reset | 20.16 x 3.78 |
| `cfgbit` | configuration bit: `cfgsmux2` butted to `cfgdff` | 31.20 x 3.78 |
| `rmux4` | 4:1 routing multiplexer | 25.44 x 3.78 |
| `rmux8` | 8:1 routing multiplexer | 33.12 x 3.78 |

This guide tells you how to use them with OpenROAD-flow-scripts (ORFS) on the kit's `ihp-sg13g2` platform, and what any other flow must do the same way. `flow/` holds Kotile's own routed block, `kotile_block`, which uses every row cell; the settings quoted below are its settings.

## 1. Cells and pins

Coordinates are in um from the cell origin, as in `lef/CELL.lef`. The chain track is Metal1 at y = 1.685 um, 0.26 um wide; the chain-return track is Metal3 at y = 1.685 um, 0.20 um wide; the slice bus is four Metal3 stripes 0.20 um wide at y = 0.455 (`CLK`), 0.865 (`SHIFT`), 2.915 (`LOAD`) and 3.325 um (`RESET_B`) (`build/template.json`, `chain`, `chain_return` and `bus`). A cell labels the stripes it uses as pins and carries the others unlabelled, as `OBS` in its LEF. Functions of outputs are those of the Liberty files; functions of inputs follow `cells/CELL.v` and `kotile/characterise/cells.py`.

Every cell has the same supplies:

| Pin | Direction | Function | Layer and place |
|---|---|---|---|
| `VDD` | inout, `USE POWER` | supply, 1.2 V typical | Metal1 rail, full width, y 3.56 to 4.00 (centred on the top edge) |
| `VSS` | inout, `USE GROUND` | ground | Metal1 rail, full width, y -0.22 to 0.22 (centred on the bottom edge) |

A slice-bus pin is a stripe across the whole cell, but its LEF offers a router only the first and last 0.96 um, with the rest as `OBS` on the same net: OpenROAD's pin access tries every track along a pin, and on full-width stripes it took 48 processor-minutes for the 50 cells of Kotile's routed block, against about 1 with the ends alone. Connect to the stripe at either end, or anywhere on it by abutment.

The Verilog models in `cells/` and `verilog/` have no supply ports; ORFS joins `VDD` and `VSS` by name (`add_global_connection` in the platform's `pdn.tcl`).

### `cfgbit`

| Pin | Direction | Function | Layer and place |
|---|---|---|---|
| `SDI` | input | shift data: `Q` takes `SDI` at a rising `CLK` while `SHIFT` is 1 | Metal1 on the chain track at the left edge, x 0 to 0.405, y 1.555 to 1.815; Metal2 x 0.16 to 0.36, y 1.53 to 2.25 |
| `D` | input | load data: `Q` takes `D` at a rising `CLK` while `SHIFT` is 0 and `LOAD` is 1 | Metal1 gate pad, x 8.75 to 9.01, y 1.505 to 1.865 |
| `SHIFT` | input | selects `SDI`; takes priority over `LOAD` | Metal3 stripe, full width, y 0.765 to 0.965; the LEF pin is its first and last 0.96 um, `OBS` between |
| `LOAD` | input | selects `D` while `SHIFT` is 0; with both low `Q` holds | Metal3 stripe, full width, y 2.815 to 3.015; the LEF pin is its first and last 0.96 um, `OBS` between |
| `CLK` | input, `clock : true` | stores on the rising edge | Metal3 stripe, full width, y 0.355 to 0.555; the LEF pin is its first and last 0.96 um, `OBS` between |
| `RESET_B` | input | active low, asynchronous: clears `Q` at once | Metal3 stripe, full width, y 3.225 to 3.425; the LEF pin is its first and last 0.96 um, `OBS` between |
| `Q` | output | `IQ` of `ff (IQ,IQN)`: `next_state : "(SHIFT&SDI)\|(!SHIFT&LOAD&D)\|(!SHIFT&!LOAD&IQ)"`, `clocked_on : "CLK"`, `clear : "!RESET_B"` | Metal1 on the chain track at the right edge, x 30.835 to 31.20, y 1.555 to 1.815 |

### `cfgsmux2`

| Pin | Direction | Function | Layer and place |
|---|---|---|---|
| `SDI` | input | passed to `Y_N`, inverted, while `SHIFT` is 1 | Metal1 on the chain track at the left edge, x 0 to 0.405, y 1.555 to 1.815; Metal2 x 0.16 to 0.36, y 1.53 to 2.25 |
| `D` | input | passed while `SHIFT` is 0 and `LOAD` is 1 | Metal1 gate pad, x 8.75 to 9.01, y 1.505 to 1.865 |
| `Q_HOLD` | input | passed while `SHIFT` and `LOAD` are 0; join it to the `cfgdff`'s `Q` | Metal3 on the chain-return track, x 4.895 to 11.04 (touches the right edge), y 1.585 to 1.785 |
| `SHIFT` | input | select, priority over `LOAD` | Metal3 stripe, full width, y 0.765 to 0.965; the LEF pin is its first and last 0.96 um, `OBS` between |
| `LOAD` | input | select | Metal3 stripe, full width, y 2.815 to 3.015; the LEF pin is its first and last 0.96 um, `OBS` between |
| `Y_N` | output | `!((SHIFT&SDI)\|(!SHIFT&LOAD&D)\|(!SHIFT&!LOAD&Q_HOLD))` | Metal1 on the chain track at the right edge, x 10.635 to 11.04, y 1.555 to 1.815; Metal2 x 10.68 to 10.88, y 1.53 to 2.25 |
| (none) | | `CLK` and `RESET_B` stripes pass through unlabelled | Metal3 `OBS`, full width, y 0.355 to 0.555 and 3.225 to 3.425 |

### `cfgdff`

| Pin | Direction | Function | Layer and place |
|---|---|---|---|
| `D_N` | input | inverted data: `Q` takes `!D_N` at a rising `CLK`; join it to a `cfgsmux2`'s `Y_N` | Metal1 on the chain track at the left edge, x 0 to 0.405, y 1.555 to 1.815; Metal2 x 0.16 to 0.36, y 1.12 to 1.84 |
| `CLK` | input, `clock : true` | stores on the rising edge | Metal3 stripe, full width, y 0.355 to 0.555; the LEF pin is its first and last 0.96 um, `OBS` between |
| `RESET_B` | input | active low, asynchronous: clears `Q` at once | Metal3 stripe, full width, y 3.225 to 3.425; the LEF pin is its first and last 0.96 um, `OBS` between |
| `Q` | output | `IQ` of `ff (IQ,IQN)`: `next_state : "!D_N"`, `clocked_on : "CLK"`, `clear : "!RESET_B"` | Metal1 on the chain track at the right edge, x 19.795 to 20.16, y 1.555 to 1.815; Metal3 on the chain-return track, x 0 to 18.145 (touches the left edge), y 1.585 to 1.785 |
| (none) | | `SHIFT` and `LOAD` stripes pass through unlabelled | Metal3 `OBS`, full width, y 0.765 to 0.965 and 2.815 to 3.015 |

### `rmux4`

| Pin | Direction | Function | Layer and place |
|---|---|---|---|
| `A0`, `A1`, `A2`, `A3` | input | data, passed to `X` as `S1 S0` number them | Metal1 gate pads 0.26 x 0.36 um, y 1.505 to 1.865, x from 3.95 (`A0`), 11.63 (`A1`), 7.79 (`A2`), 15.47 (`A3`) |
| `S0` | input | first-level select | Metal1 gate pad x 1.07 to 1.33, y 1.505 to 1.865; Metal2 x 1.10 to 1.30, y 1.54 to 2.26 |
| `S1` | input | second-level select | Metal1 gate pad x 22.19 to 22.45, y 1.505 to 1.865; Metal2 x 22.22 to 22.42, y 0.72 to 2.26 |
| `X` | output | `(S1&((S0&A3)\|(!S0&A2)))\|(!S1&((S0&A1)\|(!S0&A0)))` | Metal1 strap x 23.655 to 23.865, y 0.50 to 3.27 |
| (none) | | local nets | Metal1, Metal2 and Metal3 `OBS` |

### `rmux8`

| Pin | Direction | Function | Layer and place |
|---|---|---|---|
| `A0` to `A7` | input | data, passed to `X` as `S2 S1 S0` number them | Metal1 gate pads 0.26 x 0.36 um, y 1.505 to 1.865, x from 3.95, 4.91, 7.79, 8.75, 11.63, 12.59, 15.47 and 16.43 (`A0` to `A7`) |
| `S0` | input | first-level select | Metal1 gate pad x 1.07 to 1.33, y 1.505 to 1.865; Metal2 x 1.10 to 1.30, y 0.72 to 2.26 |
| `S1` | input | second-level select | Metal1 gate pad x 22.19 to 22.45, y 1.505 to 1.865; Metal2 x 22.22 to 22.42, y 0.72 to 2.26 |
| `S2` | input | third-level select | Metal1 gate pad x 29.87 to 30.13, y 1.505 to 1.865; Metal2 x 29.90 to 30.10, y 0.72 to 2.26 |
| `X` | output | the input that `S2 S1 S0` number | Metal1 strap x 31.335 to 31.545, y 0.50 to 3.27 |
| (none) | | local nets | Metal1, Metal2 and Metal3 `OBS` |

Each data pad holds a Via1 landing on a routing-track x (0.24 + 0.48 k um). The multiplexers' local nets use Metal2 and Metal3 inside their outlines, so your router cannot cross them on those layers; leave routing over them to Metal4 and above.

### `slice_tap`

| Pin | Direction | Function | Layer and place |
|---|---|---|---|
| `VDD`, `VSS` | inout | ties: NWell to `VDD`, substrate to `VSS` | Metal1 rails as above |
| (none) | | chain track and the four slice-bus stripes pass through unlabelled | Metal1 `OBS` x 0 to 0.96, y 1.555 to 1.815; Metal3 `OBS` full width at the four bus heights |

`slice_tap` has no logic: its Verilog model is an empty module, and its Liberty cell has no pins and carries `dont_touch` and `dont_use`.

## 2. Views

| View | File | Where it comes from |
|---|---|---|
| Abstract | `lef/CELL.lef` | committed; written by `kotile/views/lef.py` from the layout |
| Liberty, typical | `lib/kotile_typ_1p20V_25C.lib` | committed; written by `kotile/views/liberty.py` from the characterisation |
| Liberty, slow | `lib/kotile_slow_1p08V_125C.lib` | committed; as above |
| Verilog | `verilog/CELL.v` | committed; `cells/CELL.v` with a `specify` block taken from the typical Liberty (`kotile/views/verilog.py`) |
| Layout | `build/gds/CELL.gds` | built, not committed: `make layout` draws it (it builds `build/template.json` first) |
| CDL for block LVS | `build/cdl/kotile.cdl` | built by `kotile/views/cdl.py`: one subcircuit of each cell with a `.PININFO` line, generated from `cells/` |
| Template | `build/template.json` | built by `make template`; `flow/tapcell.tcl` reads the tie distance from it |

`make views-commit` copies `build/lef/`, `build/lib/` and `build/verilog/` to the committed folders. Kotile's own block reads the `build/` copies.

For LVS of your block, give your LVS deck the kit's CDL and `build/cdl/kotile.cdl` together. In ORFS, `CDL_FILE` names the master netlists that `write_cdl -masters` reads and that ORFS joins to the block's netlist; the platform sets it to the kit's `sg13g2_stdcell.cdl` alone, and Kotile's own block does not set it.

### Corners

Kotile is characterised at exactly the corners of `signoff/kotile.limits.toml`:

| Corner | Process | VDD | Temperature | Liberty |
|---|---|---|---|---|
| `typ_1p20V_25C` | tt | 1.2 V | 25 C | `lib/kotile_typ_1p20V_25C.lib` |
| `slow_1p08V_125C` | ss | 1.08 V | 125 C | `lib/kotile_slow_1p08V_125C.lib` |

There is no fast corner. The platform has a fast list (`FAST_LIB_FILES`, the kit's `sg13g2_stdcell_fast_1p32V_m40C.lib`), but Kotile has no Liberty for it, so you cannot run hold checks at a fast corner on a block with Kotile cells.

## 3. Reading order

Read the files in this order:

1. the kit's tech LEF (`sg13g2_tech.lef`);
2. the kit's cell LEF (`sg13g2_stdcell.lef`), which defines `CoreSite`;
3. Kotile's via, `lef/kotile_vias.lef`;
4. Kotile's LEF, every cell, `slice_tap` included.

`lef/kotile_vias.lef` defines one via, `KotileVia3_bus`, from Metal3 to Metal4, whose Metal3 is 0.20 um across, as tall as a slice-bus stripe. Each of the kit platform's Via3 definitions carries 0.21 um of Metal3 across its cut, which bulges out of a stripe into the 0.21 um space beside it, so without this via a router finds no access point on a bus pin (OpenROAD: `[ERROR DRT-0073] No access point for bit_1/CLK (cfgbit)`). The via is not `DEFAULT`; the router takes it for pin access only.

A Kotile LEF read before the kit's cell LEF names a site that does not exist yet; OpenROAD then prints `[WARNING ODB-0186] macro cfgbit references unknown site CoreSite`. In plain OpenROAD:

```tcl
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $kotile/lef/kotile_vias.lef
foreach cell {slice_tap cfgsmux2 cfgdff cfgbit rmux4 rmux8} {
  read_lef $kotile/lef/$cell.lef
}
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $kotile/lib/kotile_typ_1p20V_25C.lib
```

In ORFS, list Kotile's files in these variables; the flow reads `TECH_LEF`, then `SC_LEF`, then `ADDITIONAL_LEFS`, so the order is right:

| View | Variable | Note |
|---|---|---|
| LEF | `ADDITIONAL_LEFS` | read after the platform's LEFs; `kotile_vias.lef` first |
| Liberty | `ADDITIONAL_LIBS` and `ADDITIONAL_TYP_LIBS` | the platform builds `LIB_FILES` from its typical list, which takes `ADDITIONAL_TYP_LIBS`, not `ADDITIONAL_LIBS` (`flow/config.mk`); set both to the typical Liberty |
| Liberty, slow | `ADDITIONAL_SLOW_LIBS` | only if you define corners; Kotile's own block reads the typical Liberty only |
| GDS | `ADDITIONAL_GDS` | merged with the kit's GDS at the final step |

## 4. Instantiation and `dont_use`

Every Kotile cell is marked `dont_use` in its Liberty, so synthesis and repair never pick one. You instantiate each Kotile cell by hand in structural Verilog, as `flow/kotile_block.v` does; synthesis keeps the instances as library cells. You do not instantiate `slice_tap`: the tapcell script places it (section 6).

In ORFS, also list the cells in `DONT_USE_CELLS`, as `flow/config.mk` does; ORFS passes that list to Yosys and to OpenROAD's placement, repair, clock-tree and global-routing steps:

```make
export DONT_USE_CELLS += $(KOTILE_CELLS)
```

Two chained `cfgbit`s: the first bit's `Q` feeds the second bit's `SDI`, and the slice-bus nets go to every bit.

```verilog
wire [1:0] bit_q;

cfgbit bit_0 (.SDI(chain_in), .D(data[0]), .SHIFT(SHIFT), .LOAD(LOAD),
              .CLK(CLK), .RESET_B(RESET_B), .Q(bit_q[0]));
cfgbit bit_1 (.SDI(bit_q[0]), .D(data[1]), .SHIFT(SHIFT), .LOAD(LOAD),
              .CLK(CLK), .RESET_B(RESET_B), .Q(bit_q[1]));
```

In a placed block the padding of section 5 keeps the two bits apart, so the router joins `Q` to `SDI`; the chain does not join by abutment there. To build a bit from its parts, join the `cfgsmux2`'s `Y_N` to the `cfgdff`'s `D_N` and the `cfgdff`'s `Q` back to the `cfgsmux2`'s `Q_HOLD` (`hold_mux` and `hold_flop` in `flow/kotile_block.v`).

## 5. Placement padding

Padding is a property of the library. In a placed block, every Kotile cell, `slice_tap` included, needs one site (0.48 um) of placement padding on each side.

Why:

- **Nets join across a flush edge.** The chain pins and the four slice-bus stripes touch the cell edges, and `slice_tap` carries them across. Two Kotile cells placed flush therefore join nets that must stay apart: a `cfgbit`, a `slice_tap` and another `cfgbit` placed flush in that order join the first bit's `Q` to the second bit's `SDI` net on the tap's Metal1 chain track. `check_placement` sees no overlap there, so only the padding check of this section stops it.
- **Kit cells break M1.b.** Kotile edge Metal1 beside a kit cell whose Metal1 comes closer than 0.18 um (M1.b) to its side at that height breaks M1.b. `build/template.json` (`side_clearance`) lists, for each kit cell, how close its off-rail Metal1 comes to each side. For example `sg13g2_a22oi_1` holds `A1` 0.17 um from its left side and `A2` 0.16 um from its right side, both across the chain track's height (the kit's cell LEF), so it breaks M1.b on either side of any Kotile cell.

How, in ORFS:

- `flow/padding.tcl` takes every Kotile master named in `KOTILE_CELLS`, fails when the LEF lacks one, and runs `set_placement_padding -masters $masters -left 1 -right 1`. OpenROAD keeps padding in memory only, so ORFS must run the script in every step that legalises placement.
- `flow/padding_check.tcl` runs before filling. It compares every padded cell with every cell whose height overlaps its row, and stops the flow with `padding: N pairs closer than one site: ...` when a cell stands closer than one site to a padded Kotile cell. On success it prints `padding: every padded cell keeps one site from its neighbours`.

| ORFS hook | Script | Runs before |
|---|---|---|
| `TAPCELL_TCL` | `flow/tapcell.tcl` | (replaces the platform's tapcell script at floorplan; section 6) |
| `PRE_DETAIL_PLACE_TCL` | `flow/padding.tcl` | detailed placement |
| `PRE_REPAIR_TIMING_POST_PLACE_TCL` | `flow/padding.tcl` | timing repair after placement |
| `PRE_CTS_TCL` | `flow/padding.tcl` | clock-tree synthesis |
| `PRE_GLOBAL_ROUTE_TCL` | `flow/padding.tcl` | global routing and its repair |
| `PRE_FILLCELL_TCL` | `flow/padding_check.tcl` | fill-cell insertion |

In another flow, give your placer the same per-master padding of one site left and right for every Kotile cell, keep it through every step that moves or adds cells, and check the placement before filling.

## 6. Taps

The kit has no tap or well-tie cells (the platform's `config.mk`: "There are no Endcap and Welltie cells in this PDK"; its own `tapcell.tcl` runs `cut_rows` only), and Kotile cells carry no ties. `slice_tap` therefore ties every row of your block, kit cells included.

`flow/tapcell.tcl` reads the tie distance from `build/template.json` (`tie.distance`, the least of LU.a and LU.b: 20.0 um) and the tap width from `slice_tap`'s LEF (0.96 um), then:

| Figure | Rule | Value |
|---|---|---|
| tap pitch along a row | 2 x tie distance - tap width | 39.04 um |
| `tapcell -distance` | half the pitch: `tapcell` puts a tap every 2 x `-distance` along a row and staggers neighbouring rows by `-distance` | 19.52 um |

It runs `tapcell -tapcell_master slice_tap -distance 19.52` at floorplan, prints the distance it read and the number of taps placed, and fails when none is placed. It needs `KOTILE_TEMPLATE` set to the template and the Tcl package `json` (tcllib) in OpenROAD's Tcl. The padding of section 5 applies to `slice_tap` too.

In another flow, place `slice_tap` columns at most 39.04 um apart along each row, staggered by 19.52 um between neighbouring rows.

## 7. Fill

Fill with the kit's fill cells only:

```make
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
```

The platform's default list holds `sg13g2_decap_4` and `sg13g2_decap_8`. Their `VDD` and `VSS` Metal1 reaches off the rails to 0.13 um (`decap_4`) and 0.155 um (`decap_8`) from their sides (`build/template.json`, `side_clearance`), so a decap cell in a padding site breaks M1.b beside Kotile pins. The fill cells hold their rails only, so they may stand flush against a Kotile cell.

## 8. Pin access and power grid

Set via-in-pin to Metal3:

```make
export VIA_IN_PIN_MIN_LAYER = Metal3
export VIA_IN_PIN_MAX_LAYER = Metal3
```

The slice-bus stripes are 0.20 um wide at 0.21 um spacing (`CLK` y 0.355 to 0.555 beside `SHIFT` y 0.765 to 0.965, `LOAD` y 2.815 to 3.015 beside `RESET_B` y 3.225 to 3.425, in the LEF), so a via whose enclosure bulges out of its stripe breaks M3.b (`flow/config.mk`). ORFS passes these settings to global and detailed routing.

The platform's power grid (its `pdn.tcl`) drops via stacks from its TopMetal1 stripes onto every Metal1 rail they cross, and it may do so over a Kotile cell: every Kotile cell keeps its Metal2, Metal3 and Metal4 0.355 um from each rail's centre, which leaves a stack's landings (0.145 um from the centre) their 0.21 um space. You need no setting for it. A grid of your own that lands stacks with landings taller than 0.29 um on the rails does not fit, and neither does anything you route on Metal2 to Metal4 along a rail inside a Kotile cell's outline; the LEF's `OBS` shows the cell's own metal.

## 9. ORFS settings at a glance

Kotile's tapcell and padding scripts read two variables of their own, `KOTILE_CELLS` and `KOTILE_TEMPLATE`.

| Variable | Value in Kotile's block (`flow/config.mk`) | Why |
|---|---|---|
| `PLATFORM` | `ihp-sg13g2` | the kit's platform |
| `KOTILE_CELLS` | `slice_tap cfgsmux2 cfgdff cfgbit rmux4 rmux8` (passed by `flow/block.mk`) | the cells to pad and keep out of synthesis |
| `KOTILE_TEMPLATE` | `build/template.json` | tie distance for `flow/tapcell.tcl` |
| `ADDITIONAL_LEFS` | `build/lef/kotile_vias.lef`, then `build/lef/CELL.lef` for each cell | section 3 |
| `ADDITIONAL_GDS` | `build/gds/CELL.gds` for each cell | section 3 |
| `ADDITIONAL_LIBS` | `build/lib/kotile_typ_1p20V_25C.lib` | section 3 |
| `ADDITIONAL_TYP_LIBS` | `$(ADDITIONAL_LIBS)` | the platform reads its typical list |
| `DONT_USE_CELLS` | `+= $(KOTILE_CELLS)` | section 4 |
| `TAPCELL_TCL` | `flow/tapcell.tcl` | section 6 |
| `PRE_DETAIL_PLACE_TCL`, `PRE_REPAIR_TIMING_POST_PLACE_TCL`, `PRE_CTS_TCL`, `PRE_GLOBAL_ROUTE_TCL` | `flow/padding.tcl` | section 5 |
| `PRE_FILLCELL_TCL` | `flow/padding_check.tcl` | section 5 |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8` | section 7 |
| `VIA_IN_PIN_MIN_LAYER`, `VIA_IN_PIN_MAX_LAYER` | `Metal3` | section 8 |

These belong to Kotile's block and not to the library; choose your own:

| Variable | Value in Kotile's block |
|---|---|
| `DESIGN_NAME` | `kotile_block` |
| `VERILOG_FILES`, `SDC_FILE` | `flow/kotile_block.v`, `flow/kotile_block.sdc` |
| `DIE_AREA`, `CORE_AREA` | `0 0 140 140`, `20 20 120 120` |
| `PLACE_DENSITY` | `0.35` |
| `GPL_TIMING_DRIVEN`, `GPL_ROUTABILITY_DRIVEN` | `0`, `0` |

## 10. Timing, power and antenna views

| View | What you get | Where it comes from |
|---|---|---|
| Antenna data in the LEF | `ANTENNAGATEAREA` (with `ANTENNAMODEL OXIDE1`) on every input, `ANTENNADIFFAREA` on every output, in um2, one line for each layer of the pin's port, as the kit's LEF writes them | measured on the layout by `kotile/views/lef.py`: the gate area of the gates on the pin's net, and the diffusion that a contact joins to it |
| Output `max_capacitance` | the largest load at which the output's transition stays within the inputs' `max_transition` (0.4 ns) at every input slew, with 5 % to spare, at each corner | `kotile/views/liberty.py`, from the transition tables |
| `CLK` pin energy | `internal_power` groups on `CLK` of `cfgdff` and `cfgbit` with `when` conditions, so a clock edge that leaves `Q` unchanged, as in a configured macro whose chain is idle, costs energy in a power report | the characterisation, section "Characterisation" of the README |
| Verilog timing checks | `$setuphold`, `$recrem` and `$width` with a notifier; a violation sets `Q` to X until the next clock edge or reset decides it | `kotile/views/verilog.py` |

Your router's antenna check reads the LEF's gate and diffusion areas as it reads the kit's; Kotile gives no `ANTENNAPARTIAL` or `ANTENNAMAXAREACAR` lines.

The outputs' `max_capacitance` in the committed Liberty files, written by `make views-commit` on the `make` build of commit 5929bc9 (0.06 pF is the largest load of the tables):

| Output | Typical | Slow |
|---|---|---|
| `cfgbit` `Q` | 0.049 pF | 0.022 pF |
| `cfgdff` `Q` | 0.054 pF | 0.027 pF |
| `cfgsmux2` `Y_N` | 0.020 pF | 0.009 pF |
| `rmux4` `X` | 0.060 pF | 0.060 pF |
| `rmux8` `X` | 0.060 pF | 0.060 pF |

`tests/test_max_capacitance.py` simulates each of these outputs at its `max_capacitance` and a 0.4 ns input ramp in decks of its own, and finds every transition within 0.4 ns. The slow corner's limits are the ones to design to: a `cfgbit`'s `Q` drives the next bit's `SDI`, whose capacitance the Liberty gives, and the wire between them, within 0.022 pF.

Power tools weight each `when` group by the probability of its state. The five conditions of the clock pin split every state once: the clear active (`!RESET_B`); and with `RESET_B` high, `Q` high or low with the next state equal to `Q` (the edge stores nothing) or unlike it (the edge stores a change, whose energy is in `Q`'s `rising_edge` arc, so the `CLK` group's rise is a scalar 0).

No simulator on this machine runs the timing checks. Icarus Verilog applies the path delays but prints "Timing checks are not supported" and never changes the notifier; Verilator ignores the `specify` block. To see a violation as X, run the models in a simulator that runs Verilog timing checks.
