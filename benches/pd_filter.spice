* Hunil phase detector and filter gain: 2.9 ns lead and lag at 40 MHz, input duty 40 and 60 %

.include benches/drivers.spice

.param period = 25n
.param skew = 2.9n
.param early = 5n
.param sim_end = 600n
.param window = 100n
.csparam vdd = {vdd}
.csparam period = {period}
.csparam skew = {skew}
.csparam sim_end = {sim_end}
.csparam window = {window}

* one detector, its filter and the comparator that loads it
.subckt pd_case vdd vss ref_src vco_src clk pbias up_f dn_f
rref ref_src ref_in 100
xref vdd vss ref_in ref bench_buffer
rvco vco_src vco_in 100
xvco vdd vss vco_in vco bench_buffer
xpd vdd vss vco ref up dn hunil_phase_detector
xfilter vss up dn up_f dn_f hunil_filter
xcomp vdd vss up_f dn_f clk pbias decision hunil_comparator
cdecision decision vss 5f
.ends pd_case

* supply ramp
Vdd vdd_src 0 pwl(0 0 20n {vdd})
Rdd vdd_src vdd 0.2
xbias vdd 0 vdd nbias pbias hunil_bias
cnbias nbias 0 20f

* 40 MHz edges, early and late by the skew, at 40 and 60 % duty
Vearly40 early40 0 pulse(0 {vdd} {early} 0.2n 0.2n {0.4 * period - 0.2n} {period})
Vearly60 early60 0 pulse(0 {vdd} {early} 0.2n 0.2n {0.6 * period - 0.2n} {period})
Vlate40 late40 0 pulse(0 {vdd} {early + skew} 0.2n 0.2n {0.4 * period - 0.2n} {period})
Vlate60 late60 0 pulse(0 {vdd} {early + skew} 0.2n 0.2n {0.6 * period - 0.2n} {period})

* sample clock at 5 MHz, so the comparators kick back as they do in the receiver
Vclk clk_src 0 pulse(0 {vdd} 140n 0.2n 0.2n 100n 200n)
Rclk clk_src clk_in 100
xclk vdd 0 clk_in clk bench_buffer

* ref leads: up wider
xlead1 vdd 0 early40 late40 clk pbias up_lead1 dn_lead1 pd_case
xlead2 vdd 0 early60 late60 clk pbias up_lead2 dn_lead2 pd_case
xlead3 vdd 0 early40 late60 clk pbias up_lead3 dn_lead3 pd_case
xlead4 vdd 0 early60 late40 clk pbias up_lead4 dn_lead4 pd_case

* ref lags: dn wider
xlag1 vdd 0 late40 early40 clk pbias up_lag1 dn_lag1 pd_case
xlag2 vdd 0 late60 early60 clk pbias up_lag2 dn_lag2 pd_case
xlag3 vdd 0 late40 early60 clk pbias up_lag3 dn_lag3 pd_case
xlag4 vdd 0 late60 early40 clk pbias up_lag4 dn_lag4 pd_case

.control
set num_threads=1
save v(up_lead1) v(dn_lead1) v(up_lead2) v(dn_lead2) v(up_lead3) v(dn_lead3) v(up_lead4) v(dn_lead4)
+ v(up_lag1) v(dn_lag1) v(up_lag2) v(dn_lag2) v(up_lag3) v(dn_lag3) v(up_lag4) v(dn_lag4)
tran 0.02n $&sim_end 0 0.1n

* average over the last four periods, on a uniform time grid
linearize
let in_window = time ge (sim_end - window)
let expected = vdd * skew / period
let worst = 0
foreach case lead1 lead2 lead3 lead4
  let settled = mean((v(up_$case) - v(dn_$case)) * in_window) / mean(in_window)
  let error = 100 * abs(settled - expected) / expected
  if error gt worst
    let worst = error
  end
end
foreach case lag1 lag2 lag3 lag4
  let settled = mean((v(up_$case) - v(dn_$case)) * in_window) / mean(in_window)
  let error = 100 * abs(settled + expected) / expected
  if error gt worst
    let worst = error
  end
end
echo "gain_error_pct = $&worst"
rusage time
.endc

.end
