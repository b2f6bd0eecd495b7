* ota_sink_replica: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_sink_replica d g s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_sink_replica
* ota_bottom_replica: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_bottom_replica d g s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s s s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_bottom_replica
* ota_leg_tail: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_leg_tail d g s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_leg_tail
* ota_tail_replica: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_tail_replica d g s b
XM1 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_tail_replica
* ota_leg_source: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_leg_source d g s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_leg_source
* ota_source_replica: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_source_replica d g s b
XM1 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM11 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM12 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_source_replica
* ota_leg_cascode: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_leg_cascode d g s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_leg_cascode
* ota_top_bias: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_top_bias d g s b
XM1 s s s b sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s s s b sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_top_bias
* ota_leg_bottom: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_leg_bottom d g s b
XM1 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_leg_bottom
* ota_bottom_bias: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_bottom_bias d g s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g n1 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 n1 g n2 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 n2 g d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d d d b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_bottom_bias
* ota_bottom_decap: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_bottom_decap d g s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM11 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM12 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM13 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM14 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM15 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM16 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM17 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM18 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM19 d g s b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM20 s g d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM21 d d d b sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_bottom_decap
* ota_bias: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_bias vdd vss ibias vbp vbs vb3 vb4
XI1 replica ibias vss vss ota_sink_replica
XI2 ibias vb3 replica vss ota_bottom_replica
XI3 vbp ibias vss vss ota_leg_tail
XI4 vbp vbp vdd vdd ota_tail_replica
XI5 vbs ibias vss vss ota_leg_source
XI6 vbs vbs vdd vdd ota_source_replica
XI7 vb4 ibias vss vss ota_leg_cascode
XI8 vb4 vb4 vdd vdd ota_top_bias
XI9 vb3 vbp vdd vdd ota_leg_bottom
XI10 vb3 vb3 vss vss ota_bottom_bias
XI11 vss vb3 vss vss ota_bottom_decap
.ends ota_bias
