* Hunil phase detector and filter: sign of the filtered output over a phase sweep at 40 and 60 MHz

.include benches/drivers.spice

* The leading input has the short duty and the lagging one the long, the pairing where a flop's clear
* could end its pulse first and flip the sign. 0.45 and 0.57 bound the duty cycles of the regenerator
* and the VCO buffer measured in the receiver.
.param period = 25n
.param degrees = 60
.param duty_short = 0.45
.param duty_long = 0.57
.param early = 5n
.param sim_end = 450n
.param window = 100n
.csparam sim_end = {sim_end}
.csparam window = {window}

* supply ramp
Vdd vdd_src 0 pwl(0 0 20n {vdd})
Rdd vdd_src vdd 0.2
xbias vdd 0 vdd nbias pbias hunil_bias
cnbias nbias 0 20f

* leading and lagging edges
Vlead lead_src 0 pulse(0 {vdd} {early} 0.2n 0.2n {duty_short * period - 0.2n} {period})
Vlag lag_src 0 pulse(0 {vdd} {early + degrees / 360 * period} 0.2n 0.2n {duty_long * period - 0.2n} {period})

* sample clock at 5 MHz for the comparator's kickback
Vclk clk_src 0 pulse(0 {vdd} 100n 0.2n 0.2n 100n 200n)
Rclk clk_src clk_in 100
xclk vdd 0 clk_in clk bench_buffer

* ref leads on one detector and lags on the other
xref_leads vdd 0 lead_src lag_src clk pbias up_lead dn_lead pd_case
xref_lags vdd 0 lag_src lead_src clk pbias up_lag dn_lag pd_case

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

.control
set num_threads=1
save v(up_lead) v(dn_lead) v(up_lag) v(dn_lag)
let sign_errors = 0
let least_mv = 1000
foreach frequency 40 60
  foreach angle 60 120 150
    alterparam period = {1 / $frequency / 1e6}
    alterparam degrees = $angle
    reset
    tran 0.02n $&sim_end 0 0.1n
    linearize
    let in_window = time ge (sim_end - window)
    let leading = mean((v(up_lead) - v(dn_lead)) * in_window) / mean(in_window)
    let lagging = mean((v(up_lag) - v(dn_lag)) * in_window) / mean(in_window)
    let lead_mv = 1000 * leading
    let lag_mv = 1000 * lagging
    echo "$frequency MHz, ref $angle degrees early: $&lead_mv mV, late: $&lag_mv mV"
    if leading le 0
      let sign_errors = sign_errors + 1
    end
    if lagging ge 0
      let sign_errors = sign_errors + 1
    end
    if abs(lead_mv) lt least_mv
      let least_mv = abs(lead_mv)
    end
    if abs(lag_mv) lt least_mv
      let least_mv = abs(lag_mv)
    end
    destroy
  end
end
echo "sign_errors = $&sign_errors"
echo "least_output_mv = $&least_mv"
rusage time
.endc

.end
