* Trim sweep: free-running frequency over codes 0 to 31
.include benches/body_channel.spice
.include benches/drivers.spice

Vdd vdd 0 pwl(0 0 200n {vdd})

* channel source at zero amplitude, so inj sits at the limiter's own bias
Vsource tx 0 dc 0
Xchannel tx rx_in 0 body_channel
Xlimiter vdd 0 rx_in lim hunil_limiter

Xbias vdd 0 nbias pbias hunil_bias
Xregen vdd 0 lim ref hunil_regenerator
Xvco vdd 0 lim nbias trim4 trim3 trim2 trim1 trim0 vco hunil_vco

* next stages: phase detector inputs and the trim logic's input gate
Xref_load vdd 0 ref ref_b bench_inverter
Xvco_load vdd 0 vco vco_b bench_inverter
Xlogic_load vdd 0 vco logic_b bench_inverter

* code counter, one code every 1 us from 2 us
* The sources drive the complement, because the bench inverters put the bits back upright.
Vbit0 drive0 0 pulse({vdd} 0 3u 1n 1n 999n 2u)
Vbit1 drive1 0 pulse({vdd} 0 4u 1n 1n 1.999u 4u)
Vbit2 drive2 0 pulse({vdd} 0 6u 1n 1n 3.999u 8u)
Vbit3 drive3 0 pulse({vdd} 0 10u 1n 1n 7.999u 16u)
Vbit4 drive4 0 pulse({vdd} 0 18u 1n 1n 15.999u 32u)
Rbit0 drive0 gate0 1k
Rbit1 drive1 gate1 1k
Rbit2 drive2 gate2 1k
Rbit3 drive3 gate3 1k
Rbit4 drive4 gate4 1k
Xbit0 vdd 0 gate0 trim0 bench_inverter
Xbit1 vdd 0 gate1 trim1 bench_inverter
Xbit2 vdd 0 gate2 trim2 bench_inverter
Xbit3 vdd 0 gate3 trim3 bench_inverter
Xbit4 vdd 0 gate4 trim4 bench_inverter

.save v(vco) v(vdd)

.control
set num_threads=1
tran 0.5n 34u

* 24 periods from 300 ns after each code change
* The limiter's bias drifts for a few hundred ns after a code change, because the ring kicks inj through the
* injection devices, and that drift moves f0. Shorter settling gave steps that scattered by 0.3 MHz.
let half = v(vdd)[length(v(vdd)) - 1] / 2
let freq = vector(32)
let code = 0
while code < 32
  let start = 2.3u + code * 1u
  meas tran first when v(vco)=$&half rise=1 from=$&start > /dev/null
  meas tran last when v(vco)=$&half rise=25 from=$&start > /dev/null
  let freq[code] = 24 / (last - first) / 1e6
  let this = freq[code]
  echo "code $&code: $&this MHz"
  let code = code + 1
end

let falling = 0
let largest = 0
let code = 1
while code < 32
  let step = freq[code] - freq[code - 1]
  if step <= 0
    let falling = falling + 1
  end
  if step > largest
    let largest = step
  end
  let code = code + 1
end
let f16 = freq[16]
echo "falling_steps = $&falling"
echo "max_step_mhz = $&largest"
echo "f_untrimmed_mhz = $&f16"
rusage time
.endc
.end
