* an extracted core with one of the c1 switches missing
.subckt ember_core vdd vss inp inn xp xn out vcm ib settle c0 c1 wellp welln
Cw0 c0 vss 6.9023e-16
X32 xcaps_bl12 c0 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 xota_bnc_4 xota_vbnc xota_bnc_5 vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.15 ps=1.3 w=1 l=20
X51 net_416_075_4_5 c1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 xn inn sky130_fd_pr__cap_mim_m3_1 l=31.85 w=31.1
.ends ember_core
