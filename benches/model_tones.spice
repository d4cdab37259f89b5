* Receiver at a held trim code under tone segments near f0, for the chip-level model's ring fit
* The bench writes model_tones_stimulus.spice with the code, the stop time, the source level in mV (Vlevel)
* and the tone segments (Btone, unit amplitude). Each segment holds a whole number of tone cycles and starts
* at zero phase, so a level step never puts a voltage step on the channel.
* The limiter's output and the ring's first node are kept beside ref and vco_out. Their edges are slow enough to
* be timed between time points, where the buffered edges cross the whole supply within one 0.3 ns step.

.include benches/body_channel.spice
.include benches/drivers.spice
.include ip/hunil_rx.spice
.include model_tones_stimulus.spice

* supply
Vramp vsupply 0 pwl(0 0 200n {vdd})
Rsupply vsupply vdd 0.2

* enable from the SoC's always-on domain, high with the supply
Ven en_src 0 pwl(0 0 200n {vdd})
Ren en_src en 100
cen en 0 2f

* transmitter and channel
Btx tx 0 V = {chan_src_5mv / 5} * v(level) * v(tone)
xchannel tx rx_in 0 body_channel

* receiver, sample clock held low
Vsample_idle sample_idle 0 0
xsample vdd 0 sample_idle sample_clk bench_buffer
xrx vdd 0 en rx_in sample_clk trim4 trim3 trim2 trim1 trim0 vco_out rx_data hunil_rx
crx_data rx_data 0 5f
xvco_gate vdd 0 vco_out vco_clk bench_inverter
cvco_gate vco_clk 0 2f

* trim code, held through the SoC's buffers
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

.csparam stop = {stop}
.control
set num_threads=1
option klu
save v(rx_in) v(xrx.ref) v(vco_out) v(xrx.lim) v(xrx.xvco.ring1)
tran 0.1n $&stop 0 0.3n
wrdata model_tones.data v(rx_in) v(xrx.ref) v(vco_out) v(xrx.lim) v(xrx.xvco.ring1)
rusage time
.endc
.end
