* hunil_limiter: three self-biased inverters with resistive feedback, AC-coupled
.subckt hunil_limiter vdd vss en in out

* power-down
XEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* one header a stage
* A shared header would close a loop from the last stage's supply current back to stage 1. L=0.25 because
* minimum-length pfets this wide leak near a microamp at ff_hot. Stage 1's rail has its own filter capacitor.
XH1 rail1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR1 vss rail1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=20 m=3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XH2 rail2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH3 rail3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input coupling
* 3.2 pF puts the input corner at 1.4 MHz at tt (1.0 to 1.8 MHz over the corners).
* Keep it equal to the inter-stage capacitors. A larger one moves the first stage's
* low-frequency loop crossing onto the second stage's coupling pole and costs about 9 degrees.
XCIN in g1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* stage 1
* lvt on both sides: at ss_cold and 1.62 V the regular pfet barely conducts at mid-rail
* L=0.5 for intrinsic gain near 30, W 1.5/3.5 centres the trip point and gives about 50 uA at tt
XMN1 o1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP1 o1 g1 rail1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
* about 190 kOhm at tt, far above the output resistance, and still 48 dB with the passives low at ss
XRF1 o1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=200

* stage 2
* Each stage is coupled through a MIM so that it sits at its own trip point and offsets never add up.
XC12 o1 g2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XMN2 o2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP2 o2 g2 rail2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XRF2 o2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=200

* stage 3
XC23 o2 g3 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XMN3 out g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP3 out g3 rail3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XRF3 out g3 vss sky130_fd_pr__res_high_po w=0.35 l=200

* outputs held low in standby
* A low lim leaves the ring's injection pfet holding ring1 high. Every stage is held, so no coupling capacitor
* ends at a floating node.
XPD1 o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 o2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire and MIM bottom-plate loads
* The kit's MIM model has no bottom-plate capacitance, so we put an estimate on the driving side of each capacitor.
C_in in vss 60f
C_o1 o1 vss 50f
C_o2 o2 vss 50f
C_g1 g1 vss 5f
C_g2 g2 vss 5f
C_g3 g3 vss 5f
C_out out vss 5f
.ends hunil_limiter
