* Ring at a fixed starving current: frequency at codes 0 and 31 from an ideal reference

.param iref = 20u
.param scale = 1
.param switch_at = 3u
.param sim_end = 4.1u
.csparam switch_at = {switch_at}
.csparam sim_end = {sim_end}
.csparam supply = {vdd}
.csparam iref = {iref}

.include benches/body_channel.spice
.include benches/drivers.spice

* supply
Vramp vsupply 0 pwl(0 0 200n {vdd})
Rsupply vsupply vdd 0.2

* reference: an ideal current into a copy of the bias's nbias diode
* This stands in for hunil_bias while the ring is characterised and never goes into the IP.
Iref vdd nbias {iref * scale}
Xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw_nbias nbias 0 10f

* the receiver's blocks around the ring, on a silent channel
Vtx tx 0 0
xchannel tx rx_in 0 body_channel
xlimiter vdd 0 vdd rx_in lim hunil_limiter
xregen vdd 0 vdd lim ref hunil_regenerator
xvco vdd 0 vdd lim nbias trim4 trim3 trim2 trim1 trim0 vco_out hunil_vco
xpd vdd 0 vco_out ref up dn hunil_phase_detector
xfilter 0 up dn up_f dn_f hunil_filter
cw_lim lim 0 15f
cw_ref ref 0 8f
cw_vco vco_out 0 12f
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
save v(xvco.ring1)
let half = supply / 2
let low_from = switch_at - 0.8u
let high_from = switch_at + 0.3u

* two currents, the second 30 % higher, for the ring's slope against current
tran 0.1n $&sim_end 0 0.3n
meas tran low_first when v(xvco.ring1)=$&half rise=1 from=$&low_from
meas tran low_last when v(xvco.ring1)=$&half rise=21 from=$&low_from
meas tran high_first when v(xvco.ring1)=$&half rise=1 from=$&high_from
meas tran high_last when v(xvco.ring1)=$&half rise=21 from=$&high_from
alterparam scale = 1.3
reset
tran 0.1n $&sim_end 0 0.3n
meas tran low_first when v(xvco.ring1)=$&half rise=1 from=$&low_from
meas tran low_last when v(xvco.ring1)=$&half rise=21 from=$&low_from
meas tran high_first when v(xvco.ring1)=$&half rise=1 from=$&high_from
meas tran high_last when v(xvco.ring1)=$&half rise=21 from=$&high_from

let f0_mhz = 20 / (tran1.low_last - tran1.low_first) / 1e6
let f31_mhz = 20 / (tran1.high_last - tran1.high_first) / 1e6
let f0_high_mhz = 20 / (tran2.low_last - tran2.low_first) / 1e6
let f31_high_mhz = 20 / (tran2.high_last - tran2.high_first) / 1e6

* frequency per microamp at code 0, and the exponent of f against current
let iref_ua = iref * 1e6
let code0_mhz_per_ua = f0_mhz / iref_ua
let exponent = ln(f0_high_mhz / f0_mhz) / ln(1.3)
let ratio = f31_mhz / f0_mhz
echo "iref_ua = $&iref_ua"
echo "f_code0_mhz = $&f0_mhz"
echo "f_code31_mhz = $&f31_mhz"
echo "f_code0_high_mhz = $&f0_high_mhz"
echo "f_code31_high_mhz = $&f31_high_mhz"
echo "ratio = $&ratio"
echo "code0_mhz_per_ua = $&code0_mhz_per_ua"
echo "exponent = $&exponent"
rusage time
.endc
.end
