kenduo two-tone intermodulation of the whole circuit, tones at 2.42 and 2.421 GHz
* scripts/iip3_transistors.py puts the corner's header, cells and the level after this title line
.include circuits/kenduo.spice

vdd vdd 0 {vdd}

* lo, 400 mV peak-to-peak differential emf, 25 ohm a leg
vlo_p lo_src_p 0 sin(0 0.1 1.2g)
vlo_n lo_src_n 0 sin(0 -0.1 1.2g)
rlo_p lo_src_p lo_p 25
rlo_n lo_src_n lo_n 25

* two tones of equal available power a tone, 25 ohm a leg
.param tone = {sqrt(0.1 * pwr(10, level / 10))}
vrf1_p rf_src_p rf_mid_p sin(0 {tone} 2.42g)
vrf2_p rf_mid_p 0 sin(0 {tone} 2.421g)
vrf1_n rf_src_n rf_mid_n sin(0 {-tone} 2.42g)
vrf2_n rf_mid_n 0 sin(0 {-tone} 2.421g)
rrf_p rf_src_p rf_p 25
rrf_n rf_src_n rf_n 25

* test inputs held off
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 0 0 0 0 decision_p decision_n kenduo

* if load
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n)
* 200 ns of settling, then two windows of 1 us
tran 5p 2.2u 0 10p
let if_difference = v(if_p) - v(if_n)
let port = v(rf_p) - v(rf_n)
wrdata iip3_transistors.txt if_difference port
.endc
.end
