* hunil_bias: reference current for the ring, and the comparator's tail
.subckt hunil_bias vdd vss en nbias pbias

* enable, high to run
* Three inverters order the power-down. en_b cuts the loop, the start-up and the pfet term, en_buf then opens
* the supply branch and pulls sum, mirror and pbias up, and clamp holds nbias at vss last, once sum's pull-up
* is on. The pfets are L=0.5 because a 0.84/0.15 pfet leaks about 37 nA at ff_hot.
XEN1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN1N en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN2P en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN2N en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN3P clamp en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN3N clamp en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Vgs-referenced loop, Vgs/R
XRB gate vss vss sky130_fd_pr__res_high_po w=0.69 l=490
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
* loop off, small L=0.5 switches for low leakage and load on the loop's nodes
XOFF_LOOP loop en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFF_MIRROR mirror en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* det stays high only while the loop is off, and its pull-down copies M1, so the kick ends once the loop carries current.
* In standby XMSU is off and det is held at vss, so the kick repeats when en rises.
XMSU det en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD det gate vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS mirror det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFF_DET det en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring reference, three terms summed at sum
* The ring at a fixed current runs about 1.3 times faster at 1.62 V than at 1.98 V, 1.12 times faster at ss
* than at ff and 1.05 to 1.10 times faster cold than hot. No single term follows that without the resistor's
* +14/-15 % corner, so the weights below were fitted to the ring's frequency per microamp at every corner and
* crossing, then set with the reach deck: three loop copies, the supply branch 1.5 times and a 5 um pfet give
* about 6.2, 8.8 and 4.8 uA of the 20 uA at tt.

* Vgs/R, three copies of M1
* flat in VDD, falls when hot
XM1a sum gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1b sum gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1c sum gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* supply branch, (VDD - Vgs)/R
* about 225 kOhm at tt, long and 0.69 um wide to keep its mismatch low
XRA vdd branch vss sky130_fd_pr__res_high_po w=0.69 l=490
* Switch below the resistor, about 0.1 % of the branch voltage at ss_cold. A 16 um pfet above the resistor
* let 0.58 uA through in standby at ff_hot, where this nfet leaks near 0.03 nA.
XSW_A branch en_buf drop vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt at the current density of M1. L=4 for matching, since the copy carries 1.5 times the branch.
XMA drop drop vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMA2 sum drop vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* held at vss in standby
XOFF_DROP drop en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* supply pfet, about (VDD - Vt)^2
* It holds no resistor and rises when hot, which takes back part of the resistor corner and of Vgs/R's fall.
* Gate at vss (en_b) while running, so it needs no start-up. L=20 keeps its share of the ring's mismatch small.
XMV vterm en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMVD vterm vterm vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMVC sum vterm vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* held at vss in standby
XOFF_VTERM vterm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sum
* lvt diode so the sinks keep about 0.75 V at ss_cold, near the loop's own drain voltage
* 512 um2 each, because this pair's mismatch moved the ring by 3.6 % sigma at 8 um2.
XMS0 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMS1 nbias sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
* sum off, W=1 to pull its 10 pF of gate up within about 0.15 us
XOFF_SUM sum en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring output, unit diode
* L=8 with the VCO's reference device, which sees the same nbias
XMN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nbias clamp
XOFF_NBIAS nbias clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator tail
* Its own branch from the loop, so the ring's weights do not move it. About 15.7 uA at ss_cold as before.
* One short copy in place of seven of M1 puts 68 um2 on gate instead of 112 um2.
XMTP pbias gate vss vss sky130_fd_pr__nfet_01v8_lvt w=68 l=1 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* comparator tail off
XOFF_PBIAS pbias en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hunil_bias
