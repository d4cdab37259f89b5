* Trim sweep: free-running frequency over codes 0 to 31

.param start = 2u
.param settle = 200n
.param periods = 8
.param window = 280n
.param dwell = {settle + window}
.param sim_end = {start + 32 * dwell}
.csparam start = {start}
.csparam settle = {settle}
.csparam periods = {periods}
.csparam dwell = {dwell}
.csparam sim_end = {sim_end}
.csparam supply = {vdd}

.include benches/body_channel.spice
.include benches/drivers.spice
.include benches/ring_fixture.spice

* trim logic's input gate
xlogic_gate vdd 0 vco_out vco_clk bench_inverter
clogic_gate vco_clk 0 2f

* code counter, one code per dwell from start
Vbit0 drive0 0 pulse(0 {vdd} {start + dwell} 1n 1n {dwell - 1n} {2 * dwell})
Vbit1 drive1 0 pulse(0 {vdd} {start + 2 * dwell} 1n 1n {2 * dwell - 1n} {4 * dwell})
Vbit2 drive2 0 pulse(0 {vdd} {start + 4 * dwell} 1n 1n {4 * dwell - 1n} {8 * dwell})
Vbit3 drive3 0 pulse(0 {vdd} {start + 8 * dwell} 1n 1n {8 * dwell - 1n} {16 * dwell})
Vbit4 drive4 0 pulse(0 {vdd} {start + 16 * dwell} 1n 1n {16 * dwell - 1n} {32 * dwell})
xbit0 vdd 0 drive0 trim0 bench_buffer
xbit1 vdd 0 drive1 trim1 bench_buffer
xbit2 vdd 0 drive2 trim2 bench_buffer
xbit3 vdd 0 drive3 trim3 bench_buffer
xbit4 vdd 0 drive4 trim4 bench_buffer

.control
set num_threads=1
option klu
save v(xrx.xvco.ring1)
tran 0.1n $&sim_end 0 0.3n

* a fixed count of periods from settle after each code change
* We time the ring node, not vco_out, with steps of at most 0.3 ns. Interpolating the buffer's sharp edge
* scattered each edge by about 50 ps, and 0.5 ns steps moved the ring's own period by up to 0.04 %.
* A count that runs into the next code reads as 0 MHz, so it shows up as a falling step.
let half = supply / 2
let last_edge = periods + 1
let freq = vector(32)
let code = 0
while code < 32
  let from = start + code * dwell + settle
  meas tran first when v(xrx.xvco.ring1)=$&half rise=1 from=$&from
  meas tran last when v(xrx.xvco.ring1)=$&half rise=$&last_edge from=$&from
  let freq[code] = periods / (last - first) / 1e6
  if last > from - settle + dwell
    let freq[code] = 0
  end
  let this = freq[code]
  echo "code $&code: $&this MHz"
  let code = code + 1
end

let falling = 0
let largest = 0
let code = 1
while code < 32
  let step = freq[code] - freq[code - 1]
  if step <= 0
    let falling = falling + 1
  end
  if step > largest
    let largest = step
  end
  let code = code + 1
end
let f16 = freq[16]
echo "falling_steps = $&falling"
echo "max_step_mhz = $&largest"
echo "f_untrimmed_mhz = $&f16"
rusage time
.endc
.end
