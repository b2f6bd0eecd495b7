* guard_dnw: written by pamkit netlist from designs/cells.toml, do not edit
.subckt guard_dnw d g s b w
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s s s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends guard_dnw
