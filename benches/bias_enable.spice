* Bias power-down and wake-up through en, with the bias's real loads
.include benches/body_channel.spice
.include benches/drivers.spice

.param off_at = 10u
.param standby = 50u
.param on_at = {off_at + standby}
.param sim_end = {on_at + 4u}
.csparam off_at = {off_at}
.csparam on_at = {on_at}
.csparam sim_end = {sim_end}

Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1

* Trapezoidal integration rings by about 1 uA on the bias's supply pin once the nodes stand still, which
* swamps a standby current of a few nA, so this bench integrates with Gear.
.options method=gear

* en from a gate in the SoC's always-on domain, over a long wire
Ven en_src 0 pwl(0 {vdd} {off_at} {vdd} {off_at + 1n} 0 {on_at} 0 {on_at + 1n} {vdd})
Vaon aon 0 {vdd}
xen_driver aon 0 en_src en_drive bench_buffer
Rwire en_drive en 2k
cwire en 0 50f

* the limiter at rest, AC-coupled to a silent channel
Vsource tx 0 dc 0
Xchannel tx rx_in 0 body_channel
Xlimiter vdd 0 en rx_in lim hunil_limiter

* bias under test, its supply current sensed on its own pin
Vsense vdd vdd_bias 0
Xbias vdd_bias 0 en nbias pbias hunil_bias

* real loads: the ring at code 0, and the comparator's tail
Xregen vdd 0 en lim ref hunil_regenerator
Xvco vdd 0 en lim nbias 0 0 0 0 0 vco hunil_vco
Xvco_load vdd 0 vco vco_b bench_inverter
Vlevel level 0 dc 0.3
Rinp level inp 1k
Rinn level inn 1k
Vclk clk_src 0 dc {vdd}
Rclk clk_src clk_in 100
Xclk vdd 0 clk_in clk bench_inverter
Xcomparator vdd 0 inp inn clk pbias decision hunil_comparator

* probe mirror, one unit copy of nbias
Xprobe_n drain_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe_n vdd drain_n 0

.save i(vsense) i(vprobe_n) v(vdd) v(nbias) v(pbias)
.save v(xbias.sum) v(xbias.gate) v(xbias.loop) v(xbias.mirror) v(xbias.det) v(xbias.drop) v(xbias.vterm)
.save v(xbias.branch) v(xbias.en_b) v(xbias.en_buf) v(xbias.clamp)

.control
set num_threads=1
tran 1n $&sim_end

* running current before en falls
let running_from = off_at - 0.5u
meas tran running_supply avg i(vsense) from=$&running_from to=$&off_at
meas tran running_n avg i(vprobe_n) from=$&running_from to=$&off_at
let bias_running_ua = running_supply * 1e6
echo "bias_running_ua = $&bias_running_ua"

* supply switch's share of the branch voltage while running
meas tran running_branch avg v(xbias.branch) from=$&running_from to=$&off_at
meas tran running_drop avg v(xbias.drop) from=$&running_from to=$&off_at
meas tran running_vdd avg v(vdd) from=$&running_from to=$&off_at
let switch_share_pct = 100 * (running_branch - running_drop) / (running_vdd - running_drop)
echo "switch_share_pct = $&switch_share_pct"

* standby current, 2 us and 50 us after en falls
let early_from = off_at + 1.9u
let early_to = off_at + 2u
let late_from = on_at - 0.1u
meas tran standby_early avg i(vsense) from=$&early_from to=$&early_to
meas tran standby_late avg i(vsense) from=$&late_from to=$&on_at
let bias_standby_2us_na = standby_early * 1e9
let bias_standby_50us_na = standby_late * 1e9
echo "bias_standby_2us_na = $&bias_standby_2us_na"
echo "bias_standby_50us_na = $&bias_standby_50us_na"

* every internal node at the end of standby
meas tran standby_vdd_v find v(vdd) at=$&on_at
meas tran standby_nbias_v find v(nbias) at=$&on_at
meas tran standby_pbias_v find v(pbias) at=$&on_at
meas tran standby_sum_v find v(xbias.sum) at=$&on_at
meas tran standby_gate_v find v(xbias.gate) at=$&on_at
meas tran standby_loop_v find v(xbias.loop) at=$&on_at
meas tran standby_mirror_v find v(xbias.mirror) at=$&on_at
meas tran standby_det_v find v(xbias.det) at=$&on_at
meas tran standby_drop_v find v(xbias.drop) at=$&on_at
meas tran standby_vterm_v find v(xbias.vterm) at=$&on_at
meas tran standby_branch_v find v(xbias.branch) at=$&on_at
meas tran standby_en_b_v find v(xbias.en_b) at=$&on_at
meas tran standby_en_buf_v find v(xbias.en_buf) at=$&on_at
meas tran standby_clamp_v find v(xbias.clamp) at=$&on_at

* wake-up against the running current before en fell
* The ring at code 0 puts about 1 % of ripple on the copy, so we judge 100 ns averages every 20 ns and take
* the last centre outside 0.5 % of the running value.
let window = 100n
let window_step = 20n
let centre = on_at
let last_out = on_at
let windows = 0
while windows < 180
  let window_from = centre - window / 2
  let window_to = centre + window / 2
  meas tran window_n avg i(vprobe_n) from=$&window_from to=$&window_to > /dev/null
  if abs(window_n / running_n - 1) gt 0.005
    let last_out = centre
  end
  let centre = centre + window_step
  let windows = windows + 1
end
if last_out lt centre - 1.5 * window_step
  let bias_wake_ns = (last_out - on_at) * 1e9
  echo "bias_wake_ns = $&bias_wake_ns"
else
  echo "nbias copy still outside 0.5 % at the last window, no wake-up time"
end

* the woken bias against the running one
let end_from = sim_end - 0.5u
meas tran end_n avg i(vprobe_n) from=$&end_from to=$&sim_end
let bias_return_pct = 100 * (end_n / running_n - 1)
echo "bias_return_pct = $&bias_return_pct"
rusage time
.endc
.end
