* Bias start-up from fast and slow supply ramps, with the bias's real loads
.include benches/body_channel.spice
.include benches/drivers.spice

.param ramp = 10u
.param start_level = {vdd}
Vsupply supply 0 pwl(0 {start_level} {ramp} {vdd})
Rsupply supply vdd 1

* the limiter at rest, AC-coupled to a silent channel
Vsource tx 0 dc 0
Xchannel tx rx_in 0 body_channel
Xlimiter vdd 0 vdd rx_in lim hunil_limiter

* bias under test, its supply current sensed on its own pin
Vsense vdd vdd_bias 0
Xbias vdd_bias 0 vdd nbias pbias hunil_bias

* real loads: the VCO's reference and trim mirrors, and the comparator's tail
Xregen vdd 0 vdd lim ref hunil_regenerator
Xvco vdd 0 vdd lim nbias 0 0 0 0 0 vco hunil_vco
Xvco_load vdd 0 vco vco_b bench_inverter
Vlevel level 0 dc 0.3
Rinp level inp 1k
Rinn level inn 1k
Vclk clk_src 0 dc {vdd}
Rclk clk_src clk_in 100
Xclk vdd 0 clk_in clk bench_inverter
Xcomparator vdd 0 inp inn clk pbias decision hunil_comparator

* probe mirrors, one unit copy of each bias line
Xprobe_n drain_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe_n vdd drain_n 0
Xprobe_p drain_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vprobe_p drain_p 0 0

.save i(vsense) i(vprobe_n) i(vprobe_p) v(vdd)

* the running state, near the tt operating point, as a guess for the expected operating point only
* It is independent of the start-up circuit, so a bias that never starts cannot match it.
.nodeset v(xbias.gate)=0.48 v(xbias.loop)=1.03 v(xbias.mirror)=1.2 v(xbias.sum)=1.03 v(nbias)=0.88 v(pbias)=0.43

.control
set num_threads=1

* expected currents: the operating point on the running state at full supply
op
let expected_supply = i(vsense)
let expected_n = i(vprobe_n)
let expected_p = i(vprobe_p)
alterparam start_level = 0
reset

* reference: a slow 10 us ramp, settled for 4 us more
tran 1n 14u
meas tran ref_supply avg i(vsense) from=13.5u to=14u > /dev/null
meas tran ref_n avg i(vprobe_n) from=13.5u to=14u > /dev/null
meas tran ref_p avg i(vprobe_p) from=13.5u to=14u > /dev/null

* fast and medium ramps, read 3.5 us after the supply starts
alterparam ramp = 10n
reset
tran 1n 4u
meas tran fast_supply avg i(vsense) from=3.5u to=4u > /dev/null
meas tran fast_n avg i(vprobe_n) from=3.5u to=4u > /dev/null
meas tran fast_p avg i(vprobe_p) from=3.5u to=4u > /dev/null
meas tran fast_edge find v(vdd) at=5n > /dev/null

alterparam ramp = 1u
reset
tran 1n 4u
meas tran medium_supply avg i(vsense) from=3.5u to=4u > /dev/null
meas tran medium_n avg i(vprobe_n) from=3.5u to=4u > /dev/null
meas tran medium_p avg i(vprobe_p) from=3.5u to=4u > /dev/null
meas tran medium_edge find v(vdd) at=5n > /dev/null

let errors = vector(9)
let errors[0] = abs(tran2.fast_supply / tran1.ref_supply - 1)
let errors[1] = abs(tran2.fast_n / tran1.ref_n - 1)
let errors[2] = abs(tran2.fast_p / tran1.ref_p - 1)
let errors[3] = abs(medium_supply / tran1.ref_supply - 1)
let errors[4] = abs(medium_n / tran1.ref_n - 1)
let errors[5] = abs(medium_p / tran1.ref_p - 1)
let errors[6] = abs(tran1.ref_supply / op1.expected_supply - 1)
let errors[7] = abs(tran1.ref_n / op1.expected_n - 1)
let errors[8] = abs(tran1.ref_p / op1.expected_p - 1)
let reference_ua = tran1.ref_n * 1e6
let expected_ua = op1.expected_n * 1e6
echo "nbias copy: expected $&expected_ua uA, slow ramp $&reference_ua uA"
let worst = 100 * vecmax(errors)
let first_edge = tran2.fast_edge
echo "supply 5 ns into the ramp: fast $&first_edge V, medium $&medium_edge V"
echo "error_pct = $&worst"
rusage time
.endc
.end
