.subckt lo_buffer IN_P IN_N OUT_P OUT_N FORCE_P FORCE_N VDD VSS

* input coupling
xcc_p IN_P G1_P sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; 0.3 pF, about 8x the first stage input
xcc_n IN_N G1_N sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; 0.3 pF

* self-biased first stage
* The feedback resistor holds each input at its own trip point, so the first
* stage adds no offset. The lvt pfet keeps the stage out of deep subthreshold
* at 1.62 V and -40 C, where a standard pfet leaves only about 1 uA.
xm1n_p A1_P G1_P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; gain at the slow corner
xm1p_p A1_P G1_P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; 3x the nfet, equal large-signal current
xrf_p A1_P G1_P VSS sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 k, coupling corner well below the LO
xm1n_n A1_N G1_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; as P
xm1p_n A1_N G1_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; as P
xrf_n A1_N G1_N VSS sky130_fd_pr__res_high_po w=0.35 l=50 ; as P

* self-biased second stage
* A1 is still close to a sine, so this second coupling removes the trip
* mismatch between stages 1 and 2, which set most of the duty error. The force
* gates act here because the chain must be DC-coupled from them to the switches.
xc2_p A1_P FORCE_P sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; 0.3 pF, loses about 14 % of A1
xc2_n A1_N FORCE_N sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 ; 0.3 pF
xm2n_p A2_P FORCE_P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; copy of stage 1
xm2p_p A2_P FORCE_P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; copy of stage 1
xrf2_p A2_P FORCE_P VSS sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 k, which the force gates overpower
xm2n_n A2_N FORCE_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; as P
xm2p_n A2_N FORCE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=25.16 ps=25.16 ; as P
xrf2_n A2_N FORCE_N VSS sky130_fd_pr__res_high_po w=0.35 l=50 ; as P

* third stage
xm3n_p A3_P A2_P VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; load on stage 2 close to its own gate area
xm3p_p A3_P A2_P VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; 3.3x the nfet, balanced edges at ss
xm3n_n A3_N A2_N VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; as P
xm3p_n A3_N A2_N VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; as P

* cross-coupling between the chains
xmxn_p A3_N A3_P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, a third of stage 3
xmxp_p A3_N A3_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak, a fifth of stage 3
xmxn_n A3_P A3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as P
xmxp_n A3_P A3_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as P

* switch-gate drivers
* The pull-up is stronger than the pull-down, so OUT_P and OUT_N cross above
* mid-rail and a switch pair is never off at once. Stage 2 averages its own
* output, so its duty settles near its trip point over VDD and already lengthens
* each output's high time. More pull-up would only add overlap and cost gain.
xm4n_p OUT_P A3_P VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; two w=32 switch gates plus wire
xm4p_p OUT_P A3_P VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 2.7x the nfet, crossing near 0.9 V at ss
xm4n_n OUT_N A3_N VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as P
xm4p_n OUT_N A3_N VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as P

.ends lo_buffer
