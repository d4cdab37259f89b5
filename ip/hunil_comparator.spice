* Hunil decision comparator: pmos-input preamp, clocked latch, set-reset output
.subckt hunil_comparator vdd vss inp inn clk pbias out

* preamp tail
* One copy of the pbias unit (w=4 l=1), the 0.07 mW budget.
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, common-centroid units
* Four 3 um2 units a side give 12 um2 per input (2.4 mV pair sigma), drawn as ABBA over BAAB
* with a dummy at each row end. Bulk at vdd lifts the sources, which keeps the pair saturated
* with its gates near 0 V.
xin_p1 pre_n inp tail vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_p2 pre_n inp tail vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_p3 pre_n inp tail vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_p4 pre_n inp tail vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_n1 pre_p inn tail vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_n2 pre_p inn tail vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_n3 pre_p inn tail vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin_n4 pre_p inn tail vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* loads: diode against cross-coupled nfet
* At least 4 um2 each. The cross pair has 0.83 of the diode's w/l, which leaves about a sixth of the
* diode's conductance and a gain near 14, while each load's gm stays under half the input pair's.
xload_dp pre_p pre_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dn pre_n pre_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_xp pre_p pre_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_xn pre_n pre_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch, clk high evaluates
* The nmos input pair (w=4 l=0.3, 1.2 um2) keeps its offset, divided by the preamp gain, near 0.5 mV.
* We use nmos inputs because the preamp outputs sit near 0.8 V, where a pmos pair stays off at 1.62 V and -20 C.
xl_tail ltail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ina node_a pre_p ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_inb node_b pre_n ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair, near minimum for speed
xl_na set_n reset_n node_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_nb reset_n set_n node_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_pa set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_pb reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while clk is low, minimum size
xl_ca set_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl_cb reset_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl_cc node_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl_cd node_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset stage, NAND pair
* Minimum pfets against 1 um series nfets. Both latch outputs see the same load.
xsr_n1 q_mid set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_n2 q qb q_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_p1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr_p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr_n3 qb_mid reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_n4 qb q qb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsr_p3 qb reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr_p4 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
* Drives rx_data off the macro, a few fF to tens of fF.
xout_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hunil_comparator
