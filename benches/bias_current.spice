* Bias output currents at their operating point, with the bias's real loads

.include benches/body_channel.spice
.include benches/drivers.spice

Vdd vdd 0 {vdd}
Vsense vdd vdd_bias 0
Xbias vdd_bias 0 vdd nbias pbias hunil_bias
cw_nbias nbias 0 10f
cw_pbias pbias 0 20f

* real loads at code 0
Vsource tx 0 dc 0
Xchannel tx rx_in 0 body_channel
Xlimiter vdd 0 vdd rx_in lim hunil_limiter
Xregen vdd 0 vdd lim ref hunil_regenerator
Xvco vdd 0 vdd lim nbias 0 0 0 0 0 vco hunil_vco
Vlevel level 0 dc 0.3
Rinp level inp 1k
Rinn level inn 1k
Xcomparator vdd 0 inp inn 0 pbias decision hunil_comparator

* copies of the two output diodes, their drains held at the diodes' own voltage
Enbias drain_n 0 nbias 0 1
Xcopy_n drain_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Epbias drain_p 0 pbias 0 1
Xcopy_p drain_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.nodeset v(xbias.gate)=0.48 v(xbias.loop)=1.03 v(xbias.mirror)=1.2 v(xbias.sum)=1.03 v(nbias)=0.88 v(pbias)=0.43

.control
set num_threads=1
op
let nbias_ua = -i(enbias) * 1e6
let pbias_ua = i(epbias) * 1e6
let bias_supply_ua = i(vsense) * 1e6
let nbias_v = v(nbias)
let pbias_v = v(pbias)
echo "nbias_ua = $&nbias_ua"
echo "pbias_ua = $&pbias_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
.endc
.end
