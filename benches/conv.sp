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
* The tone starts 100 ns after the lo, once the if common mode has settled from
* the operating point without lo, so its 50 ns of settling is its own.
vrf_p rf_src_p 0 sin(0 10m {frf} 100n)
vrf_n rf_src_n 0 sin(0 -10m {frf} 100n)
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

* rf start for scripts/conv_post.py, which reads 50 to 250 ns after it
let rf = @vrf_p[sin]
let rf_start = rf[3]
let tstop = rf_start + 250n
echo "rf_start $&rf_start" > conv_values.txt

tran 5p $&tstop 0 10p
let vif = v(if_p) - v(if_n)
let vcm = (v(if_p) + v(if_n)) / 2
let vrf = v(rf_p) - v(rf_n)
let idd = i(vdd)
wrdata conv_wanted.txt vif vcm vrf idd

alterparam frf=1.22g
reset
tran 5p $&tstop 0 10p
let vif = v(if_p) - v(if_n)
let vcm = (v(if_p) + v(if_n)) / 2
let vrf = v(rf_p) - v(rf_n)
let idd = i(vdd)
wrdata conv_leaked.txt vif vcm vrf idd
.endc
.end
