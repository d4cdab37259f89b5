* Hunil receiver at a held trim code: decision threshold against input level

.param vin_mv = 5
.param code = 17
.param phase60 = 0
.param bit_start = 3000n
.param bit_period = 200n
.param preamble_bits = 4
.param data_bits = 16
.param sample_delay = 100n
.param sim_end = {bit_start + (preamble_bits + data_bits + 1) * bit_period}
.csparam sim_end = {sim_end}
.csparam supply = {vdd}
.csparam bit_start = {bit_start}
.csparam bit_period = {bit_period}
.csparam preamble_bits = {preamble_bits}
.csparam data_bits = {data_bits}
.csparam sample_delay = {sample_delay}

.include benches/body_channel.spice
.include benches/drivers.spice
.include ip/hunil_rx.spice

.include benches/held_receiver.spice
Vlevel level_mv 0 {vin_mv}
Vblocker blocker 0 0

* bit pattern: 1010 preamble, then 16 bits with runs of one to three of each tone
Vbits bits 0 pwl(0.000n 1 3199.950n 1 3200.050n 0 3399.950n 0 3400.050n 1 3599.950n 1 3600.050n 0
+ 3799.950n 0 3800.050n 1 4199.950n 1 4200.050n 0 4399.950n 0 4400.050n 1 4599.950n 1 4600.050n 0
+ 4999.950n 0 5000.050n 1 5599.950n 1 5600.050n 0 6199.950n 0 6200.050n 1 6399.950n 1 6400.050n 0
+ 6599.950n 0 6600.050n 1 6799.950n 1 6800.050n 0)
Rbits bits 0 1meg

.control
set num_threads=1
save v(xrx.up_f) v(xrx.dn_f) v(xrx.lim) v(xrx.ref) v(vco_out) v(rx_data) v(bits) v(vdd_macro) i(vpower)
tran 0.1n $&sim_end 0 0.3n
let differential = v(xrx.up_f) - v(xrx.dn_f)
let supply_draw = v(vdd_macro) * i(vpower)
let half = supply / 2

* bit-centre levels and decisions
let first_bit = bit_start + preamble_bits * bit_period
let errors = 0
let sum60 = 0
let sum40 = 0
let count60 = 0
let count40 = 0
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
  if bit_expected ne bit_decided
    let errors = errors + 1
  end
  if bit_expected
    let sum60 = sum60 + centre
    let count60 = count60 + 1
    if centre lt low60
      let low60 = centre
    end
  else
    let sum40 = sum40 + centre
    let count40 = count40 + 1
    if centre gt high40
      let high40 = centre
    end
  end
  let index = index + 1
end

* edge timing in the same windows
* Each edge is timed from the limiter output's mid-level crossing, the mid-level taken over its own bit.
* The ring's edge is the nearest one, within half a period either side.
let ref40 = 0
let ref60 = 0
let vco40 = 0
let vco60 = 0
let edges40 = 0
let edges60 = 0
let index = 0
while index lt data_bits
  let start = first_bit + index * bit_period
  let t_expected = start + bit_period / 2
  let t_level = start + sample_delay - 50n
  let t_level_end = start + sample_delay + 50n
  let t_from = start + sample_delay - 25n
  meas tran expected find v(bits) at=$&t_expected
  meas tran lim_top max v(xrx.lim) from=$&t_level to=$&t_level_end
  meas tran lim_bottom min v(xrx.lim) from=$&t_level to=$&t_level_end
  let lim_mid = (lim_top + lim_bottom) / 2
  let edge = 1
  while edge le 2
    meas tran t_lim when v(xrx.lim)=$&lim_mid rise=$&edge from=$&t_from
    meas tran t_ref when v(xrx.ref)=$&half rise=1 from=$&t_lim
    let t_early = t_lim - 12.5n
    if expected gt 0.5
      let t_early = t_lim - 8.33n
    end
    meas tran t_vco when v(vco_out)=$&half rise=1 from=$&t_early
    if expected gt 0.5
      let ref60 = ref60 + t_ref - t_lim
      let vco60 = vco60 + t_vco - t_lim
      let edges60 = edges60 + 1
    else
      let ref40 = ref40 + t_ref - t_lim
      let vco40 = vco40 + t_vco - t_lim
      let edges40 = edges40 + 1
    end
    let edge = edge + 1
  end
  let index = index + 1
end

let prbs_end = first_bit + data_bits * bit_period
meas tran supply_power avg supply_draw from=$&first_bit to=$&prbs_end

let mean60 = sum60 / count60
let mean40 = sum40 / count40
let midpoint_mv = (mean60 + mean40) / 2 * 1000
let low_one_mv = low60 * 1000
let high_zero_mv = high40 * 1000
let ones_mv = mean60 * 1000
let zeros_mv = mean40 * 1000
let ref_delay_40_ns = ref40 / edges40 * 1e9
let ref_delay_60_ns = ref60 / edges60 * 1e9
let vco_delay_40_ns = vco40 / edges40 * 1e9
let vco_delay_60_ns = vco60 / edges60 * 1e9
let power_mw = supply_power * 1000
echo "midpoint_mv = $&midpoint_mv"
echo "low_one_mv = $&low_one_mv"
echo "high_zero_mv = $&high_zero_mv"
echo "bit_errors = $&errors"
echo "ones_mv = $&ones_mv"
echo "zeros_mv = $&zeros_mv"
echo "ref_delay_40_ns = $&ref_delay_40_ns"
echo "ref_delay_60_ns = $&ref_delay_60_ns"
echo "vco_delay_40_ns = $&vco_delay_40_ns"
echo "vco_delay_60_ns = $&vco_delay_60_ns"
echo "power_mw = $&power_mw"
.endc
.end
