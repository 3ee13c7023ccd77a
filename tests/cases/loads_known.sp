* Known gate loads: two scaled switch cells and a driver that the count skips
.subckt switch a b g gb vdd vss k=1
XN a g b vss sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad=1 as=1 pd=1 ps=1
XP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad=1 as=1 pd=1 ps=1
.ends switch

.subckt driver in out vdd vss
XI out in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1 as=1 pd=1 ps=1
.ends driver

.subckt pair a b g gb vdd vss params: k=1
X1 a m g gb vdd vss switch k={k}
X2 m b g gb vdd vss switch k={k/2}
.ends pair

.subckt top a b clk vdd vss params: scale=0.5
XD clk g vdd vss driver
XP a b g gb vdd vss pair k={scale}
XQ a b gb g vdd vss pair k=1
cw g vss 20f
XC g vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends top
