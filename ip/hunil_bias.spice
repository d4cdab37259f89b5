* hunil_bias: supply-tracking reference current
.subckt hunil_bias vdd vss nbias pbias

* supply branch, (VDD - Vgs)/R
* about 225 kOhm at tt, long and 0.69 um wide to keep its mismatch low
XRA vdd drop vss sky130_fd_pr__res_high_po w=0.69 l=490
* lvt at the same current density as M1, so the two Vgs cancel. L=4 (L=2 in the loop) for matching, since the
* copies set more than half of the sum.
XMA drop drop vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMA2a sum drop vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMA2b sum drop vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Vgs-referenced loop, Vgs/R
XRB gate vss vss sky130_fd_pr__res_high_po w=0.69 l=490
* the W/L of MA at about half its current
* The loop devices keep their small gates. Four times the gate area on this node made the loop oscillate at ff
* and -20 C.
XM1 loop gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt keeps the follower's drain above its source at ss_cold and 1.62 V
XM2 mirror loop gate vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt diode for the same headroom, L=2 so the copy at a lower drain voltage still matches
XMP2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1 loop mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MOS cap, about 3 pF, makes the loop node the dominant pole. Without it the loop relaxes into a 1 MHz oscillation.
XCLOOP vss loop vss vss sky130_fd_pr__nfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58

* four copies of M1 against two of MA
* The sum is 2 (VDD + Vgs) / R rather than 2 VDD / R. Counting the Vgs term twice lifts ss_cold against ff_hot
* by a few percent and leaves the ring's supply sensitivity near 2 % over 10 % of VDD.
XM1a sum gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1b sum gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1c sum gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1d sum gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* det stays high only while the loop is off, and its pull-down copies M1, so the kick ends once the loop carries current.
XMSU det vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD det gate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS mirror det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sum, VDD/R
* lvt diode so the sinks keep about 0.75 V at ss_cold, near the loop's own drain voltage
* 512 um2 each, because this pair's mismatch moved the ring by 3.6 % sigma at 8 um2.
XMS0 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMS1 nbias sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* outputs, unit diodes
* L=8 with the VCO's reference device, which sees the same nbias
* pbias is fed from nbias. At ss_cold its diode needs 1.4 V, which leaves the sink near the edge of saturation.
XMN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNP pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends hunil_bias
