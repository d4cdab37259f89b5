* Receiver at a held trim code, with its supply, transmitter, channel and sample clock
* The including deck sets code, phase60, bit_start, bit_period and sample_delay, and drives bits, level_mv
* (the transmitter's level, 5 for the rx deck's 5 mV setting) and blocker (volts added at the transmitter).

* supply
Vramp vsupply 0 pwl(0 0 200n {vdd})
Rsupply vsupply vdd 0.2
Vpower vdd vdd_macro 0

* enable from the SoC's always-on domain, high with the supply
Ven en_src 0 pwl(0 0 200n {vdd})
Ren en_src en 100
cen en 0 2f

* receiver under test, its own noise referred to its input
.include benches/input_noise.spice
xrx vdd_macro 0 en amp_in sample_clk trim4 trim3 trim2 trim1 trim0 vco_out rx_data hunil_rx
crx_data rx_data 0 5f

* the trim logic's input gate on vco_out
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

* transmitter: both tones start at the bit boundary, the 60 MHz one phase60 degrees late
* (continuous-phase BFSK at phase60 = 0), with another transmitter's signal added from the node blocker
Btx tx 0 V = {chan_src_5mv / 5} * v(level_mv) * (time > bit_start ? 1 : 0) *
+ ( v(bits) * sin(2 * pi * 60e6 * (time - bit_start) + {phase60} * pi / 180)
+ + (1 - v(bits)) * sin(2 * pi * 40e6 * (time - bit_start)) ) + v(blocker)
xchannel tx rx_in 0 body_channel

* sample clock, rising edge at the bit centre
Vsample sample_src 0 pulse(0 {vdd} {sample_delay} 0.2n 0.2n 99.8n {bit_period})
Rsample sample_src sample_in 100
xsample vdd 0 sample_in sample_clk bench_buffer
