* Receiver at a held trim code on the chip-level model's bit stimulus
* The bench writes model_receiver_stimulus.spice with code, bit_start, bit_period, sample_delay, stop and the
* bit and level sources (Vbits, Vlevel in mV at the transmitter). The detector's inputs and outputs are kept
* beside the filter's, so the model's phase and pulse widths can be read against the transistors'.

.include benches/body_channel.spice
.include benches/drivers.spice
.include ip/hunil_rx.spice
.include model_receiver_stimulus.spice

.param phase60 = 0
Rbits bits 0 1meg
Vblocker blocker 0 0
.include benches/held_receiver.spice

.csparam stop = {stop}
.control
set num_threads=1
option klu
save v(xrx.up_f) v(xrx.dn_f) v(rx_data) v(xrx.ref) v(vco_out) v(xrx.up) v(xrx.dn)
tran 0.1n $&stop 0 0.3n
wrdata model_receiver.data v(xrx.up_f) v(xrx.dn_f) v(rx_data) v(xrx.ref) v(vco_out) v(xrx.up) v(xrx.dn)
rusage time
.endc
.end
