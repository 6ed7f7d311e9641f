Design review
=============

This table lists the faults found in the reviews of the Kotile architecture.
Each row gives the failing case, its severity, the fix that the Kotile
architecture now carries, and the test or run that covers it today. Where the
part that covers a row is not built yet, the row says so, and
``signoff/pending`` holds a ``brief:`` row for it.

First review of the plan
------------------------

These rows are those of "Design review of the Kotile plan", held on the plan
before any design work. It covered three kinds of failure: ordinary operation;
limits, errors and mode changes; budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ``signoff``'s ``logic`` check re-simulates every listed array.
       ``macro4x4`` (about 7,000 transistors) with 300 vectors takes 89 to
       187 min a corner, past the 30 min ngspice limit, and ``chain16`` and
       ``slice20`` cost 10 to 29 min a corner outside the budget. The two
       ``logic`` faults rerun every cell.
     - blocks the mission
     - ``chain16`` and ``chain2x4`` get short ``vectors`` sequences, so they
       are still compared with their Verilog. ``slice20`` and ``macro4x4``
       name their bench as the stand-in. Each fault names its cell.
     - Not built yet (``chain16`` and ``chain2x4`` vectors; ``slice20`` and
       ``macro4x4`` stand-ins). The fault entries that exist name their cell.
   * - DR-2
     - The budget rows add to 125 to 145 core-minutes, over 60 min on 2
       cores, before several stages are counted. Constraint tables of 5 x 5
       by bisection would take hours.
     - breaks a requirement
     - The budget is in core-minutes, at most 110 for 2 cores. Delay tables
       are 5 loads x 3 slews, constraints 2 x 2, one ngspice process per
       cell and corner. ``.ci/run`` prints the minutes of each stage.
     - ``.ci/run`` prints the minutes of each stage (built). The
       characterisation budget is not built yet.
   * - DR-3
     - A macro path limit of 1000 ps cannot be met at ss: four tiles mean
       four multiplexers at 335 to 410 ps each with a tile-length track.
     - breaks a requirement
     - The limit is per switch crossed, at most 400 ps at every corner.
     - Not built yet (``macro_path`` bench). The limit is locked as
       ``macro_path_per_switch``, at most 400 ps.
   * - DR-4
     - While the chain shifts, two ``rtbuf`` on one track can drive against
       each other for whole cycles (0.12 to 0.37 mA, the node at 24 to 30 %
       of VDD). After reset, tracks driven only by ``rtbuf`` float and the
       inputs on them draw crowbar current.
     - costs margin
     - ``rtbuf`` gains an ``OE`` input, driven from one macro pin that you
       hold low during reset and configuration. The keeper ``rkeep`` holds
       each such track.
     - Not built yet (``rtbuf``, ``rkeep``, ``contention`` bench).
   * - DR-5
     - Characterisation wrote ``lib/`` in place, so the committed and the
       rebuilt Liberty were one file and ``rebuilt`` failed or found nothing
       built.
     - blocks CI
     - Every generated view goes to ``build/``. ``rebuilt`` compares
       ``lib/``, ``lef/`` and ``verilog/`` with their copies in ``build/``.
       Only a developer target refreshes the committed copies.
     - ``signoff`` ``rebuilt`` compares ``lef/`` with ``build/lef/`` (built).
       ``lib/`` and ``verilog/`` are not built yet.
   * - DR-6
     - A slice got VDD only at ``slice_l`` and VSS only at ``slice_r``, over
       153 ohm of Metal1 rail; a 1 GHz clock bus of 190 fF lifts VSS by
       about 31 mV on average and bounces it on every edge.
     - costs margin
     - The tiler draws Metal4 VDD and VSS stripes over every tie column, with
       via stacks to both rails. Arrays are extracted with resistance.
     - Not built yet (tiler power stripes, ``slice20`` bounce figure).
   * - DR-7
     - In the routed block, kit cells can land flush against Kotile edge
       metal: ``sg13g2_decap_4`` (Metal1 0.13 um inside its side) and
       ``sg13g2_and2_1`` (0.105 um) against M1.b 0.18 um. Per-cell DRC and
       ``abutment`` pass while the block fails.
     - breaks a requirement
     - The block's ``FILL_CELLS`` holds kit fill cells only, and every Kotile
       cell with side metal, ``slice_tap`` included, gets one site of
       padding on each side. The template reports the side clearance of
       kit cells.
     - ``kotile/template.py`` reports the side clearance of every kit cell
       (built; today's least is 0.105 um, ``sg13g2_and2_1``, left side).
       Block padding, ``FILL_CELLS`` and the ``routed`` check are not built
       yet.
   * - DR-8
     - Nothing shifts the chain at transistor level through a slice end, the
       end-column link or a mirrored slice. If the model and the bitstream
       number a mirrored slice the wrong way, LVS and ``macro_path`` still
       pass and the bits land in the wrong tiles.
     - breaks a requirement
     - New array ``chain2x4`` (two 4-bit slices, the second mirrored, built
       by the macro's code path) is shifted by ``logic`` against its
       Verilog. A unit test traces the chain through the extracted
       ``macro4x4`` against the bitstream writer's order.
     - Not built yet (``chain2x4``, ``tests/test_bit_order.py``).
   * - DR-9
     - Extraction with capacitance only makes every ``CLK`` pin of
       ``slice20`` one node, so skew and its Elmore cross-check read 0 ps.
       With resistance the bus is about 176 ohm and 190 fF, about 12 to
       17 ps, and more in the macro's longer slices.
     - breaks a requirement
     - ``parasitics = "rc"`` for ``slice20``, ``chain2x4`` and ``macro4x4``.
       The cross-check fails when the bus has no resistance, and the skew
       limit also bounds the macro's longest slice. Wiring is typical at
       every corner.
     - Not built yet (``parasitics = "rc"`` for the arrays, Elmore
       cross-check).
   * - DR-10
     - A ``shift_fmax`` of 1000 MHz at ss cannot be met: a six-NAND chain
       fails at 0.8 ns unloaded and at 1.0 ns with the 10 fF that a tile
       puts on each ``Q``, a load the bench left out.
     - costs margin
     - The ``shift`` and ``chain16`` benches load each ``Q`` with 10 fF. The
       limit is 800 MHz at every corner; beating the kit's scan flip-flop
       stays a goal.
     - Not built yet (``shift`` bench). The limit is locked as
       ``shift_fmax``, at least 800 MHz.
   * - DR-11
     - A tile of at most 450 transistors holds about 6 bits at 52 transistors
       a bit beside its routing cells (about 96), not 8.
     - costs margin
     - A tile holds 6 configuration bits: two for ``rmux4``, three for
       ``rmux8``, one for ``rtbuf``.
     - Not built yet (tile plan test).

Second review of the plan
-------------------------

A later review read the Kotile architecture again and found three more
faults. They were found by reading the plan; nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The chain input's hold time is stated and checked by no view.
       ``CLK_IN`` passes four inverters and the bus before it clocks the
       first ``cfgbit``, while the chain input goes straight to that bit's
       multiplexer. With the clock 200 ps after ``CLK_IN`` and 60 ps through
       the multiplexer, a user flip-flop that changes the chain input 100 ps
       after the ``CLK_IN`` edge reaches ``D_N`` at 160 ps, before the
       clock: the first bit takes the next value and the configuration lands
       one place off. The tiler writes LEF and Verilog for the macro but no
       Liberty, so OpenROAD sees no hold check.
     - breaks a requirement
     - The macro gets a Liberty view with setup and hold of the chain input,
       ``SHIFT_IN`` and ``LOAD_IN`` against ``CLK_IN``, and the chain output
       delay, at both corners. The OpenROAD block uses it.
     - Not built yet (``brief:macro_liberty``).
   * - SR-2
     - Nothing states what drives each configuration bit's ``D`` in the
       macro. A ``LOAD_IN`` pulse with ``SHIFT_IN`` low clears the
       configuration if ``D`` is tied low, overwrites it with track levels
       if ``D`` is wired to a track, and makes it unknown if ``D`` is open.
       Layout, schematic and model come from one plan, so they agree and no
       check notices.
     - breaks a requirement
     - The tile plan (``tiles/NAME.toml``) states every bit's ``D`` source,
       and an open ``D`` is an error of the tile plan test. In a tile, each
       bit's ``D`` reads back the routing track that its switch drives, so a
       ``LOAD_IN`` pulse captures the track levels and the chain shifts them
       out. ``chain2x4``'s vectors get one ``LOAD`` cycle with ``D`` wired
       the same way.
     - Not built yet (``brief:tile_d_source``).
   * - SR-3
     - The budget rows of the Kotile architecture, section Budgets, add to
       119 core-minutes (8 + 12 + 6 + 25 + 30 + 30 + 8) against its own
       limit of about 110; two cores for 60 minutes give 120. The dependent
       stages (template, layout, extraction, characterisation, block) and
       one thread per ngspice run leave cores idle, so the real run would
       miss 60 minutes.
     - breaks a requirement
     - The project's budget (README, section Budget) holds 110
       core-minutes. ``macro_path`` holds the configuration for one clock
       cycle instead of four (10 to 6 core-minutes), and the ``chain16`` and
       ``chain2x4`` ``logic`` vectors are shorter (30 to 25 core-minutes).
       Every check and corner is kept.
     - ``.ci/run`` prints the minutes of each stage. The stages are not all
       built yet (``brief:budget``).

The second review's fixes change the plan, so the project records them here
and in the README. A design reviewer's report on those changes follows in
section "Review of the changes".

Review of the changes
---------------------

Not held yet.
