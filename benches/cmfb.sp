kenduo common-mode loop on the whole circuit: loop gain by double injection, reference steps, amplifier output range
.include circuits/kenduo.spice
.param vdd=1.8
.options num_threads=1

vsup vdd 0 {vdd}

* lo through 25 ohm a leg, off until the last step
vlo_p lo_src_p 0 sin(0 0 1.2g)
vlo_n lo_src_n 0 sin(0 0 1.2g)
rlo_p lo_src_p lo_p 25
rlo_n lo_src_n lo_n 25

* the force gates freeze the switches in state (+,+) until the last step
vforce force_en 0 {vdd}
vsign_i sign_i 0 {vdd}
vsign_q sign_q 0 {vdd}

* rf port terminated by the source impedance
rrf_p rf_p 0 25
rrf_n rf_n 0 25

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n 0 force_en sign_i sign_q 0 decision_p decision_n kenduo

* if load
cif_p if_p 0 1p
cif_n if_n 0 1p

* loop probe across the link from the amplifier output to the load gates
* vprobe is zero at dc, so the link is shorted and carries no current in the current run
vprobe xdut.xload.gate xdut.xload.out dc 0 ac 0
iprobe 0 xdut.xload.out dc 0 ac 0

* reference step, 10.4 mV through 1 kohm against the divider's 24 kohm
* VCM_REF drives only the gate of the amplifier's reference input, which is outside the loop,
* so overriding it moves the loop's input and leaves the loop itself as it is. rstep stays
* open for the ac runs and closes for the transients, with vbase at the reference's own level.
vbase step_base 0 dc 0
vstep step_src step_base dc 0 pulse(0 10.4m 50n 0.2n 0.2n 150n 1u)
rstep step_src xdut.vcm_ref 1e12

* open-loop copy with both if nodes forced, for the output range and the tap resistance
x2 if2 if2 vcm2 vbn2 vdd 0 load_cmfb
rtop vdd vcm2 40k
rbot vcm2 0 60k
ccm vcm2 0 20f
ibn vdd vbn2 20u
xbn vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
eforce nforce 0 vcm2 0 1
vdiff if2 nforce dc 0
itap 0 x2.cm dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* twelve digits in the files, because the step overshoot is a few microvolts on 1 V
set numdgt=12

* raw data for scripts/cmfb_post.py
* a vector that a failed analysis did not make reads as false in the checks below

* operating point with the switches frozen
op
if length(v(if_p)) * length(v(if_n)) * length(v(xdut.xload.gate)) * length(v(xdut.vcm_ref)) = 1
  let reference = v(xdut.vcm_ref)
  set reference = "$&reference"
  print v(if_p) v(if_n) v(xdut.xload.gate) v(xdut.vcm_ref) > cmfb_values.txt
else
  echo "error: operating point failed"
  quit 1
end

* voltage injection
alter vprobe acmag = 1
ac dec 20 1k 10g
wrdata cmfb_vinj.txt v(xdut.xload.out) v(xdut.xload.gate)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
wrdata cmfb_iinj.txt i(vprobe)

* centre tap of the forced copy driven with 1 A
alter iprobe acmag = 0
alter itap acmag = 1
ac lin 1 1k 1k
if length(v(x2.cm)) = 1
  wrdata cmfb_tap.txt v(x2.cm)
else
  echo "error: tap impedance run failed"
  quit 1
end
alter itap acmag = 0

* amplifier output over +-0.2 V of input difference
dc vdiff -0.2 0.2 5m
let sweep = "v-sweep"
if sweep[length(sweep) - 1] > 0.1999
  wrdata cmfb_range.txt v(x2.out)
else
  echo "error: output range sweep did not finish"
  quit 1
end

* closed-loop step of the reference, 10 mV up and back down, switches frozen
alter vbase dc = $reference
alter rstep resistance = 1k
save v(if_p) v(if_n)
let pulse = @vstep[pulse]
let step_up = pulse[2]
let step_down = pulse[2] + pulse[3] + pulse[5]
echo "step_up $&step_up" >> cmfb_values.txt
echo "step_down $&step_down" >> cmfb_values.txt
tran 0.1n 350n
let tend = time[length(time) - 1]
if tend > 349.9n
  wrdata cmfb_step.txt v(if_p) v(if_n)
else
  echo "error: frozen step transient did not finish"
  quit 1
end

* the same step with the lo running, from 250 ns on, because the common mode creeps for about
* 200 ns after the lo starts (slow corner); 10 ps steps, because at 20 ps the time points beat
* with the lo and leave about 1 mV of false ripple on the common mode
alter vforce dc = 0
alter @vlo_p[sin] = [ 0 0.1 1.2g ]
alter @vlo_n[sin] = [ 0 -0.1 1.2g ]
alter @vstep[pulse] = [ 0 10.4m 250n 0.2n 0.2n 75n 1u ]
let pulse = @vstep[pulse]
let lo_step_up = pulse[2]
let lo_step_down = pulse[2] + pulse[3] + pulse[5]
echo "lo_step_up $&lo_step_up" >> cmfb_values.txt
echo "lo_step_down $&lo_step_down" >> cmfb_values.txt
tran 10p 400n 0 10p
let tend = time[length(time) - 1]
if tend > 399.9n
  wrdata cmfb_step_lo.txt v(if_p) v(if_n)
else
  echo "error: lo-running step transient did not finish"
  quit 1
end
.endc
.end
