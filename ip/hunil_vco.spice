* hunil_vco: current-starved three-stage ring with injection and 5-bit trim
.subckt hunil_vco vdd vss en inj nbias trim4 trim3 trim2 trim1 trim0 out

* reference branch
* The bias diode's L with 17/16 of its width. The extra sixteenth lifts code 16 so that the reach is centred
* between the slowest crossing and the fastest, and the large area keeps this pair out of the ring's mismatch.
XMREF pref nbias vss vss sky130_fd_pr__nfet_01v8 w=17 l=8 ad=4.93 as=4.93 pd=34.58 ps=34.58
* L=8 as in the trim units. Narrow units carry about 1.6 times their share of width, so W=100 and 105 give r near 1.8 %.
XMPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58
XMPCOPY control pref vdd vdd sky130_fd_pr__pfet_01v8 w=105 l=8 ad=30.45 as=30.45 pd=210.58 ps=210.58

* power-down
* With nbias at vss nothing drives pref, which only creeps up through its own diode. Its 17 pF of gates left the
* trim units and XMPCOPY conducting about 1 uA 2 us after en fell, so pref is pulled to vdd, and control and
* pctl to their off rails. L=0.5 keeps each switch's leakage near a pA.
XEP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFF_PREF pref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF_CONTROL control en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFF_PCTL pctl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim array
* Each unit is W=1 L=8 (8 um2), so units match to about 2 % and the MSB step stays monotonic.
* A bit's units share one instance with m=N mult=N: m copies the current and mult scales the kit's mismatch
* draw down to that of N separate units. A drawn array extracts as separate units again.
XMT0 tail0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 tail1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tail2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tail4 pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* current steering
* Every unit runs all the time and a bit only steers its current between control and ground. Switching units off at the source kicked pref, whose 100 ns recovery showed up as uneven steps.
* lvt because the source sits near 0.9 V and a regular pfet barely turns on at ss_cold
XSW0 control trimb0 tail0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDU0 vss trim0 tail0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1 control trimb1 tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDU1 vss trim1 tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2 control trimb2 tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDU2 vss trim2 tail2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3 control trimb3 tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDU3 vss trim3 tail3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW4 control trimb4 tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDU4 vss trim4 tail4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim bit inverters
XTP0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire load, trim array bus
C_control control vss 20f

* control diodes
* lvt on the pfet side, so the starving pfets stay saturated at ss_cold and 1.62 V
* L=2 for the diodes and starving devices halves their share of the ring's mismatch against L=1. The widths
* stay, because wider starving devices put enough drain capacitance on the virtual rails that the ring
* found a second mode near 280 MHz.
XMNC control control vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP pctl control vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC pctl pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ring, stage 1 takes the injection
* Starving devices are half the control diodes. The lvt inverters switch early on the slow starved edges, which
* keeps f at code 16 within about 3 % from ss_cold to ff_hot.
XSP1 s1p pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP1 ring1 ring3 s1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 ring1 ring3 s1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 s1n control vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 s2p pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP2 ring2 ring1 s2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 ring2 ring1 s2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 s2n control vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3 s3p pctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP3 ring3 ring2 s3p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 ring3 ring2 s3n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 s3n control vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MOS loads, W=2 L=3 for 50 MHz at code 16
XCL1 vss ring1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL2 vss ring2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL3 vss ring3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* injection
* Sized for a lock half-range near 20 MHz at tt. Twice as strong, the ring locks over everything but the phase
* at 40 and 60 MHz stays within 10 degrees of zero, which starves the phase detector.
XJN ring1 inj vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJP ring1 inj vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1.5 ad=0.17 as=0.17 pd=1.78 ps=1.78

* output buffer
* Tapped at ring1 through three inverters. Its falling edge trails ring3's rising edge by one stage, which puts the rising edge of out on the regenerator's at f0.
XBP1 buf1 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 buf1 ring1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBP2 buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBP3 out buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN3 out buf2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hunil_vco
