* Loop gain and phase margin of the bias's Vgs-referenced loop
.include benches/body_channel.spice
.include benches/drivers.spice

* The bias netlist is repeated here with the follower's gate opened for injection, because a deck cannot
* reach inside a cell. Keep it in step with ip/hunil_bias.spice. The gate draws no current, so a series
* voltage source alone gives the loop gain.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bias
XEN1P en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN1N en_b en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN2P en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN2N en_buf en_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN3P clamp en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN3N clamp en_buf 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB gate 0 0 sky130_fd_pr__res_high_po w=0.69 l=490
XM1 loop gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 mirror loop_gate gate 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1 loop mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLOOP 0 loop 0 0 sky130_fd_pr__nfet_01v8 w=18 l=20 ad=5.22 as=5.22 pd=36.58 ps=36.58
XOFF_LOOP loop en_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFF_MIRROR mirror en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU det en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD det gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS mirror det 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOFF_DET det en_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1a sum gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1b sum gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1c sum gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA vdd branch 0 sky130_fd_pr__res_high_po w=0.69 l=490
XSW_A branch en_buf drop 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA drop drop 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMA2 sum drop 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
XOFF_DROP drop en_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMV vterm en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMVD vterm vterm 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMVC sum vterm 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XOFF_VTERM vterm en_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS0 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMS1 nbias sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XOFF_SUM sum en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XOFF_NBIAS nbias clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP pbias gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=68 l=1 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOFF_PBIAS pbias en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* injection at the follower's gate
V_inject loop_gate loop dc 0 ac 1

* the running state, near the tt operating point
.nodeset v(gate)=0.48 v(loop)=1.03 v(mirror)=1.2 v(sum)=1.03 v(nbias)=0.88 v(pbias)=0.43

* real loads: the limiter at rest, the VCO's mirrors and the comparator's tail
Vsource tx 0 dc 0
Xchannel tx rx_in 0 body_channel
Xlimiter vdd 0 vdd rx_in lim hunil_limiter
Xregen vdd 0 vdd lim ref hunil_regenerator
Xvco vdd 0 vdd lim nbias 0 0 0 0 0 vco hunil_vco
Xvco_load vdd 0 vco vco_b bench_inverter
Vlevel level 0 dc 0.3
Rinp level inp 1k
Rinn level inn 1k
Xcomparator vdd 0 inp inn 0 pbias decision hunil_comparator

.control
set num_threads=1
ac dec 40 1k 10g
let loop_gain = -v(loop) / v(loop_gate)
let magnitude_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac dc_gain_db find magnitude_db at=1k
if dc_gain_db le 0
  echo "loop gain under 1 at 1 kHz: no crossover"
end
meas ac crossover when magnitude_db=0 fall=1
meas ac crossing_phase find phase_deg at=crossover
let margin = 180 + crossing_phase
echo "bias_dc_gain_db = $&dc_gain_db"
echo "bias_margin_deg = $&margin"
rusage time
.endc
.end
