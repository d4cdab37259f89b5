* Loop gain and phase margin of each limiter stage
.include benches/body_channel.spice

* The limiter's netlist is repeated here with each feedback resistor opened for
* injection, because a deck cannot reach inside a cell. Keep it in step with
* ip/hunil_limiter.spice.
.param inject_v1=0 inject_i1=0 inject_v2=0 inject_i2=0 inject_v3=0 inject_i3=0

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
XH1 rail1 enb rail_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR1 0 rail1 0 0 sky130_fd_pr__nfet_01v8 w=18 l=20 m=3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XH2 rail2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH3 rail3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCIN rx_in g1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XMN1 o1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP1 o1 g1 rail1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XRF1 o1 r1 0 sky130_fd_pr__res_high_po w=0.35 l=200
XC12 o1 g2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XMN2 o2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP2 o2 g2 rail2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XRF2 o2 r2 0 sky130_fd_pr__res_high_po w=0.35 l=200
XC23 o2 g3 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XMN3 lim g3 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP3 lim g3 rail3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XRF3 lim r3 0 sky130_fd_pr__res_high_po w=0.35 l=200
XPD1 o1 enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD2 o2 enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPD3 lim enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
C_in rx_in 0 60f
C_o1 o1 0 50f
C_o2 o2 0 50f
C_g1 g1 0 5f
C_g2 g2 0 5f
C_g3 g3 0 5f
C_out lim 0 5f

* injection at each break, voltage in series and current into the gate side
V_inject1 g1 r1 dc 0 ac {inject_v1}
I_inject1 0 g1 dc 0 ac {inject_i1}
V_inject2 g2 r2 dc 0 ac {inject_v2}
I_inject2 0 g2 dc 0 ac {inject_i2}
V_inject3 g3 r3 dc 0 ac {inject_v3}
I_inject3 0 g3 dc 0 ac {inject_i3}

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
save v(g1) v(r1) v(g2) v(r2) v(g3) v(r3) i(v_inject1) i(v_inject2) i(v_inject3)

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

* phase margin at every unity crossing, worst of all stages
* Each T is near +30 at 1 kHz with under a degree of phase, so the phase is
* unwrapped from there and the margin is 180 degrees plus the phase.
let margin = 1000
let crossings = 0
foreach loop ac2.loop1 ac4.loop2 ac6.loop3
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
* limiter's feedback stages closed.
alterparam inject_i3=0
alterparam inject_rail=1
reset
ac dec 40 1meg 1g
let rail = db(v(vdd))
let rail_loop_db = vecmax(rail)
echo "rail_loop_db = $&rail_loop_db"
rusage time
.endc
.end
