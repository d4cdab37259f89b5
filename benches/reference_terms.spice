* Candidate terms for the ring's reference current, each on its own, at the operating point

* Each term is a separate small circuit. Ideal sources stand in for the loops that would set their voltages,
* so this deck only compares how each term moves over corners and crossings. The weights of the terms kept
* in hunil_bias come from these figures and the ring_current bench.

Vdd vdd 0 {vdd}

* supply branch, (VDD - Vgs)/R
Vsupply vdd supply_top 0
XRsupply supply_top supply 0 sky130_fd_pr__res_high_po w=0.69 l=490
XMsupply supply supply 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* long regular pfet on the full supply, into an lvt diode
Vpfet vdd pfet_top 0
XPpfet pfet 0 pfet_top pfet_top sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpfet pfet pfet 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* the same with an lvt pfet
Vpfet_lvt vdd pfet_lvt_top 0
XPpfet_lvt pfet_lvt 0 pfet_lvt_top pfet_lvt_top sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpfet_lvt pfet_lvt pfet_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* pfet and nfet diodes stacked on the supply
Vstack vdd stack_top 0
XPstack stack stack stack_top stack_top sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNstack stack stack 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vgs of the loop device at 5 uA, for the terms below
Iloop vdd loop_gate 5u
XMloop loop_gate loop_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Vgs/R, the loop's own term
Eloop_r loop_r 0 loop_gate 0 1
Vloop_r loop_r loop_r_in 0
XRloop loop_r_in 0 0 sky130_fd_pr__res_high_po w=0.69 l=490

* Vgs across an nfet in triode with its gate on the supply, in place of the resistor
Etriode triode 0 loop_gate 0 1
Vtriode triode triode_in 0
XNtriode triode_in vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vgs/R from a regular diode near its zero-TC point (about 1.1 V, too high for the loop at 1.62 V)
Ihigh vdd high_gate 4u
XMhigh high_gate high_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ehigh_r high_r 0 high_gate 0 1
Vhigh_r high_r high_r_in 0
XRhigh high_r_in 0 0 sky130_fd_pr__res_high_po w=0.69 l=490

.control
set num_threads=1
op
let supply_ua = i(vsupply) * 1e6
let pfet_ua = i(vpfet) * 1e6
let pfet_lvt_ua = i(vpfet_lvt) * 1e6
let stack_ua = i(vstack) * 1e6
let loop_r_ua = i(vloop_r) * 1e6
let triode_ua = i(vtriode) * 1e6
let high_r_ua = i(vhigh_r) * 1e6
let loop_vgs = v(loop_gate)
echo "supply_ua = $&supply_ua"
echo "pfet_ua = $&pfet_ua"
echo "pfet_lvt_ua = $&pfet_lvt_ua"
echo "stack_ua = $&stack_ua"
echo "loop_r_ua = $&loop_r_ua"
echo "triode_ua = $&triode_ua"
echo "high_r_ua = $&high_r_ua"
echo "loop_vgs = $&loop_vgs"
.endc
.end
