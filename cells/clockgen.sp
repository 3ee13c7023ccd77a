* Betapipe two-phase non-overlapping clock generator with early phases and power-down, on vddd
.subckt clockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pd vddd vssd

* power-down parks the phases with ph1, ph1e and ph2e high and ph2 low
* ckn is held high as if clk were low, so the generator settles in phase 1 through its own
* non-overlap, and pe2 is held high. Every summing node is then on vcmi, every comparator is
* in reset with its latch holding, and clk may run, stop or float without drawing current.
XMPD1 pdb pd vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 pdb pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input buffer, a nand with pdb
* The series pair is twice the width of the single device it replaced, for the same pull-down.
XM1 ckn clk vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPD3 ckn pdb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 ckn clk ckn_s vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4 ckn_s pdb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 ck ckn vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM4 ck ckn vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 enable
* The enable waits for ph2b itself, so the non-overlap includes the real edge of the
* other phase. Four inverters at l=0.75 put the gap near 1.1 ns at ff_cold and 2.5 ns at
* ss_hot into the chain's phase loads; at l=0.65 ff_cold fell to 0.97 ns once the bench
* carried those loads in place of 1 pF.
XM5 fb1_1 ph2b vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 fb1_1 ph2b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 fb1_2 fb1_1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 fb1_2 fb1_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 fb1_3 fb1_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 fb1_3 fb1_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 fb1 fb1_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 fb1 fb1_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a1 low while clk low and ph2 is over
XM13 a1 ckn vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM14 a1 fb1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM15 a1 ckn a1_s vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 a1_s fb1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* early lead, ph1 held high about 0.8 ns after ph1e
* Eight inverters at l=0.34 delay a1. Longer channels slow down at 85 C and stretch the
* spread between ff_cold and ss_hot, so many short stages are used instead.
* pl1 = nand(a1, ad1) rises with a1 falling, like pe1, and falls only once ad1 has risen.
XM17 ld1_1 a1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 ld1_1 a1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 ld1_2 ld1_1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 ld1_2 ld1_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 ld1_3 ld1_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 ld1_3 ld1_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 ld1_4 ld1_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM24 ld1_4 ld1_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 ld1_5 ld1_4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM26 ld1_5 ld1_4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 ld1_6 ld1_5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 ld1_6 ld1_5 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 ld1_7 ld1_6 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 ld1_7 ld1_6 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM31 ad1 ld1_7 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM32 ad1 ld1_7 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM33 pe1 a1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM34 pe1 a1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM35 pl1 a1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM36 pl1 ad1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM37 pl1 a1 pl1_s vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38 pl1_s ad1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ph1e and ph1eb drivers
* The true side passes an always-on transmission gate where the complement has an inverter,
* so both reach their tapered drivers together. The last stage (12/30) gives 0.3 ns to 0.4 ns
* edges into 1 pF at tt, with p/n near 2.5 for equal rise and fall.
XM39 ph1e_t vddd pe1 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM40 ph1e_t vssd pe1 vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM41 ph1e_m ph1e_t vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM42 ph1e_m ph1e_t vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM43 ph1e ph1e_m vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM44 ph1e ph1e_m vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM45 ph1eb_s pe1 vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM46 ph1eb_s pe1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM47 ph1eb_m ph1eb_s vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM48 ph1eb_m ph1eb_s vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM49 ph1eb ph1eb_m vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM50 ph1eb ph1eb_m vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ph1 and ph1b drivers
* The true side passes an always-on transmission gate where the complement has an inverter,
* so both reach their tapered drivers together. The last stage (12/30) gives 0.3 ns to 0.4 ns
* edges into 1 pF at tt, with p/n near 2.5 for equal rise and fall.
XM51 ph1_t vddd pl1 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM52 ph1_t vssd pl1 vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM53 ph1_m ph1_t vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM54 ph1_m ph1_t vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM55 ph1 ph1_m vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM56 ph1 ph1_m vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM57 ph1b_s pl1 vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM58 ph1b_s pl1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM59 ph1b_m ph1b_s vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM60 ph1b_m ph1b_s vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM61 ph1b ph1b_m vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM62 ph1b ph1b_m vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* phase 2 enable
* The enable waits for ph1b itself, so the non-overlap includes the real edge of the
* other phase. Four inverters at l=0.75 put the gap near 1.1 ns at ff_cold and 2.5 ns at
* ss_hot into the chain's phase loads; at l=0.65 ff_cold fell to 0.97 ns once the bench
* carried those loads in place of 1 pF.
XM63 fb2_1 ph1b vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM64 fb2_1 ph1b vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM65 fb2_2 fb2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM66 fb2_2 fb2_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM67 fb2_3 fb2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM68 fb2_3 fb2_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM69 fb2 fb2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM70 fb2 fb2_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a2 low while clk high and ph1 is over
XM71 a2 ck vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM72 a2 fb2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM73 a2 ck a2_s vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM74 a2_s fb2 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* early lead, ph2 held high about 0.8 ns after ph2e
* Eight inverters at l=0.34 delay a2. Longer channels slow down at 85 C and stretch the
* spread between ff_cold and ss_hot, so many short stages are used instead.
* pl2 = nand(a2, ad2) rises with a2 falling, like pe2, and falls only once ad2 has risen.
XM75 ld2_1 a2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM76 ld2_1 a2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM77 ld2_2 ld2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM78 ld2_2 ld2_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM79 ld2_3 ld2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM80 ld2_3 ld2_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM81 ld2_4 ld2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM82 ld2_4 ld2_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM83 ld2_5 ld2_4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM84 ld2_5 ld2_4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM85 ld2_6 ld2_5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM86 ld2_6 ld2_5 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM87 ld2_7 ld2_6 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM88 ld2_7 ld2_6 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM89 ad2 ld2_7 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM90 ad2 ld2_7 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pe2 = nand(a2, pdb), so ph2e stays high in power-down
XM91 pe2 a2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD5 pe2 pdb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM92 pe2 a2 pe2_s vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD6 pe2_s pdb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM93 pl2 a2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM94 pl2 ad2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM95 pl2 a2 pl2_s vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM96 pl2_s ad2 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ph2e and ph2eb drivers
* The true side passes an always-on transmission gate where the complement has an inverter,
* so both reach their tapered drivers together. The last stage (12/30) gives 0.3 ns to 0.4 ns
* edges into 1 pF at tt, with p/n near 2.5 for equal rise and fall.
XM97 ph2e_t vddd pe2 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM98 ph2e_t vssd pe2 vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM99 ph2e_m ph2e_t vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM100 ph2e_m ph2e_t vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM101 ph2e ph2e_m vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM102 ph2e ph2e_m vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM103 ph2eb_s pe2 vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM104 ph2eb_s pe2 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM105 ph2eb_m ph2eb_s vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM106 ph2eb_m ph2eb_s vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM107 ph2eb ph2eb_m vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM108 ph2eb ph2eb_m vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ph2 and ph2b drivers
* The true side passes an always-on transmission gate where the complement has an inverter,
* so both reach their tapered drivers together. The last stage (12/30) gives 0.3 ns to 0.4 ns
* edges into 1 pF at tt, with p/n near 2.5 for equal rise and fall.
XM109 ph2_t vddd pl2 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM110 ph2_t vssd pl2 vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM111 ph2_m ph2_t vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM112 ph2_m ph2_t vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM113 ph2 ph2_m vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM114 ph2 ph2_m vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM115 ph2b_s pl2 vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM116 ph2b_s pl2 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM117 ph2b_m ph2b_s vddd vddd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM118 ph2b_m ph2b_s vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM119 ph2b ph2b_m vddd vddd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM120 ph2b ph2b_m vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends clockgen
