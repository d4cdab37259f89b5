* Trim reach: free-running frequency at codes 0 and 31

.param switch_at = 3u
.param sim_end = 4.1u
.csparam switch_at = {switch_at}
.csparam sim_end = {sim_end}
.csparam supply = {vdd}

.include benches/body_channel.spice
.include benches/drivers.spice
.include benches/ring_fixture.spice

* trim logic's input gate
xlogic_gate vdd 0 vco_out vco_clk bench_inverter
clogic_gate vco_clk 0 2f

* code 0, then all bits at once to code 31
Vcode code_src 0 pwl(0 0 {switch_at} 0 {switch_at + 1n} {vdd})
xbuf4 vdd 0 code_src trim4 bench_buffer
xbuf3 vdd 0 code_src trim3 bench_buffer
xbuf2 vdd 0 code_src trim2 bench_buffer
xbuf1 vdd 0 code_src trim1 bench_buffer
xbuf0 vdd 0 code_src trim0 bench_buffer

.control
set num_threads=1
option klu
save v(xrx.xvco.ring1)
tran 0.1n $&sim_end 0 0.3n
let half = supply / 2

* 20 periods of the ring node at each code
* The limiter's bias settles about 1.5 us after the ramp, and the ring within 0.2 us of a code step.
* vco_out's sharp edge interpolates badly between time steps, so we time the starved ring node.
let low_from = switch_at - 0.8u
meas tran low_first when v(xrx.xvco.ring1)=$&half rise=1 from=$&low_from
meas tran low_last when v(xrx.xvco.ring1)=$&half rise=21 from=$&low_from
let f_code0_mhz = 20 / (low_last - low_first) / 1e6

let high_from = switch_at + 0.3u
meas tran high_first when v(xrx.xvco.ring1)=$&half rise=1 from=$&high_from
meas tran high_last when v(xrx.xvco.ring1)=$&half rise=21 from=$&high_from
let f_code31_mhz = 20 / (high_last - high_first) / 1e6

echo "f_code0_mhz = $&f_code0_mhz"
echo "f_code31_mhz = $&f_code31_mhz"
rusage time
.endc
.end
