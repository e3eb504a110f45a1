.subckt mixer_core OUT_P OUT_N GRF_P GRF_N LOI_P LOI_N LOQ_P LOQ_N VSS

* junction areas and perimeters are the drawn ones, shared diffusions split between fingers
* fingers are 8 um and 12.5 um wide, so each sits in the same model bin as the whole device

* i pair, two devices a side so every lo line sees the same two gates
* 64 um a side keeps the drop near 0.02 V at 2 mA with rail-to-rail gates
* four fingers each, common-centroid with the other side, drains shared in pairs
xi_p1 x_p LOI_P VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.8 as=7.8 pd=33.2 ps=37.95
xi_p2 x_p LOI_P VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.8 as=7.8 pd=33.2 ps=37.95
xi_n1 x_n LOI_N VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.8 as=7.8 pd=33.2 ps=37.95
xi_n2 x_n LOI_N VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.8 as=7.8 pd=33.2 ps=37.95

* q pairs, cross-connected so tail_a conducts when sign(I) sign(Q) > 0
* 32 um at 2 mA drops about 0.03 V
* four fingers each; xq_pa and xq_na hold the strip ends, so their sources are larger
xq_pa tail_a LOQ_P x_p VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.8 as=7.2 pd=33.2 ps=49.8
xq_nb tail_b LOQ_N x_p VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.8 as=4.8 pd=33.2 ps=33.2
xq_pb tail_b LOQ_P x_n VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.8 as=4.8 pd=33.2 ps=33.2
xq_na tail_a LOQ_N x_n VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.8 as=7.2 pd=33.2 ps=49.8

* rf pair on tail_a, drains crossed so a positive rf with tail_a on pulls OUT_N down
* 200 x 0.2 um keeps the 40 um2 matching area at a short length, to limit the source
* capacitance that a pair must charge with its own current when its tail opens at 2fLO
* sixteen fingers, interleaved with the pair on tail_b that shares the drain
xra_p OUT_N GRF_P sa_p VSS sky130_fd_pr__nfet_01v8 w=200 l=0.2 nf=16 ad=30 as=33.75 pd=204.8 ps=230.4
xra_n OUT_P GRF_N sa_n VSS sky130_fd_pr__nfet_01v8 w=200 l=0.2 nf=16 ad=30 as=33.75 pd=204.8 ps=230.4
* 50 ohm at 20 um width keeps the head resistance mismatch inside the offset budget
xrsa_p sa_p tail_a VSS sky130_fd_pr__res_high_po w=20 l=1.8
xrsa_n sa_n tail_a VSS sky130_fd_pr__res_high_po w=20 l=1.8

* rf pair on tail_b, drains straight
xrb_p OUT_P GRF_P sb_p VSS sky130_fd_pr__nfet_01v8 w=200 l=0.2 nf=16 ad=30 as=33.75 pd=204.8 ps=230.4
xrb_n OUT_N GRF_N sb_n VSS sky130_fd_pr__nfet_01v8 w=200 l=0.2 nf=16 ad=30 as=33.75 pd=204.8 ps=230.4
xrsb_p sb_p tail_b VSS sky130_fd_pr__res_high_po w=20 l=1.8
xrsb_n sb_n tail_b VSS sky130_fd_pr__res_high_po w=20 l=1.8
.ends mixer_core
