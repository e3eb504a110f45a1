kenduo untrimmed if offset with the lo running and the rf port terminated
.include circuits/kenduo.spice
.param vdd=1.8
.options num_threads=1

* supply
vdd vdd 0 {vdd}

* lo, 400 mV peak-to-peak differential emf, 25 ohm a leg
vlo_p lo_src_p 0 sin(0 0.1 1.2g)
vlo_n lo_src_n 0 sin(0 -0.1 1.2g)
rlo_p lo_src_p lo_p 25
rlo_n lo_src_n lo_n 25

* rf port terminated by the source impedance
rrf_p rf_p 0 25
rrf_n rf_n 0 25

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 0 0 0 0 decision_p decision_n kenduo

* if load
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)

* the lo buffers' coupling capacitors recharge through their 50 kohm self-bias for about
* 70 ns, so scripts/offset_post.py reads two windows from 90 ns on
tran 10p 120n 0 20p
let vdiff = v(if_p) - v(if_n)
wrdata offset.txt vdiff
.endc
.end
