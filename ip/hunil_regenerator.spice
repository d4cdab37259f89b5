* hunil_regenerator: squares the limiter output for the phase detector
.subckt hunil_regenerator vdd vss en in out

* input coupling and replica bias
* The squarer's gate is biased at a replica's trip point, so it switches at the average of the limiter output
* whatever the limiter's own bias is. A threshold off the middle of the swing makes the delay follow the edge's slope.
XCC in gate sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* about 0.4 MOhm, so the coupling's time constant is near 150 ns at tt
XRB replica gate vss sky130_fd_pr__res_high_po w=0.35 l=400
XPR replica replica replica_top vdd sky130_fd_pr__pfet_01v8_lvt w=0.98 l=0.5 ad=0.28 as=0.28 pd=2.54 ps=2.54
XNR replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down
* The replica is cut at its header, and the squarer's input is held at vss, which leaves the squarer's nfet off,
* square high and out low. A low ref keeps the detector's ref flop in its static clear.
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide, so its drop at the replica's current moves the trip point by only a few mV, and L=0.5 because a
* minimum-length pfet this wide leaks hundreds of nA at ff_hot
XHR replica_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* minimum size, so it adds little capacitance to the squarer's input
XHG gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* squarer
* The limiter stage's devices and ratio at reduced width, so the trip point tracks the replica and the limiter
XP1 square gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.96 l=0.5 ad=0.57 as=0.57 pd=4.54 ps=4.54
XN1 square gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 sharp square vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.98 l=0.5 ad=0.28 as=0.28 pd=2.54 ps=2.54
XN2 sharp square vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* matching delay
* Two loaded stages in series keep the rising and falling delays equal, and each settles well within half a
* 60 MHz period at ss_cold. A single stage with the whole delay read 0.3 ns shorter at 60 than at 40 MHz there.
* lvt as in the ring, so the delay scales over the corners as the ring's edge does (1.3 times tt at ss_cold).
XP3 delay1 sharp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 delay1 sharp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCL1 vss delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=3 ad=0.49 as=0.49 pd=3.98 ps=3.98
XP4 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCL2 vss delay2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=3 ad=0.49 as=0.49 pd=3.98 ps=3.98

* output, the VCO buffer's last two stages
XP5 drive delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 drive delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP6 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN6 out drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated MIM bottom plate, on the driving side as in the limiter
C_in in vss 6f
.ends hunil_regenerator
