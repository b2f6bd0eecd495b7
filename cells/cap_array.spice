* cap_array: written by pamkit netlist from designs/cells.toml, do not edit
.subckt cap_array ta tb b
XC1 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC3 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC4 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC5 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC6 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC7 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC8 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC9 tb b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC10 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC11 tb b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC12 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC13 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC14 tb b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC15 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16 tb b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC17 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC18 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC19 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC20 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC21 tb b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC22 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC23 tb b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC24 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC25 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC26 tb b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC27 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC28 tb b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC29 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC30 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC31 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC32 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC33 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC34 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC35 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC36 b b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends cap_array
