* Hunil input-referred noise estimates: limiter with the body channel as its source, comparator preamp
.include benches/body_channel.spice
.include benches/drivers.spice

Vdd vdd 0 {vdd}

* limiter on the channel, with its next stages as load
* Vprobe sits between the channel and the limiter, so the input-referred noise is the figure a series
* source at the amplifier input must carry, channel resistors included.
Vsource tx 0 dc 0
Xchannel tx chan 0 body_channel
Vprobe chan rx_in dc 0 ac 1
Xlimiter vdd 0 vdd rx_in lim hunil_limiter
Xbias vdd 0 vdd nbias pbias hunil_bias
Xregen vdd 0 vdd lim ref hunil_regenerator
Xvco vdd 0 vdd lim nbias vdd 0 0 0 0 vco hunil_vco
Xref_load vdd 0 ref ref_b bench_inverter
Xvco_load vdd 0 vco vco_b bench_inverter

* comparator preamp at the filter outputs' resting level, latch held in precharge
Vcm level 0 dc 0.03
Vin level in_p dc 0 ac 1
Xfilter 0 in_p level inp inn hunil_filter
Xcomparator vdd 0 inp inn 0 pbias decision hunil_comparator

.control
set num_threads=1

* limiter, averaged over the two tones
noise v(lim) vprobe lin 41 30meg 70meg
setplot noise1
let limiter_density = sqrt(mean(inoise_spectrum^2))
let limiter_nv = limiter_density * 1e9

* comparator preamp: output noise over its whole band, referred to inp by the low-frequency gain
* Referring each frequency on its own would blow up where the preamp rolls off.
setplot const
noise v(xcomparator.pre_n, xcomparator.pre_p) vin dec 20 1k 2g
ac lin 1 1k 1k
let preamp_gain = abs(v(xcomparator.pre_n) - v(xcomparator.pre_p))
let comparator_uv = noise4.onoise_total / preamp_gain * 1e6
echo "preamp_gain = $&preamp_gain"
echo "comparator_noise_uv = $&comparator_uv"
echo "limiter_noise_nv = $&noise1.limiter_nv"
rusage time
.endc
.end
