* Hunil phase-detector filter: two equal RC sections
.subckt hunil_filter vss up dn up_f dn_f

* 63 um x 0.69 um high-po (about 30 kOhm) and 14 um x 14 um MIM (about 0.41 pF) give tau near 12.5 ns
* After a 180-degree step in the tone the detector puts out one wrong-sign pulse of up to half a period,
* and at ss_cold the ring takes about 55 ns to relock. With tau near 30 ns such a bit still read wrong at
* the bit centre. The 30 kOhm stays, so the detector's output resistance keeps its share of the gain.
xr_up up up_f vss sky130_fd_pr__res_high_po w=0.69 l=63
xc_up up_f vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xr_dn dn dn_f vss sky130_fd_pr__res_high_po w=0.69 l=63
xc_dn dn_f vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends hunil_filter
