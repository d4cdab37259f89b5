* hunil_limiter: five inverter stages, each behind its own high-pass section, biased by a servo per stage
.subckt hunil_limiter vdd vss en in out

* power-down
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* one header a stage
* A shared header would close a loop from the later stages' supply current back to stage 1. Stage 1 draws
* the most gain from its rail, so its header is narrow and its rail carries about 18 pF. L=0.25 keeps the
* wide headers from leaking near a microamp at ff_hot.
XH1 rail1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCR1 vss rail1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=20 m=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
XH2 rail2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH3 rail3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH4 rail4 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH5 rail5 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 1
* 1.6 pF into 5.9 kOhm puts the corner at 17 MHz at tt. The channel drives it from a few hundred ohms,
* so the resistor can be low, which keeps its noise under that of the stage.
XCIN in g1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XRS1 b1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=5
* wider than the later stages for noise
* Its rail sits 0.15 V low at tt, so it draws about the same 79 uA as each later stage.
XMN1 o1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 o1 g1 rail1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.67 l=0.35 ad=1.35 as=1.35 pd=9.92 ps=9.92
* L=1.5 load, so the wider input pair still gets a gain near 6
XLN1 o1 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP1 o1 o1 rail1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias servo, loop crossing near 1.5 MHz
* b1 must stay an AC ground against the low section resistor, hence twice the capacitor
XRB1 o1 b1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XCB1 vss b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage 2
* half the resistance of stages 3 to 5 at the same RC, so its noise counts less against stage 1's gain
XC12 o1 g2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XRS2 b2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=30
* lvt on both sides: at ss_cold and 1.62 V the regular pfet barely conducts at mid-rail
* L=0.35 for about twice the transit frequency of L=0.5, which keeps the stage pole at 250 to 450 MHz
XMN2 o2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMP2 o2 g2 rail2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.01 as=1.01 pd=7.58 ps=7.58
* diode-connected inverter as load
* It sets the gain by a ratio of like devices (4.6 to 5.6 at 40 MHz over the corners), and keeps the output
* resistance far under the next section's resistor.
XLN2 o2 o2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP2 o2 o2 rail2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias servo
* b2 is the output low-pass filtered, so the section resistor ends on the stage's own trip point.
* The loop crosses near 4 MHz with more than 80 degrees of margin.
XRB2 o2 b2 vss sky130_fd_pr__res_high_po w=0.35 l=80
XCB2 vss b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage 3
* 76 fF and 61 kOhm alone would put the corner at 35 MHz at tt. The gate's capacitance and the driving
* stage's output resistance add about a third to the time constant, which brings it to about 26 MHz.
XC23 o2 g3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRS3 b3 g3 vss sky130_fd_pr__res_high_po w=0.35 l=60
XMN3 o3 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMP3 o3 g3 rail3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.01 as=1.01 pd=7.58 ps=7.58
XLN3 o3 o3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP3 o3 o3 rail3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB3 o3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=80
XCB3 vss b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage 4
XC34 o3 g4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRS4 b4 g4 vss sky130_fd_pr__res_high_po w=0.35 l=60
XMN4 o4 g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMP4 o4 g4 rail4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.01 as=1.01 pd=7.58 ps=7.58
XLN4 o4 o4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP4 o4 o4 rail4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB4 o4 b4 vss sky130_fd_pr__res_high_po w=0.35 l=80
XCB4 vss b4 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage 5
XC45 o4 g5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRS5 b5 g5 vss sky130_fd_pr__res_high_po w=0.35 l=60
XMN5 out g5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMP5 out g5 rail5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.01 as=1.01 pd=7.58 ps=7.58
* L=3 load on the last stage only, for a wider swing on lim: with L=1 lim stopped 0.26 V short of each
* rail at ff_hot on 5 mV and the lock range fell to 13.8 MHz.
XLN5 out out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP5 out out rail5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB5 out b5 vss sky130_fd_pr__res_high_po w=0.35 l=80
XCB5 vss b5 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* outputs held low in standby
* A low lim leaves the ring's injection pfet holding ring1 high. Every stage is held, so each servo node
* follows its output to vss and no coupling capacitor ends at a floating node.
XPD1 o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 o2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 o3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 o4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD5 out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire and MIM bottom-plate loads
* The kit's MIM model has no bottom-plate capacitance, so we put an estimate on the driving side of each capacitor.
C_in in vss 60f
C_o1 o1 vss 10f
C_o2 o2 vss 7f
C_o3 o3 vss 7f
C_o4 o4 vss 7f
C_g1 g1 vss 5f
C_g2 g2 vss 5f
C_g3 g3 vss 5f
C_g4 g4 vss 5f
C_g5 g5 vss 5f
C_out out vss 5f
.ends hunil_limiter
