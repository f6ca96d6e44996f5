* rx_ref
.subckt rx_ref VSS IN OUT

* averager, corner near 10 kHz
xr IN OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=217 $ 1.6 MOhm
xc1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ six of 1.7 pF, 30 um generator limit
xc2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* estimated wire loads
cwout OUT VSS 5f
.ends rx_ref
