* Limiter small-signal gain with its real loads, driven through the body channel
.include benches/body_channel.spice

Vdd vdd 0 {vdd}

* channel source, AC only
Vsource tx 0 dc 0 ac 1
Xchannel tx rx_in 0 body_channel

Xlimiter vdd 0 vdd rx_in lim hunil_limiter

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
save v(rx_in) v(lim)
ac lin 41 40meg 60meg
let gain = db(v(lim) / v(rx_in))
let gain_db = vecmin(gain)
echo "gain_db = $&gain_db"

* gain at the 13.56 MHz blocker
ac lin 1 13.56meg 13.56meg
let blocker = db(v(lim) / v(rx_in))
let gain_13_db = vecmax(blocker)
let rejection_db = ac1.gain_db - gain_13_db
echo "gain_13_db = $&gain_13_db"
echo "rejection_db = $&rejection_db"
rusage time
.endc
.end
