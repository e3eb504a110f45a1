kenduo conversion gain transient for the model agreement, the conv bench's 2.42 GHz run
* scripts/agreement_bench.py puts the corner's header and cells after this title line
.include circuits/kenduo.spice

vdd vdd 0 {vdd}

* lo, 400 mV peak-to-peak differential emf, 25 ohm a leg
vlo_p lo_src_p 0 sin(0 0.1 1.2g)
vlo_n lo_src_n 0 sin(0 -0.1 1.2g)
rlo_p lo_src_p lo_p 25
rlo_n lo_src_n lo_n 25

* rf, -30 dBm available, 25 ohm a leg, from 100 ns
vrf_p rf_src_p 0 sin(0 10m 2.42g 100n)
vrf_n rf_src_n 0 sin(0 -10m 2.42g 100n)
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
.endc
.end
