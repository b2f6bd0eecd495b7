* ota_sense: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_sense d1 d2 g1 g2 s b
XM1 s s s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g1 d1 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d1 g1 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g2 d2 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d2 g2 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g2 d2 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d2 g2 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g1 d1 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d1 g1 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s g1 d1 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM11 d1 g1 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM12 s g2 d2 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM13 d2 g2 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM14 s s s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM15 s s s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM16 s g2 d2 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM17 d2 g2 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM18 s g1 d1 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM19 d1 g1 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM20 s g1 d1 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM21 d1 g1 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM22 s g2 d2 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM23 d2 g2 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM24 s g2 d2 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM25 d2 g2 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM26 s g1 d1 b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM27 d1 g1 s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM28 s s s b sky130_fd_pr__nfet_03v3_nvt L=0.8 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_sense
* ota_sense_tail: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_sense_tail d1 d2 g1 g2 s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g1 d1 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d1 g1 s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g2 d2 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d2 g2 s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g2 d2 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d2 g2 s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g1 d1 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d1 g1 s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM11 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM12 s g2 d2 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM13 d2 g2 s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM14 s g1 d1 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM15 d1 g1 s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM16 s g1 d1 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM17 d1 g1 s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM18 s g2 d2 b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM19 d2 g2 s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM20 s s s b sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_sense_tail
* ota_cmfb_source: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_cmfb_source d g s b
XM1 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM11 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM12 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM13 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM14 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM15 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM16 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM17 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM18 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM19 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM20 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM21 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM22 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM23 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM24 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM25 s s s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM26 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM27 d g s b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM28 s g d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM29 d d d b sky130_fd_pr__pfet_01v8_lvt L=3 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_cmfb_source
* ota_cmfb_cascode: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_cmfb_cascode d g s b
XM1 s s s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM11 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM12 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM13 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM14 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM15 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM16 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM17 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM18 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM19 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM20 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM21 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM22 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM23 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM24 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM25 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM26 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM27 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM28 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM29 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM30 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM31 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM32 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM33 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM34 s g d b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM35 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM36 s s s b sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_cmfb_cascode
* ota_cmfb_diode: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_cmfb_diode d g s b
XM1 s s s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM4 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM5 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM6 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM7 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM8 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM9 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM10 s g d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM11 d d d b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
.ends ota_cmfb_diode
* ota_cmfb: written by pamkit netlist from designs/ota.toml, do not edit
.subckt ota_cmfb vdd vss outp outn vcm ibias cmfb_out vbs vb4
XI1 vdd y outp vcm sensep vss ota_sense
XI2 vdd y outn vcm sensen vss ota_sense
XI3 sensep sensen ibias ibias vss vss ota_sense_tail
XI4 y vbs vdd vdd ota_cmfb_source
XI5 cmfb_out vb4 y vdd ota_cmfb_cascode
XI6 cmfb_out cmfb_out vss vss ota_cmfb_diode
.ends ota_cmfb
