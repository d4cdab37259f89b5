* Channel into the receiver's input at the two tones, at a held trim code
* The bench writes model_channel_stimulus.spice with the code.

.include benches/body_channel.spice
.include benches/drivers.spice
.include ip/hunil_rx.spice
.include model_channel_stimulus.spice

Vdd vdd 0 {vdd}
Vsource tx 0 dc 0 ac 1
xchannel tx rx_in 0 body_channel
Vsample_idle sample_clk 0 0
xrx vdd 0 vdd rx_in sample_clk trim4 trim3 trim2 trim1 trim0 vco_out rx_data hunil_rx

.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
Vcode4 trim4 0 {vdd * bit4}
Vcode3 trim3 0 {vdd * bit3}
Vcode2 trim2 0 {vdd * bit2}
Vcode1 trim1 0 {vdd * bit1}
Vcode0 trim0 0 {vdd * bit0}

.control
set num_threads=1
ac lin 3 40meg 60meg
let gain = abs(v(rx_in) / v(tx))
let gain_40 = gain[0]
let gain_60 = gain[2]
echo "channel_gain_40 = $&gain_40"
echo "channel_gain_60 = $&gain_60"
.endc
.end
