* Hunil comparator offset: slow differential ramp through the filter, latch clocked at 50 MHz

.include benches/drivers.spice

* Both filter outputs sit near 15 mV with the tone at f0, and up to 40 mV apart from the
* regenerator's systematic skew, so the offset is taken at 30 mV.
.param cm = 0.03
.param span = 0.02
.param clk_period = 20n
.param ramp_start = 200n
.param ramp_cycles = 160
.param ramp_end = {ramp_start + ramp_cycles * clk_period}
.param sim_end = {ramp_end + 40n}
.csparam vdd = {vdd}
.csparam sim_end = {sim_end}
.csparam clk_period = {clk_period}

* supply ramp, so that the bias starts as it does on the chip
Vdd vdd_src 0 pwl(0 0 20n {vdd})
Rdd vdd_src vdd 0.2
xbias vdd 0 vdd nbias pbias hunil_bias
cnbias nbias 0 20f

* inputs: ramp on inp, inn held at the common mode, both through the filter sections
Vramp ramp_src 0 pwl(0 {cm - span} {ramp_start} {cm - span} {ramp_end} {cm + span})
Vhold hold_src 0 {cm}
xfilter 0 ramp_src hold_src inp inn hunil_filter

* sample clock through the SoC's buffer
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n {clk_period / 2 - 0.2n} {clk_period})
Rclk clk_src clk_in 100
xclk vdd 0 clk_in clk bench_buffer

xdut vdd 0 inp inn clk pbias out hunil_comparator
cout out 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(out) v(clk)
tran 0.05n $&sim_end 0 0.1n

* first rising decision after a low one, once the initial state has been cleared
* A comparator stuck high would otherwise read its first decision as an offset at the ramp's start.
let half = vdd / 2
let low = (time gt 60n) * (v(out) lt half)
let t_low = vecmin(time + 1 - low)
let rising = (time gt t_low) * (v(out) gt half)
let t_flip = vecmin(time + 1 - rising)

* input at the clock edge that made it
let t_edge = 10.1n + floor((t_flip - 10.1n) / clk_period) * clk_period
let t_sample = vecmin(time + (time lt t_edge))
let input_diff = (v(inp) - v(inn)) * (time eq t_sample)
let offset_mv = 1000 * (vecmax(input_diff) + vecmin(input_diff))

if t_flip lt sim_end
  echo "offset_mv = $&offset_mv"
else
  echo "no rising decision after a low one within the ramp"
end
rusage time
.endc

.end
