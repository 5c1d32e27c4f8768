.subckt pair_flat VSS NA IN VC1
X0 a_10_20.t0 NA.t0 VSS.t0 VSS.t1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
L0 NA IN 1n
.ends
