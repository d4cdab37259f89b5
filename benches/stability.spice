* Loop gain and phase margin of each limiter stage
.include benches/body_channel.spice

* The limiter's netlist is repeated here with each section resistor opened at its gate end for
* injection, because a deck cannot reach inside a cell. Keep it in step with
* ip/hunil_limiter.spice.
.param inject_v1=0 inject_i1=0 inject_v2=0 inject_i2=0 inject_v3=0 inject_i3=0 inject_v4=0 inject_i4=0 inject_v5=0 inject_i5=0

* channel source at zero amplitude
Vsource tx 0 dc 0
Xchannel tx rx_in 0 body_channel

* limiter
* The macro's supply arrives through supply_r, and stage 1's header is fed from rail_in, so that the loop
* through the shared supply can be broken there (see rail_loop_db below).
.param supply_r=1 inject_rail=0
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd {supply_r}
Vrail rail_in vdd dc 0 ac {inject_rail}
XEP enb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN enb vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1 rail1 enb rail_in vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCR1 0 rail1 0 0 sky130_fd_pr__nfet_01v8 w=18 l=20 m=6 ad=5.22 as=5.22 pd=36.58 ps=36.58
XH2 rail2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH3 rail3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH4 rail4 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH5 rail5 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCIN rx_in g1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XRS1 b1 r1 0 sky130_fd_pr__res_high_po w=0.35 l=5
XMN1 o1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 o1 g1 rail1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.67 l=0.35 ad=1.35 as=1.35 pd=9.92 ps=9.92
XLN1 o1 o1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP1 o1 o1 rail1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 o1 b1 0 sky130_fd_pr__res_high_po w=0.35 l=100
XCB1 0 b1 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC12 o1 g2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XRS2 b2 r2 0 sky130_fd_pr__res_high_po w=0.35 l=30
XMN2 o2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMP2 o2 g2 rail2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.01 as=1.01 pd=7.58 ps=7.58
XLN2 o2 o2 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP2 o2 o2 rail2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB2 o2 b2 0 sky130_fd_pr__res_high_po w=0.35 l=80
XCB2 0 b2 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC23 o2 g3 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRS3 b3 r3 0 sky130_fd_pr__res_high_po w=0.35 l=60
XMN3 o3 g3 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMP3 o3 g3 rail3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.01 as=1.01 pd=7.58 ps=7.58
XLN3 o3 o3 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP3 o3 o3 rail3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB3 o3 b3 0 sky130_fd_pr__res_high_po w=0.35 l=80
XCB3 0 b3 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC34 o3 g4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRS4 b4 r4 0 sky130_fd_pr__res_high_po w=0.35 l=60
XMN4 o4 g4 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMP4 o4 g4 rail4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.01 as=1.01 pd=7.58 ps=7.58
XLN4 o4 o4 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP4 o4 o4 rail4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB4 o4 b4 0 sky130_fd_pr__res_high_po w=0.35 l=80
XCB4 0 b4 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XC45 o4 g5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRS5 b5 r5 0 sky130_fd_pr__res_high_po w=0.35 l=60
XMN5 lim g5 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMP5 lim g5 rail5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.01 as=1.01 pd=7.58 ps=7.58
XLN5 lim lim 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP5 lim lim rail5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB5 lim b5 0 sky130_fd_pr__res_high_po w=0.35 l=80
XCB5 0 b5 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPD1 o1 enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 o2 enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 o3 enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD4 o4 enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD5 lim enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
C_in rx_in 0 60f
C_o1 o1 0 10f
C_o2 o2 0 7f
C_o3 o3 0 7f
C_o4 o4 0 7f
C_g1 g1 0 5f
C_g2 g2 0 5f
C_g3 g3 0 5f
C_g4 g4 0 5f
C_g5 g5 0 5f
C_out lim 0 5f

* injection at each break, voltage in series and current into the gate side
V_inject1 g1 r1 dc 0 ac {inject_v1}
I_inject1 0 g1 dc 0 ac {inject_i1}
V_inject2 g2 r2 dc 0 ac {inject_v2}
I_inject2 0 g2 dc 0 ac {inject_i2}
V_inject3 g3 r3 dc 0 ac {inject_v3}
I_inject3 0 g3 dc 0 ac {inject_i3}
V_inject4 g4 r4 dc 0 ac {inject_v4}
I_inject4 0 g4 dc 0 ac {inject_i4}
V_inject5 g5 r5 dc 0 ac {inject_v5}
I_inject5 0 g5 dc 0 ac {inject_i5}

* next stages
Xbias vdd 0 vdd nbias pbias hunil_bias
Xregen vdd 0 vdd lim ref hunil_regenerator
Xvco vdd 0 vdd lim nbias trim4 trim3 trim2 trim1 trim0 vco hunil_vco

* trim code 16 through inverters
XTP4 trim4 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN4 trim4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP3 trim3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN3 trim3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP2 trim2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2 trim2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP1 trim1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN1 trim1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP0 trim0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN0 trim0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* VCO output into the trim logic's input gate
XLP vco_load vco vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN vco_load vco 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* estimated wire load, limiter output to the VCO and regenerator
C_lim lim 0 15f

.control
set num_threads=1
save v(g1) v(r1) v(g2) v(r2) v(g3) v(r3) v(g4) v(r4) v(g5) v(r5) i(v_inject1) i(v_inject2) i(v_inject3) i(v_inject4) i(v_inject5) v(vdd)

* Middlebrook double injection at each break, one voltage and one current run
* per stage, combined as T = (Tv Ti - 1) / (Tv + Ti + 2)
alterparam inject_v1=1
reset
ac dec 40 1k 10g
let tv = -v(r1) / v(g1)
alterparam inject_v1=0
alterparam inject_i1=1
reset
ac dec 40 1k 10g
let ti = i(v_inject1) / (1 - i(v_inject1))
let loop1 = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
alterparam inject_i1=0

alterparam inject_v2=1
reset
ac dec 40 1k 10g
let tv = -v(r2) / v(g2)
alterparam inject_v2=0
alterparam inject_i2=1
reset
ac dec 40 1k 10g
let ti = i(v_inject2) / (1 - i(v_inject2))
let loop2 = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
alterparam inject_i2=0

alterparam inject_v3=1
reset
ac dec 40 1k 10g
let tv = -v(r3) / v(g3)
alterparam inject_v3=0
alterparam inject_i3=1
reset
ac dec 40 1k 10g
let ti = i(v_inject3) / (1 - i(v_inject3))
let loop3 = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
alterparam inject_i3=0

alterparam inject_v4=1
reset
ac dec 40 1k 10g
let tv = -v(r4) / v(g4)
alterparam inject_v4=0
alterparam inject_i4=1
reset
ac dec 40 1k 10g
let ti = i(v_inject4) / (1 - i(v_inject4))
let loop4 = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
alterparam inject_i4=0

alterparam inject_v5=1
reset
ac dec 40 1k 10g
let tv = -v(r5) / v(g5)
alterparam inject_v5=0
alterparam inject_i5=1
reset
ac dec 40 1k 10g
let ti = i(v_inject5) / (1 - i(v_inject5))
let loop5 = (ac9.tv * ti - 1) / (ac9.tv + ti + 2)

* phase margin at every unity crossing, worst of all stages
* Each T is between +5 and +9 at 1 kHz with under a degree of phase, so the phase is
* unwrapped from there and the margin is 180 degrees plus the phase.
let margin = 1000
let crossings = 0
foreach loop ac2.loop1 ac4.loop2 ac6.loop3 ac8.loop4 ac10.loop5
  let gain = mag($loop)
  let phase = 180 / pi * cph($loop)
  let n = length(gain)
  let k = 1
  while k < n
    let straddle = (gain[k-1] - 1) * (gain[k] - 1)
    if straddle <= 0
      let part = (1 - gain[k-1]) / (gain[k] - gain[k-1])
      let here = 180 + phase[k-1] + part * (phase[k] - phase[k-1])
      if here < margin
        let margin = here
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
end

* a loop that never reaches unity gain has no margin to report
if crossings > 0
  echo "phase_margin_deg = $&margin"
end

* loop through the shared supply, broken at stage 1's header
* The return is what the shared rail does when stage 1's own rail is moved by 1 V, every loop of the
* limiter's servo loops closed.
alterparam inject_i5=0
alterparam inject_rail=1
reset
ac dec 40 1meg 1g
let rail = db(v(vdd))
let rail_loop_db = vecmax(rail)
echo "rail_loop_db = $&rail_loop_db"
rusage time
.endc
.end
