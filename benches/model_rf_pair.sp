kenduo model parameters: rf pair dc sweep, rf input network at 2.42 GHz and test offset
* scripts/model_bench.py puts the corner's header and cells after this title line

vsup vdd 0 {vdd}

* pair on dc gates: switches held in state (+,+), so tail_a conducts; drains at the if common mode
xbias vb_rf vcm_ref vbn vdd 0 bias
vdiff gate_diff 0 0
bgate_p gate_p 0 v = v(vb_rf) + v(gate_diff) / 2
bgate_n gate_n 0 v = v(vb_rf) - v(gate_diff) / 2
xcore out_p out_n gate_p gate_n vdd 0 vdd 0 0 mixer_core
vout_p out_p 0 {0.6 * vdd}
vout_n out_n 0 {0.6 * vdd}

* rf input network into the same pair, port driven through 25 ohm a leg
xbias_rf vb_rf2 vcm_ref2 vbn2 vdd 0 bias
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 25
rrf_n rf_src_n rf_n 25
xrf rf_p rf_n grf_p grf_n vb_rf2 0 vdd 0 rf_input
xcore_rf rout_p rout_n grf_p grf_n vdd 0 vdd 0 0 mixer_core
vrout_p rout_p 0 {0.6 * vdd}
vrout_n rout_n 0 {0.6 * vdd}
cw_vb2 vb_rf2 0 50f

* test offset network enabled, port terminated
xbias_test vb_rf3 vcm_ref3 vbn3 vdd 0 bias
rterm_p tp 0 25
rterm_n tn 0 25
xrf_test tp tn tgrf_p tgrf_n vb_rf3 vdd vdd 0 rf_input
xcore_test tout_p tout_n tgrf_p tgrf_n vdd 0 vdd 0 0 mixer_core
vtout_p tout_p 0 {0.6 * vdd}
vtout_n tout_n 0 {0.6 * vdd}
cw_vb3 vb_rf3 0 50f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let test_offset = v(tgrf_p) - v(tgrf_n)
let stack_current = -i(vout_p) - i(vout_n)
echo "test_offset $&test_offset" > model_rf_pair_op.txt
echo "stack_current $&stack_current" >> model_rf_pair_op.txt

dc vdiff -0.2 0.2 0.005
let core_current = i(vout_p) - i(vout_n)
wrdata model_rf_pair_dc.txt core_current

ac lin 1 2.42g 2.42g
let port = v(rf_p) - v(rf_n)
let gate = v(grf_p) - v(grf_n)
let rf_current = i(vrout_p) - i(vrout_n)
let port_gain = mag(gate / port)
let rf_transconductance = mag(rf_current / gate)
echo "port_gain $&port_gain" > model_rf_pair_ac.txt
echo "rf_transconductance $&rf_transconductance" >> model_rf_pair_ac.txt
.endc
.end
