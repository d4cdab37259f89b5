* Phase detector and filter for the chip-level model: level, skew, reset widths and time constant
* At 50 MHz, ref leads the ring by 2 ns in case a and 4 ns in case d, and trails it by 2 ns in case b and
* 4 ns in case e. Each pair on one side gives the level free of skew, and a and b then give the skew between
* the up and dn pulses with ref leading and with the ring leading. Case c is one long ref pulse with no ring
* edge, a step on up through the detector's own buffer, for the filter's time constant.

.include benches/drivers.spice

.param lead = 2n
.param period = 20n
.csparam lead = {lead}
.csparam period = {period}
.csparam half = {vdd / 2}

.subckt pd_case vdd vss ref_src vco_src clk pbias up dn up_f dn_f
rref ref_src ref_in 100
xref vdd vss ref_in ref bench_buffer
rvco vco_src vco_in 100
xvco vdd vss vco_in vco bench_buffer
xpd vdd vss vco ref up dn hunil_phase_detector
xfilter vss up dn up_f dn_f hunil_filter
xcomp vdd vss up_f dn_f clk pbias decision hunil_comparator
cdecision decision vss 5f
.ends pd_case

* supply and the comparators' tail bias
Vdd vdd_src 0 pwl(0 0 20n {vdd})
Rdd vdd_src vdd 0.2
xbias vdd 0 vdd nbias pbias hunil_bias
cnbias nbias 0 20f
Vclk clk 0 0

* a: ref ahead
Vref_a ref_a 0 pulse(0 {vdd} 40n 0.2n 0.2n {period / 2 - 0.2n} {period})
Vvco_a vco_a 0 pulse(0 {vdd} {40n + lead} 0.2n 0.2n {period / 2 - 0.2n} {period})
xlead vdd 0 ref_a vco_a clk pbias up_a dn_a up_fa dn_fa pd_case

* b: ring ahead
Vref_b ref_b 0 pulse(0 {vdd} {40n + lead} 0.2n 0.2n {period / 2 - 0.2n} {period})
Vvco_b vco_b 0 pulse(0 {vdd} 40n 0.2n 0.2n {period / 2 - 0.2n} {period})
xlag vdd 0 ref_b vco_b clk pbias up_b dn_b up_fb dn_fb pd_case

* d: ref further ahead
Vref_d ref_d 0 pulse(0 {vdd} 40n 0.2n 0.2n {period / 2 - 0.2n} {period})
Vvco_d vco_d 0 pulse(0 {vdd} {40n + 2 * lead} 0.2n 0.2n {period / 2 - 0.2n} {period})
xlead_far vdd 0 ref_d vco_d clk pbias up_d dn_d up_fd dn_fd pd_case

* e: ring further ahead
Vref_e ref_e 0 pulse(0 {vdd} {40n + 2 * lead} 0.2n 0.2n {period / 2 - 0.2n} {period})
Vvco_e vco_e 0 pulse(0 {vdd} 40n 0.2n 0.2n {period / 2 - 0.2n} {period})
xlag_far vdd 0 ref_e vco_e clk pbias up_e dn_e up_fe dn_fe pd_case

* c: step
Vref_c ref_c 0 pulse(0 {vdd} 120n 0.2n 0.2n 300n 1)
Vvco_c vco_c 0 0
xstep vdd 0 ref_c vco_c clk pbias up_c dn_c up_fc dn_fc pd_case

.control
set num_threads=1
tran 0.02n 300n 0 0.05n
let diff_a = v(up_fa) - v(dn_fa)
let diff_b = v(up_fb) - v(dn_fb)
let diff_d = v(up_fd) - v(dn_fd)
let diff_e = v(up_fe) - v(dn_fe)
meas tran average_a avg diff_a from=180n to=280n
meas tran average_b avg diff_b from=180n to=280n
meas tran average_d avg diff_d from=180n to=280n
meas tran average_e avg diff_e from=180n to=280n
meas tran reset_dn trig v(dn_a) val=$&half rise=10 targ v(dn_a) val=$&half fall=10
meas tran reset_up trig v(up_b) val=$&half rise=10 targ v(up_b) val=$&half fall=10
meas tran top find v(up_fc) at=299n
meas tran base find v(up_fc) at=119n
let mark = base + 0.632 * (top - base)
meas tran t_step when v(up_c)=$&half rise=1 from=110n
meas tran t_mark when v(up_fc)=$&mark rise=1 from=110n
let level = ((average_d - average_a) + (average_b - average_e)) * period / (2 * lead)
let skew_ref = average_a * period / level - lead
let skew_ring = average_b * period / level + lead
let tau = t_mark - t_step
echo "pd_level = $&level"
echo "pd_skew_ref = $&skew_ref"
echo "pd_skew_ring = $&skew_ring"
echo "pd_reset_up = $&reset_up"
echo "pd_reset_dn = $&reset_dn"
echo "filter_tau = $&tau"
rusage time
.endc
.end
