* Kotile rmux4 bench: data-to-X delay of rmux4 beside sg13g2_mux4_1
*
* Both cells share one set of data and select sources, and each X carries 10 fF. The run walks the
* four data inputs in turn, A0 to A3: the selects move to pick the input, one gap later the input
* rises, and one gap after that it falls, as straight ramps of 0.1 ns (20-80 %). The three other data
* inputs are held low throughout, so X rests low whenever the selects move. Held high instead, they
* moved no delay of either cell by more than 5 ps at the typical corner. Each edge is measured from
* 50 % of the input to 50 % of each cell's X, both crossings searched from the start of that edge,
* and ngspice prints it as CELL_aK_EDGE = SECONDS (rmux4 or kit, K 0 to 3, rise or fall). Before the
* measurements the deck prints its time on one thread, where the run ended against where it should
* have, and the gap.
*
* benches/rmux4_kit.py runs after the deck: it takes the slower edge of the slowest input of each cell
* (rmux4_ps and kit_ps, in ps) and their ratio, and prints no figure when a measurement is missing,
* failed, garbled or outside its gap, or the run stopped short.
*
* signoff supplies the models, the temperature, vdd and the extracted netlists in place of the includes
* below; tests/test_rmux4_kit_bench.py keeps the includes, at their full paths, and adds the kit's model lines.

.include ../build/extracted/rmux4.spice
.include ../build/extracted/sg13g2_mux4_1.spice
.csparam supply = {vdd}

* Set the 0-100 % ramp of a 0.1 ns (20-80 %) edge, and the quiet time after each edge
.param ramp = {0.1n / 0.6}
.param gap = 1n
.csparam ramp = {ramp}
.csparam gap = {gap}

* Supply
vvdd vdd 0 {vdd}

* Pick input K from 3K gaps on
vs0 s0 0 pwl(0 0 {3*gap - ramp/2} 0 {3*gap + ramp/2} {vdd} {6*gap - ramp/2} {vdd} {6*gap + ramp/2} 0
+ {9*gap - ramp/2} 0 {9*gap + ramp/2} {vdd})
vs1 s1 0 pwl(0 0 {6*gap - ramp/2} 0 {6*gap + ramp/2} {vdd})

* Raise input K through 50 % at (3K + 1) gaps, and drop it at (3K + 2) gaps
va0 a0 0 pwl(0 0 {1*gap - ramp/2} 0 {1*gap + ramp/2} {vdd} {2*gap - ramp/2} {vdd} {2*gap + ramp/2} 0)
va1 a1 0 pwl(0 0 {4*gap - ramp/2} 0 {4*gap + ramp/2} {vdd} {5*gap - ramp/2} {vdd} {5*gap + ramp/2} 0)
va2 a2 0 pwl(0 0 {7*gap - ramp/2} 0 {7*gap + ramp/2} {vdd} {8*gap - ramp/2} {vdd} {8*gap + ramp/2} 0)
va3 a3 0 pwl(0 0 {10*gap - ramp/2} 0 {10*gap + ramp/2} {vdd} {11*gap - ramp/2} {vdd} {11*gap + ramp/2} 0)

* Cells
xrmux4 a0 a1 a2 a3 s0 s1 x_rmux4 vdd 0 rmux4
xkit x_kit a0 a1 a2 a3 s0 s1 vdd 0 sg13g2_mux4_1
cx_rmux4 x_rmux4 0 10f
cx_kit x_kit 0 10f

* With ngspice's own charge tolerance and 10 ps steps, every delay lies within 0.4 ps of a run at
* reltol=1e-5, chgtol=1e-17 and 1 ps steps
.option method=gear reltol=1e-3

.control
set num_threads=1
save v(a0) v(a1) v(a2) v(a3) v(x_rmux4) v(x_kit)
setplot const
let half = supply / 2
let step = 10e-12
let stop = 12 * gap
let at = 0

* Run the whole walk, with no step longer than step
tran $&step $&stop 0 $&step
rusage all
let last = time[length(time) - 1]
echo "rmux4_kit: the run ended at $&last s of $&stop s"
echo "rmux4_kit: gap $&gap s"

* Measure each data edge into each X
foreach k 0 1 2 3
  let at = (3 * $k + 1) * gap - ramp / 2
  foreach cell rmux4 kit
    meas tran {$cell}_a{$k}_rise trig v(a{$k}) val=$&half rise=1 td=$&at targ v(x_{$cell}) val=$&half rise=1 td=$&at
  end
  let at = (3 * $k + 2) * gap - ramp / 2
  foreach cell rmux4 kit
    meas tran {$cell}_a{$k}_fall trig v(a{$k}) val=$&half fall=1 td=$&at targ v(x_{$cell}) val=$&half fall=1 td=$&at
  end
end
quit
.endc
.end
