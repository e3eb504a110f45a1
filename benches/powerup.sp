kenduo power-up of the whole circuit from a 100 ns supply ramp with the lo running
.include circuits/kenduo.spice
.param vdd=1.8
.options num_threads=1

* supply, ramped from zero in 100 ns
vsup vdd_src 0 dc {vdd} pwl(0 0 100n {vdd})
rsup vdd_src vdd 1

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
save v(if_p) v(if_n) v(vdd_src)

* ramp, read 400 ns after its end
tran 10p 500n 0 20p
let tend = time[length(time) - 1]
if tend > 499.9n
  let full = v(vdd_src)[length(time) - 1]
  set full = "$&full"
  wrdata powerup_ramp.txt v(if_p) v(if_n) v(vdd_src)
else
  echo "error: ramp transient did not finish"
  quit 1
end

* the same circuit from its operating point at full supply
* 10 ps steps here, because at 20 ps the time points beat with the lo and move the common
* mode by about 0.5 mV from one window to the next, which would hide whether it has settled
alter @vsup[pwl] = [ 0 $full 1u $full ]
tran 10p 200n 0 10p
let tend = time[length(time) - 1]
if tend > 199.9n
  wrdata powerup_settled.txt v(if_p) v(if_n) v(vdd_src)
else
  echo "error: settled transient did not finish"
  quit 1
end
.endc
.end
