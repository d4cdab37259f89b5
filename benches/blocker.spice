* Hunil receiver at its stored trim code with another transmitter's tone on the body
* blocker_db sets the blocker's peak at rx_in against the 60 MHz tone's, the larger of the two wanted tones
* there. The blocker is added at the transmitter, so the channel shapes it as it does the wanted tones,
* and it is on from the supply ramp, through the boot and the preamble.

.param vin_mv = 5
.param code = 14
.param phase60 = 0
.param sample_delay = 100n
.param blocker_db = 6
.param blocker_mhz = 13.56
.param sim_end = {bit_start + (preamble_bits + data_bits + 1) * bit_period}
.csparam sim_end = {sim_end}
.csparam supply = {vdd}
.csparam bit_start = {bit_start}
.csparam bit_period = {bit_period}
.csparam preamble_bits = {preamble_bits}
.csparam data_bits = {data_bits}
.csparam sample_delay = {sample_delay}
.csparam blocker_db = {blocker_db}
.csparam blocker_hz = {blocker_mhz * 1e6}
.csparam wanted_source = {chan_src_5mv * vin_mv / 5}

.include benches/body_channel.spice
.include benches/held_stimulus.spice
.include benches/drivers.spice
.include ip/hunil_rx.spice

.include benches/held_receiver.spice
Vlevel level_mv 0 {vin_mv}

* blocker, its amplitude set by the control section once the channel is measured
* Vblocker also carries the AC stimulus that measures the channel, because Btx adds v(blocker) at tx.
Vamplitude blocker_amplitude 0 dc 0
Bblocker blocker_wave 0 V = v(blocker_amplitude) * sin(2 * pi * {blocker_mhz * 1e6} * time)
Vblocker blocker blocker_wave dc 0 ac 1

.control
set num_threads=1
option klu

* channel gain to rx_in, loaded by the receiver
* The AC runs at the operating point of time zero, before the supply ramp, so the receiver's input is an
* unpowered stage. At tt it puts the 60 MHz tone at 4.84 mV, and the rx deck's transient reads 4.86 mV.
ac lin 1 60meg 60meg
let channel = mag(v(rx_in))
set channel60 = "$&channel"
ac lin 1 $&blocker_hz $&blocker_hz
let channel = mag(v(rx_in))
set channel_blocker = "$&channel"

let wanted_rx = wanted_source * $channel60
let blocker_rx = wanted_rx * 10 ^ (blocker_db / 20)
let amplitude = blocker_rx / $channel_blocker
alter @vamplitude[dc] = $&amplitude
let wanted_rx_mv = wanted_rx * 1000
let blocker_rx_mv = blocker_rx * 1000
echo "wanted_rx_mv = $&wanted_rx_mv"
echo "blocker_rx_mv = $&blocker_rx_mv"

save v(xrx.up_f) v(xrx.dn_f) v(rx_in) v(xrx.lim) v(rx_data) v(bits)
tran 0.1n $&sim_end 0 0.3n
let differential = v(xrx.up_f) - v(xrx.dn_f)
let half = supply / 2

* rx_in's peak from the first preamble bit on, both tones and the blocker together
meas tran input_peak max v(rx_in) from=$&bit_start to=$&sim_end
let input_peak_mv = input_peak * 1000
echo "input_peak_mv = $&input_peak_mv"

* decisions
let first_bit = bit_start + preamble_bits * bit_period
let errors = 0
let low60 = 10
let high40 = -10
let index = 0
while index lt data_bits
  let start = first_bit + index * bit_period
  let t_expected = start + bit_period / 2
  let t_read = start + bit_period + sample_delay - 1n
  let t_from = start + sample_delay - 25n
  let t_to = start + sample_delay + 25n
  meas tran expected find v(bits) at=$&t_expected
  meas tran decided find v(rx_data) at=$&t_read
  meas tran centre avg differential from=$&t_from to=$&t_to
  let bit_expected = expected gt 0.5
  let bit_decided = decided gt half
  let centre_mv = centre * 1000
  echo "bit $&index: sent $&bit_expected, read $&bit_decided, bit-centre average $&centre_mv mV"
  if bit_expected ne bit_decided
    let errors = errors + 1
  end
  if bit_expected
    if centre lt low60
      let low60 = centre
    end
  else
    if centre gt high40
      let high40 = centre
    end
  end
  let index = index + 1
end

let low_one_mv = low60 * 1000
let high_zero_mv = high40 * 1000
echo "low_one_mv = $&low_one_mv"
echo "high_zero_mv = $&high_zero_mv"
echo "bit_errors = $&errors"
rusage time tranpoints
.endc
.end
