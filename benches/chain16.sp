* Kotile chain16 bench: a 32-bit pattern shifted through the extracted chain at 500 MHz
*
* chain16 is extracted with resistance. After a reset, SHIFT is high and LOAD and every D low; the clock
* runs at 2 ns, straight ramps of 0.1 ns (20-80 %) at a 50 % duty, and SDI moves 0.3 ns after each
* rising clock edge. SDI carries a zero and the 32-bit pattern below, so the pattern's first seventeen
* bits pass all sixteen stages and leave at Q15 while the rest shift in behind them. Every Q carries
* 10 fF. All sixteen Qs are read as each rising clock ramp starts, from the first edge to the one after
* the last bit, and printed.
*
* benches/chain16.py runs after the deck: it turns each reading into a bit (within 10 % of a rail) or
* none, counts the readings unlike those of an ideal shift register (errors), runs the Verilog model
* of chain16 in Icarus on the same stimulus, and counts the cycles whose readings differ from the
* model's (model_mismatches). The deck prints the stimulus it used, so the script reads it from here.
*
* signoff supplies the models, the temperature, vdd and the extracted netlist in place of the include
* below; tests/test_chain16_bench.py keeps the include, at its full path, and adds the kit's model lines.

.include ../build/extracted/chain16.spice
.csparam supply = {vdd}

* Supply and reset
vvdd vdd 0 {vdd}
vreset reset_b 0 pwl(0 0 0.2n 0 0.367n {vdd})
vshift shift 0 pwl(0 0 0.2n 0 0.367n {vdd})

* Clock and data, written by the control block
vclk clk 0 pulse(0 0 0 1n 1n 1n 4n)
vsdi sdi 0 pwl(0 0)

xchain sdi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk shift 0 reset_b
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 chain16
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

* KLU factors the resistive extraction's matrix about five times faster than the default solver
.option method=gear reltol=1e-3 klu

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
setplot const

* Set the stimulus, in s; ngspice takes no time step longer than step, and the readings fall in quiet time
let period = 2e-9
let ramp = 0.1e-9 / 0.6
let first = 0.8e-9
let hold = 0.3e-9
let step = 100e-12
* A zero and the 32-bit pattern
compose bits values 0 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0 0 1 1 0 1 0 0 1 1 1 1 0 1 0 0 1
echo "chain16: stimulus period $&period s, bits $&bits"
let j = 0
let at = 0
let k = 0
let n = 0
let level = 0

* Write the clock: first rising 50 % crossing at first
let clock = vector(7)
let clock[0] = 0
let clock[1] = supply
let clock[2] = first - ramp / 2
let clock[3] = ramp
let clock[4] = ramp
let clock[5] = period / 2 - ramp
let clock[6] = period
alter @vclk[pulse] = clock

* Write the data: bit j moves hold after rising edge j - 1
let data = vector(4 * length(bits) - 2)
let data[0] = 0
let data[1] = bits[0] * supply
let j = 1
while j lt length(bits)
  let at = first + (j - 1) * period + hold
  let data[4 * j - 2] = at - ramp / 2
  let data[4 * j - 1] = bits[j - 1] * supply
  let data[4 * j] = at + ramp / 2
  let data[4 * j + 1] = bits[j] * supply
  let j = j + 1
end
alter @vsdi[pwl] = data

* Run past the reading before the edge after the last bit
let stop = first + length(bits) * period
tran $&step $&stop 0 $&step
rusage all
let last = time[length(time) - 1]
if last lt stop * (1 - 1e-9)
  echo "chain16: the run stopped at $&last s, short of $&stop s"
end

* Read every Q as each rising clock ramp starts; edge k stores bit k
let k = 0
while k le length(bits)
  let at = first + k * period - ramp / 2
  if at le last
    let n = floor(mean(time lt at) * length(time) + 0.5)
    foreach stage 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q = v(q{$stage})
      let level = q[n - 1] + (q[n] - q[n - 1]) * (at - time[n - 1]) / (time[n] - time[n - 1])
      echo "chain16: before edge $&k, Q$stage reads $&level V"
    end
  end
  let k = k + 1
end
echo "chain16: supply $&supply V"
quit
.endc
.end
