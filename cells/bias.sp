* Bias voltages and OTA input common mode from the 10 uA reference, with power-down
.subckt bias ibias vbn vbnc vbp vbpc vbo vcmi pd vdda vssa

* input diode and pmos reference
XMN0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn, the unit that every tail and output sink mirrors in 4 um fingers at l = 1 (10.6 uA at tt)
XMP4 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcmi, a pair replica at the pair's current density over a tail replica
* XMRT has its gate on vcmi, so it sits in triode a little above the tail's saturation voltage
* and follows it over the corners without a long poly resistor. XMRT carries the 10 uA of XMP2
* and the 10 uA of the vbnc branch, and its width sets vcmi (about 30 mV per um at tt).
XMP2 vcmi vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 vcmi vcmi sr1 vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRT sr1 vcmi vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbnc, a cascode replica over a pair replica
* XMRA, in triode with its gate on vbnc, stands for the pair's drain-source voltage. Its branch
* returns through XMRT, so vbnc comes up with vcmi instead of sitting near vdda until vcmi is up.
XMP3 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 vbnc vbnc sa vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRA sa vbnc sr1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vbpc, a load and cascode replica
* XMRB, in triode with its gate on vbpc, stands for the load M3 and holds it about 80 mV
* beyond its saturation voltage. XMR3 is at the cascode M3C's current density.
XMRB sb gb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3 vbpc vbpc sb vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMN4 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbo, the output sinks' gate level, from a replica of the output stage
* M6 (l = 0.5) and M3 (l = 1) share a gate, so M6's current per unit of M3's moves with the corner,
* and sinks biased from vbn left the output common mode 10 to 15 mV off vcm at ss_hot and ff_cold.
* The CMFB refers its sinks to vbo instead. Each device below copies fingers of the OTA at their
* own bias: one tail finger, the two pair fingers it feeds at vcmi, two M3 fingers under eight M3C
* fingers at vbpc, one M6 finger at their gate, and the two sink fingers that take its current.
XMO1 to vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XMO2 vro vcmi to vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO3 vro vbpc po vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO4 po vro vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO5 dro vro vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.5 ad=1.6 as=1.6 pd=11.58 ps=11.58

* One sink finger has its drain at dro and the other is the diode, about 80 mV lower through XRO,
* so the pair sits near the output common mode as the sinks do and M6's copy near its own drain voltage.
XMO6 dro vbo vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO7 vbo vbo vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRO dro vbo vssa sky130_fd_pr__res_high_po w=0.35 l=7

* decoupling, vcmi takes the summing-node charge every phase
XCD1 vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCD3 vbnc vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD4 vbpc vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD5 vbn vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD7 vbo vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD6 vbp vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* power-down, pd high on 1.8 V logic
* ibias is shorted to vssa, so a reference current that is still on returns through XMPD3 at a
* few mV and draws nothing from vdda. Every line goes to the level that turns its devices off,
* except vbpc, which goes to vssa: the load cascodes then conduct, each OTA's loads pull its
* first-stage outputs to vdda and the output stages are off although no device of theirs is switched.
* XMRB's gate leaves vbpc through a pass gate, which carries no current when on, so that
* vbpc can be pulled low without a path from vdda through XMRB and XMR3.
XMPD1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD3 ibias pd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD4 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD5 vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD6 vbnc pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD7 vcmi pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD8 vbpc pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD9 vbo pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD10 gb pdb vbpc vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD11 gb pd vbpc vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD12 gb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
