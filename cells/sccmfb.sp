* Switched-capacitor common-mode feedback on the output-stage current sources
.subckt sccmfb outp outn cmo vcm ph1 ph1b ph2 ph2b vbo vdda vssa k=1 ko=1

* sense caps, 40 fF at ko = 1
* The units are 2 um wide so that they stay above the kit's 2 um MIM minimum down to ko = 0.245.
XCSP outp cmo sky130_fd_pr__cap_mim_m3_1 w=2 l={(40*ko-0.76)/4.38}
XCSN outn cmo sky130_fd_pr__cap_mim_m3_1 w=2 l={(40*ko-0.76)/4.38}

* refresh caps, 40 fF at ko = 1, charged to vcm - vbo in ph1
XCRP rtp rbp sky130_fd_pr__cap_mim_m3_1 w=2 l={(40*ko-0.76)/4.38}
XCRN rtn rbn sky130_fd_pr__cap_mim_m3_1 w=2 l={(40*ko-0.76)/4.38}

* ph1 refresh
XN1 rtp ph1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 rtp ph1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 rtn ph1 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 rtn ph1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 rbp ph1 vbo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 rbp ph1b vbo vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 rbn ph1 vbo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 rbn ph1b vbo vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ph2 share onto the sense caps
XN5 rtp ph2 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 rtp ph2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN6 rtn ph2 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 rtn ph2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN7 rbp ph2 cmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 rbp ph2b cmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN8 rbn ph2 cmo vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 rbn ph2b cmo vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sccmfb
