kenduo conversion gain, 1.22 GHz rejection and supply current
.include circuits/kenduo.spice
.include circuits/bias.spice
.include circuits/lo_ppf.spice
.include circuits/lo_buffer.spice
.include circuits/lo_force.spice
.include circuits/rf_input.spice
.include circuits/mixer_core.spice
.include circuits/load_cmfb.spice
.include circuits/strongarm.spice
.param vdd=1.8
.param frf=2.42g
.options num_threads=1

* supply
vdd vdd 0 {vdd}

* lo, 400 mV peak-to-peak differential emf, 25 ohm a leg
vlo_p lo_src_p 0 sin(0 0.1 1.2g)
vlo_n lo_src_n 0 sin(0 -0.1 1.2g)
rlo_p lo_src_p lo_p 25
rlo_n lo_src_n lo_n 25

* rf, -30 dBm available, 25 ohm a leg
vrf_p rf_src_p 0 sin(0 10m {frf})
vrf_n rf_src_n 0 sin(0 -10m {frf})
rrf_p rf_src_p rf_p 25
rrf_n rf_src_n rf_n 25

* test inputs held off
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 0 0 0 0 decision_p decision_n kenduo

* if load
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set wr_singlescale
save v(if_p) v(if_n) v(rf_p) v(rf_n) i(vdd)
tran 5p 250n 0 10p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let idd = i(vdd)
wrdata conv_wanted.txt vif vrf idd
meas tran if_cm_v avg v(if_p) from=50n to=250n

alterparam frf=1.22g
reset
tran 5p 250n 0 10p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let idd = i(vdd)
wrdata conv_leaked.txt vif vrf idd
.endc
.end
