* Tester and trim logic around the macro: reference, reset, test mode, the logic in Icarus and its drivers
* The including deck sets test_on and test_off, drives en and holds vco_out and trim4 to trim0.

* tester: reference, reset and test mode
Vref ref_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Rref ref_src ref_in 100
xref vdd 0 ref_in ref_clk bench_buffer
* Reset, test mode and the trim code drive logic inputs and static gates, so they come through a plain source
* impedance. The five trim-code buffers alone took 7 % of the CPU of the rx deck's first 3 us.
Vreset reset_src 0 pwl(0 0 400n 0 401n {vdd})
Rreset reset_src rst_n 100
creset rst_n 0 2f
Vtest test_src 0 pwl(0 0 {test_on} 0 {test_on + 1n} {vdd} {test_off} {vdd} {test_off + 1n} 0)
Rtest test_src test_mode 100
ctest test_mode 0 2f

* trim logic in Icarus; the VCO clock is taken through a real gate
xvco_gate vdd 0 vco_out vco_clk bench_inverter
cvco_gate vco_clk 0 2f
.model to_logic adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2})
.model from_logic dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.2n t_fall = 0.2n)
.model trim_logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/hunil_trim_cosim.vvp"]
Vzero zero 0 0
ato_logic [ref_clk vco_clk rst_n en test_mode zero zero zero zero zero zero]
+ [d_ref d_vco d_rst d_en d_test d_code4 d_code3 d_code2 d_code1 d_code0 d_load] to_logic
alogic [d_ref d_vco d_rst d_en d_test d_code4 d_code3 d_code2 d_code1 d_code0 d_load]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done d_error] trim_logic
afrom_logic [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done d_error]
+ [logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 done trim_error] from_logic

* trim code drivers, about a small standard cell's output resistance
Rtrim4 logic_trim4 trim4 1k
Rtrim3 logic_trim3 trim3 1k
Rtrim2 logic_trim2 trim2 1k
Rtrim1 logic_trim1 trim1 1k
Rtrim0 logic_trim0 trim0 1k
