* Hunil receiver top: leaf cells wired as the block diagram
.subckt hunil_rx vdd vss en rx_in sample_clk trim4 trim3 trim2 trim1 trim0 vco_out rx_data

* bias
xbias vdd vss en nbias pbias hunil_bias

* front end
xlimiter vdd vss en rx_in lim hunil_limiter
xregen vdd vss en lim ref hunil_regenerator

* ring
xvco vdd vss en lim nbias trim4 trim3 trim2 trim1 trim0 vco_out hunil_vco

* decision path
xpd vdd vss vco_out ref up dn hunil_phase_detector
xfilter vss up dn up_f dn_f hunil_filter
xcomp vdd vss up_f dn_f sample_clk pbias rx_data hunil_comparator

* estimated wire loads between blocks
cw_lim lim vss 15f
cw_ref ref vss 8f
cw_vco vco_out vss 12f
cw_up up vss 8f
cw_dn dn vss 8f
cw_upf up_f vss 10f
cw_dnf dn_f vss 10f
cw_nbias nbias vss 10f
cw_pbias pbias vss 20f
.ends hunil_rx
