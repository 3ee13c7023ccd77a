* Capacitor case for the block runs: an extracted-style stage 1 and a scaled stage
* Written for tests/test_blocks.py, which holds the known answers.
.subckt mdac1 inp inn outp outn sump sumn vssa
X1 sump b1p sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 b1p sump sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 sump b2p sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 sump b2p sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 sumn b1n sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 sumn b1n sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 sumn b2n sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 sumn b2n sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X10 xota_x1 outp sky130_fd_pr__cap_mim_m3_1 l=9 w=4
Cw1 b1p sump 1e-15
Cw2 sumn b2n 0.5f
Cw3 sump vssa 20f
Cw4 b1n sump 0.7f
.ends mdac1

.subckt mdac inp inn outp outn sump sumn vssa k=1 ko=1
XC1P0 sump b1p sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XC1P1 sump b1p sky130_fd_pr__cap_mim_m3_1
+ w=3 l={10*k}
XC2P0 sump b2p sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XC2P1 sump b2p sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XC1N0 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XC1N1 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XC2N0 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XC2N1 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=3 l={10*k}
XCS outp outn sky130_fd_pr__cap_mim_m3_1 w=2 l={5*ko}
.ends mdac
