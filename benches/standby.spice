* Hunil standby: the receiver powered down by en, each block's supply current and the levels that hold it still

.include benches/body_channel.spice
.include benches/drivers.spice

.param code = 16
.param t_off = 1.5u
.param sim_end = {t_off + 51u}
.csparam t_off = {t_off}
.csparam sim_end = {sim_end}
.csparam supply = {vdd}

* supply
Vramp vsupply 0 pwl(0 0 200n {vdd})
Rsupply vsupply vdd 0.2

* enable from the SoC's always-on domain: up with the supply, down at t_off with a real edge
Ven en_src 0 pwl(0 0 200n {vdd} {t_off} {vdd} {t_off + 1n} 0)
Ren en_src en 100
cen en 0 2f

* silent channel
Vtx tx 0 0
xchannel tx rx_in 0 body_channel

* sample clock stopped low, as the SoC leaves it in standby
Vsample_idle sample_idle 0 0
xsample vdd 0 sample_idle sample_clk bench_buffer

* stored trim code through the SoC's buffers
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vcode4 code4_src 0 {vdd * bit4}
Vcode3 code3_src 0 {vdd * bit3}
Vcode2 code2_src 0 {vdd * bit2}
Vcode1 code1_src 0 {vdd * bit1}
Vcode0 code0_src 0 {vdd * bit0}
Rcode4 code4_src code4_in 1k
Rcode3 code3_src code3_in 1k
Rcode2 code2_src code2_in 1k
Rcode1 code1_src code1_in 1k
Rcode0 code0_src code0_in 1k
xcode4 vdd 0 code4_in trim4 bench_buffer
xcode3 vdd 0 code3_in trim3 bench_buffer
xcode2 vdd 0 code2_in trim2 bench_buffer
xcode1 vdd 0 code1_in trim1 bench_buffer
xcode0 vdd 0 code0_in trim0 bench_buffer

* receiver, wired as hunil_rx with each block on its own sensed supply
* A deck cannot reach the supply pins inside hunil_rx, so the top is repeated here. Keep it in step with
* ip/hunil_rx.spice (tests/test_standby_top.py checks it).
Vs_bias vdd vdd_bias 0
Vs_limiter vdd vdd_limiter 0
Vs_regen vdd vdd_regen 0
Vs_vco vdd vdd_vco 0
Vs_pd vdd vdd_pd 0
Vs_comp vdd vdd_comp 0
xbias vdd_bias 0 en nbias pbias hunil_bias
xlimiter vdd_limiter 0 en rx_in lim hunil_limiter
xregen vdd_regen 0 en lim ref hunil_regenerator
xvco vdd_vco 0 en lim nbias trim4 trim3 trim2 trim1 trim0 vco_out hunil_vco
xpd vdd_pd 0 vco_out ref up dn hunil_phase_detector
xfilter 0 up dn up_f dn_f hunil_filter
xcomp vdd_comp 0 up_f dn_f sample_clk pbias rx_data hunil_comparator
cw_lim lim 0 15f
cw_ref ref 0 8f
cw_vco vco_out 0 12f
cw_up up 0 8f
cw_dn dn 0 8f
cw_upf up_f 0 10f
cw_dnf dn_f 0 10f
cw_nbias nbias 0 10f
cw_pbias pbias 0 20f
crx_data rx_data 0 5f

.control
set num_threads=1
* Trapezoidal integration rings on the supply pins once the nodes stand still, which swamps a nA reading.
option method=gear
* The ring runs only until t_off and nothing switches in standby, so the step is left to the truncation error, up to 20 ns.
tran 0.1n $&sim_end 0 20n
let total = i(vs_bias) + i(vs_limiter) + i(vs_regen) + i(vs_vco) + i(vs_pd) + i(vs_comp)

* receiving, just before en falls
let t_from = t_off - 500n
meas tran active avg total from=$&t_from to=$&t_off
let active_ua = active * 1e6
echo "active_ua = $&active_ua"

* standby, 2 and 50 us after en falls
let t_read = t_off + 2u
let t_from = t_read - 100n
let t_to = t_read + 100n
meas tran standby_2us avg total from=$&t_from to=$&t_to
let t_read = t_off + 50u
let t_from = t_read - 100n
let t_to = t_read + 100n
meas tran standby_50us avg total from=$&t_from to=$&t_to
let standby_2us_ua = standby_2us * 1e6
let standby_50us_ua = standby_50us * 1e6
echo "standby_2us_ua = $&standby_2us_ua"
echo "standby_50us_ua = $&standby_50us_ua"
let worst = standby_2us_ua
if standby_50us_ua gt worst
  let worst = standby_50us_ua
end

* each block, and every node that drives a gate, at both readings
* A node counts as held when it sits within a tenth of the supply of a rail.
let mid_nodes = 0
foreach after 2 50
  let t_read = t_off + $after * 1u
  let t_from = t_read - 100n
  let t_to = t_read + 100n
  foreach block bias limiter regen vco pd comp
    meas tran branch avg i(vs_$block) from=$&t_from to=$&t_to
    let branch_na = branch * 1e9
    echo "$after us: $block $&branch_na nA"
  end
  foreach node lim ref vco_out up dn up_f dn_f nbias pbias rx_data xpd.up_x xpd.up_b xpd.dn_x xpd.dn_b xpd.rst xregen.gate xvco.pref xvco.control xvco.pctl xbias.gate xbias.sum
    meas tran level find v($node) at=$&t_read
    let level_mv = level * 1000
    echo "$after us: $node $&level_mv mV"
    if level gt 0.1 * supply
      if level lt 0.9 * supply
        let mid_nodes = mid_nodes + 1
        echo "$after us: $node is off the rails"
      end
    end
  end
end

echo "standby_ua = $&worst"
echo "mid_nodes = $&mid_nodes"
rusage time tranpoints
.endc
.end
