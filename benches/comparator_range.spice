* Hunil comparator input range: one input from 30 mV to 0.8 V, the other at 0 V, both ways round

.include benches/drivers.spice

.param bit_period = 200n
* The levels start 2 us after the supply ramp. At ss_cold the bias needs about 0.6 us to start and settle,
* and until then the preamp has almost no tail current, so a decision there is a coin toss. The receiver
* first decides a bit long after its trim, so the bench asks for nothing earlier either.
.param settle = 2u
.param first_bit = {settle + 200n}
.param sample_delay = 140n
.param decisions = 18
.param sim_end = {first_bit + sample_delay + decisions * bit_period + 10n}
.csparam vdd = {vdd}
.csparam bit_period = {bit_period}
.csparam first_bit = {first_bit}
.csparam sample_delay = {sample_delay}
.csparam decisions = {decisions}
.csparam sim_end = {sim_end}

* supply ramp
Vdd vdd_src 0 pwl(0 0 20n {vdd})
Rdd vdd_src vdd 0.2
xbias vdd 0 vdd nbias pbias hunil_bias
cnbias nbias 0 20f

* Each level is held for two bits, first on inp, then on inn, so the expected output alternates 1, 0.
* The times count from the end of the settling wait (td).
Vlevel_p level_p 0 pwl(
+ 0n 0 200n 0 200.5n 0.03 400n 0.03 400.5n 0 600n 0
+ 600.5n 0.1 800n 0.1 800.5n 0 1000n 0 1000.5n 0.2 1200n 0.2
+ 1200.5n 0 1400n 0 1400.5n 0.3 1600n 0.3 1600.5n 0 1800n 0
+ 1800.5n 0.4 2000n 0.4 2000.5n 0 2200n 0 2200.5n 0.5 2400n 0.5
+ 2400.5n 0 2600n 0 2600.5n 0.6 2800n 0.6 2800.5n 0 3000n 0
+ 3000.5n 0.7 3200n 0.7 3200.5n 0 3400n 0 3400.5n 0.8 3600n 0.8
+ 3600.5n 0 3800n 0) td={settle}
Vlevel_n level_n 0 pwl(
+ 0n 0 200n 0 200.5n 0 400n 0 400.5n 0.03 600n 0.03
+ 600.5n 0 800n 0 800.5n 0.1 1000n 0.1 1000.5n 0 1200n 0
+ 1200.5n 0.2 1400n 0.2 1400.5n 0 1600n 0 1600.5n 0.3 1800n 0.3
+ 1800.5n 0 2000n 0 2000.5n 0.4 2200n 0.4 2200.5n 0 2400n 0
+ 2400.5n 0.5 2600n 0.5 2600.5n 0 2800n 0 2800.5n 0.6 3000n 0.6
+ 3000.5n 0 3200n 0 3200.5n 0.7 3400n 0.7 3400.5n 0 3600n 0
+ 3600.5n 0.8 3800n 0.8) td={settle}
xfilter 0 level_p level_n inp inn hunil_filter

* sample clock at the bit centre, through the SoC's buffer
Vclk clk_src 0 pulse(0 {vdd} {first_bit + sample_delay} 0.2n 0.2n {bit_period / 2} {bit_period})
Rclk clk_src clk_in 100
xclk vdd 0 clk_in clk bench_buffer

xdut vdd 0 inp inn clk pbias out hunil_comparator
cout out 0 5f

.control
set num_threads=1
save v(out) v(clk)
tran 0.1n $&sim_end 0 0.2n

* read out just before each next sampling edge
let half = vdd / 2
let errors = 0
let index = 0
while index lt decisions
  let t_read = first_bit + sample_delay + (index + 1) * bit_period - 1n
  let t_sample = vecmin(time + (time lt t_read))
  let decided = vecmax((v(out) gt half) * (time eq t_sample))
  let expected = 1 - (index - 2 * floor(index / 2))
  if decided ne expected
    let errors = errors + 1
  end
  let index = index + 1
end
echo "range_errors = $&errors"
rusage time
.endc

.end
