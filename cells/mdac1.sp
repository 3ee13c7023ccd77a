* Stage-1 MDAC at k = 1, the drawn block, with a common-centroid C1/C2 array
.subckt mdac1 inp inn outp outn fbp fbn cmo cmi c1o c1i sump sumn vcmi refp refn vcm selp selpb selz selzb seln selnb ph1 ph1b ph1e ph1eb ph2 ph2b vbn vbnc vbp vbpc vbo vdda vssa

* unit array, rows 1 to 4 and columns 1 to 4 inside a ring of dummies
* A is C1 and B is C2 of the positive side, C and D those of the negative side.
* Every letter has its centroid at the array centre.
* Summing nodes go on the top plate, since the met3 bottom plate carries about 1.2 fF per unit to substrate.
XCA_R1C1 sump b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB_R1C2 sump b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCC_R1C3 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCD_R1C4 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCC_R2C1 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCD_R2C2 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA_R2C3 sump b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB_R2C4 sump b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB_R3C1 sump b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA_R3C2 sump b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCD_R3C3 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCC_R3C4 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCD_R4C1 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCC_R4C2 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB_R4C3 sump b2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCA_R4C4 sump b1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* dummy ring
XCX_R0C0 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R0C1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R0C2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R0C3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R0C4 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R0C5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R1C0 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R1C5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R2C0 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R2C5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R3C0 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R3C5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R4C0 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R4C5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R5C0 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R5C1 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R5C2 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R5C3 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R5C4 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCX_R5C5 vssa vssa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* The kit bins its models by finger width, so every switch takes the fingers that the layout draws
* (at most 6 um each) and the diffusion of its drawn strips. A wide NMOS is drawn as separate
* one-finger devices, which share no strip.

* input tracking, opened on ph1 after the summing nodes
* Both halves are near threshold at mid-swing at ss_cold, so the gate's resistance peaks there.
* The widths and the 1:3 ratio hold its spread over the swing to 644 ohm (sizing script, ss, -40 C),
* so C1 times the spread keeps the distortion of a 4.53 MHz full-scale input under half an LSB.
XNI1P b1p ph1 inp vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XPI1P b1p ph1b inp vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=6.96 as=5.22 pd=50.32 ps=37.74
XNI2P b2p ph1 inp vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XPI2P b2p ph1b inp vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=6.96 as=5.22 pd=50.32 ps=37.74
XNI1N b1n ph1 inn vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XPI1N b1n ph1b inn vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=6.96 as=5.22 pd=50.32 ps=37.74
XNI2N b2n ph1 inn vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XPI2N b2n ph1b inn vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=6 ad=6.96 as=5.22 pd=50.32 ps=37.74

* summing nodes to vcmi, opened early on ph1e
XNSP sump ph1e vcmi vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPSP sump ph1eb vcmi vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58
XNSN sumn ph1e vcmi vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPSN sumn ph1eb vcmi vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58

* output reset in ph1
XNRS outp ph1 outn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRS outp ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58

* C1 flips to the output in ph2
XNF1P b1p ph2 fbp vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPF1P b1p ph2b fbp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
XNF1N b1n ph2 fbn vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPF1N b1n ph2b fbn vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58

* C2 to the reference picked by the sub-ADC
XNDPP b2p selp refp vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDPP b2p selpb refp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
XNDPN b2n selp refn vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDPN b2n selpb refn vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
XNDZP b2p selz vcm vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDZP b2p selzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
XNDZN b2n selz vcm vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDZN b2n selzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
XNDNP b2p seln refn vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDNP b2p selnb refn vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
XNDNN b2n seln refp vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDNN b2n selnb refp vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58

* amplifier and its cm loop
* The OTA inputs are crossed because outp follows the OTA's inp.
XOTA sumn sump outp outn cmi c1o c1i x1 x2 vbn vbnc vbp vbpc vdda vssa ota k=1 ko=1
XCMFB outp outn cmo vcm ph1 ph1b ph2 ph2b vbo vdda vssa sccmfb k=1 ko=1
.ends mdac1
