* Receiver top on a silent channel with its sample clock idle, for the trim benches
* The ring sees exactly the receiver's loads because the fixture runs hunil_rx itself: phase detector,
* comparator tail on pbias and the wire estimates. The including deck drives trim4 to trim0.
.include ../ip/hunil_rx.spice

* supply
Vramp vsupply 0 pwl(0 0 200n {vdd})
Rsupply vsupply vdd 0.2

* enable from the SoC's always-on domain, high with the supply
Ven en_src 0 pwl(0 0 200n {vdd})
Ren en_src en 100
cen en 0 2f

* channel source at zero amplitude, so inj sits at the limiter's own bias
Vtx tx 0 0
xchannel tx rx_in 0 body_channel

* receiver, latch held in precharge
Vsample_idle sample_idle 0 0
xsample vdd 0 sample_idle sample_clk bench_buffer
xrx vdd 0 en rx_in sample_clk trim4 trim3 trim2 trim1 trim0 vco_out rx_data hunil_rx
crx_data rx_data 0 5f
