* ota_bench: parameters of the benches from the chosen point, written by pamkit netlist from designs/ota.toml, do not edit
* The input common mode is vdd/2 + shift: 0.1559 V at 1.14 V.
.param shift=-0.4141
