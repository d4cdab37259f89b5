* Hunil receiver: supply ramp, trim search, standby, wake-up, BFSK preamble and 32 bits of PRBS7 through the body channel

.include benches/body_channel.spice
.include benches/drivers.spice
.include benches/rx_stimulus.spice
.include ip/hunil_rx.spice

.param vin_mv = 5
.param phase60 = 0
.param sample_delay = 100n
.param test_on = 600n
.param test_off = {test_on + 24500n}

* power-down after the search, and wake-up wake_us before the preamble
.param en_off = {test_off + 100n}
.param wake_us = 2
.param en_on = {bit_start - wake_us * 1u}
.csparam wake_us = {wake_us}
* one bit more, so that the last bit's decision is read before the next sampling edge
.param sim_end = {bit_start + (preamble_bits + data_bits + 1) * bit_period}
.csparam sim_end = {sim_end}
.csparam sample_delay = {sample_delay}
.csparam supply = {vdd}
.csparam bit_start = {bit_start}
.csparam bit_period = {bit_period}
.csparam preamble_bits = {preamble_bits}
.csparam data_bits = {data_bits}

* Truncation tolerance with the logic in d_cosim, chosen against xtrtol = 1 (runs/xtrtol.md)
* The search only has to count ring cycles, so it runs at the looser search_xtrtol, and the tolerance is
* tightened when test mode falls, before the preamble (runs/ci.md).
.param xtrtol = 3
.param search_xtrtol = 7
.csparam xtrtol = {xtrtol}
.csparam search_xtrtol = {search_xtrtol}
.csparam test_off = {test_off}

* supply
Vramp vsupply 0 pwl(0 0 200n {vdd})
Rsupply vsupply vdd 0.2
Vpower vdd vdd_macro 0

* enable from the SoC's always-on domain: up with the supply, down after the search, up again before the preamble
Ven en_src 0 pwl(0 0 200n {vdd} {en_off} {vdd} {en_off + 1n} 0 {en_on} 0 {en_on + 1n} {vdd})
Ren en_src en 100
cen en 0 2f

* receiver under test, its own noise referred to its input
.include benches/input_noise.spice
xrx vdd_macro 0 en amp_in sample_clk trim4 trim3 trim2 trim1 trim0 vco_out rx_data hunil_rx
crx_data rx_data 0 5f

* transmitter: continuous-phase BFSK, both tones at zero phase on every bit boundary
Btx tx 0 V = {vin_mv / 5 * chan_src_5mv} * (time > bit_start ? 1 : 0) *
+ ( v(bits) * sin(2 * pi * 60e6 * (time - bit_start) + {phase60} * pi / 180)
+ + (1 - v(bits)) * sin(2 * pi * 40e6 * (time - bit_start)) )
xchannel tx rx_in 0 body_channel

* sample clock, rising edge at the bit centre
Vsample sample_src 0 pulse(0 {vdd} {sample_delay} 0.2n 0.2n 99.8n 200n)
Rsample sample_src sample_in 100
xsample vdd 0 sample_in sample_clk bench_buffer

.include benches/trim_logic.spice

.control
set num_threads=1
set xtrtol = $&search_xtrtol
* KLU took 16 % less CPU than the default solver on the first 8 us of the rx deck, with the same time points
option klu
save v(rx_in) v(xrx.up_f) v(xrx.dn_f) v(rx_data) v(bits) v(vdd_macro) i(vpower) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
stop when time = $&test_off
tran 0.1n $&sim_end 0 0.3n
set xtrtol = $&xtrtol
resume
let differential = v(xrx.up_f) - v(xrx.dn_f)
let supply_draw = v(vdd_macro) * i(vpower)

* searched code, held once test mode has fallen
let t_code = bit_start
meas tran code_b4 find v(trim4) at=$&t_code
meas tran code_b3 find v(trim3) at=$&t_code
meas tran code_b2 find v(trim2) at=$&t_code
meas tran code_b1 find v(trim1) at=$&t_code
meas tran code_b0 find v(trim0) at=$&t_code
let half = supply / 2
let code = 16 * (code_b4 gt half) + 8 * (code_b3 gt half) + 4 * (code_b2 gt half) + 2 * (code_b1 gt half) + (code_b0 gt half)

* bits after the preamble
let first_bit = bit_start + preamble_bits * bit_period
let prbs_end = first_bit + data_bits * bit_period
let errors = 0
let checked = 0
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
  let checked = checked + 1
  let index = index + 1
end

* larger tone's peak, from the settled second half of each PRBS bit
let input_peak = 0
let index = 0
while index lt data_bits
  let t_from = first_bit + index * bit_period + bit_period / 2
  let t_to = t_from + bit_period / 2
  meas tran tone_max max v(rx_in) from=$&t_from to=$&t_to
  meas tran tone_min min v(rx_in) from=$&t_from to=$&t_to
  if (tone_max - tone_min) / 2 gt input_peak
    let input_peak = (tone_max - tone_min) / 2
  end
  let index = index + 1
end

* power over the PRBS
meas tran supply_power avg supply_draw from=$&first_bit to=$&prbs_end
let input_mv = input_peak * 1000
let power_mw = supply_power * 1000
let energy_pj = power_mw / 5e6 * 1e9
let split_mv = (low60 - high40) * 1000

echo "bit_errors = $&errors"
echo "bits_checked = $&checked"
echo "input_mv = $&input_mv"
echo "power_mw = $&power_mw"
echo "energy_pj = $&energy_pj"
echo "split_mv = $&split_mv"
echo "code = $&code"
let low_one_mv = low60 * 1000
let high_zero_mv = high40 * 1000
echo "low_one_mv = $&low_one_mv"
echo "high_zero_mv = $&high_zero_mv"
rusage time tranpoints
.endc
.end
