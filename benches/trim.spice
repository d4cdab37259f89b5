* Hunil trim search: ring, limiter and bias on transistors, trim logic in Icarus

.param test_on = 600n
.param test_off = {test_on + 24600n}
.param xtrtol = 3
.param search_xtrtol = 7
.csparam xtrtol = {xtrtol}
.csparam search_xtrtol = {search_xtrtol}
.csparam test_off = {test_off}
.param measure_from = {test_off + 200n}
.param sim_end = {measure_from + 2000n}
.csparam sim_end = {sim_end}
.csparam measure_from = {measure_from}
.csparam supply = {vdd}

.include benches/body_channel.spice
.include benches/drivers.spice

.include benches/ring_fixture.spice

.include benches/trim_logic.spice

.control
set num_threads=1
* The search only counts ring cycles, so it runs at a looser tolerance than the measurement after it
set xtrtol = $&search_xtrtol
* KLU took 16 % less CPU than the default solver on the first 8 us of the rx deck, with the same time points
option klu
save v(vco_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
stop when time = $&test_off
tran 0.1n $&sim_end 0 0.3n
set xtrtol = $&xtrtol
resume

* searched code
let t_code = measure_from
meas tran code_b4 find v(trim4) at=$&t_code
meas tran code_b3 find v(trim3) at=$&t_code
meas tran code_b2 find v(trim2) at=$&t_code
meas tran code_b1 find v(trim1) at=$&t_code
meas tran code_b0 find v(trim0) at=$&t_code
let half = supply / 2
let code = 16 * (code_b4 gt half) + 8 * (code_b3 gt half) + 4 * (code_b2 gt half) + 2 * (code_b1 gt half) + (code_b0 gt half)
meas tran done_at when v(done)=$&half rise=1

* free-running frequency over 60 cycles with the code held
meas tran edge_first when v(vco_out)=$&half rise=1 from=$&measure_from
meas tran edge_last when v(vco_out)=$&half rise=61 from=$&measure_from
let f_trimmed_mhz = 60 / (edge_last - edge_first) / 1e6

echo "f_trimmed_mhz = $&f_trimmed_mhz"
echo "code = $&code"
rusage time tranpoints
.endc
.end
