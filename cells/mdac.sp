* Flip-around 1.5-bit MDAC with bottom-plate sampling
.subckt mdac inp inn outp outn fbp fbn cmo cmi c1o c1i sump sumn vcmi refp refn vcm selp selpb selz selzb seln selnb ph1 ph1b ph1e ph1eb ph2 ph2b vbn vbnc vbp vbpc vbo vdda vssa k=1 ko=1

* C1 and C2, four 50 fF units each per side at k = 1
* The units are 3 um wide so that they stay above the kit's 2 um MIM minimum down to k = 0.3.
* Summing nodes on the top plate, away from the bottom plate's substrate capacitance
XC1P0 sump b1p sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC1P1 sump b1p sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC1P2 sump b1p sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC1P3 sump b1p sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC2P0 sump b2p sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC2P1 sump b2p sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC2P2 sump b2p sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC2P3 sump b2p sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC1N0 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC1N1 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC1N2 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC1N3 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC2N0 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC2N1 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC2N2 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}
XC2N3 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=3 l={(50*k-1.14)/6.38}

* input tracking, opened on ph1 after the summing nodes
XNI1P b1p ph1 inp vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPI1P b1p ph1b inp vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNI2P b2p ph1 inp vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPI2P b2p ph1b inp vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNI1N b1n ph1 inn vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPI1N b1n ph1b inn vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNI2N b2n ph1 inn vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPI2N b2n ph1b inn vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}

* summing nodes to vcmi, opened early on ph1e
XNSP sump ph1e vcmi vssa sky130_fd_pr__nfet_01v8_lvt w={3*k} l=0.15 ad={0.29*3*k} as={0.29*3*k} pd={2*3*k+0.58} ps={2*3*k+0.58}
XPSP sump ph1eb vcmi vdda sky130_fd_pr__pfet_01v8_lvt w={6*k} l=0.35 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XNSN sumn ph1e vcmi vssa sky130_fd_pr__nfet_01v8_lvt w={3*k} l=0.15 ad={0.29*3*k} as={0.29*3*k} pd={2*3*k+0.58} ps={2*3*k+0.58}
XPSN sumn ph1eb vcmi vdda sky130_fd_pr__pfet_01v8_lvt w={6*k} l=0.35 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}

* output reset in ph1
XNRS outp ph1 outn vssa sky130_fd_pr__nfet_01v8_lvt w={4*ko} l=0.15 ad={0.29*4*ko} as={0.29*4*ko} pd={2*4*ko+0.58} ps={2*4*ko+0.58}
XPRS outp ph1b outn vdda sky130_fd_pr__pfet_01v8_lvt w={8*ko} l=0.35 ad={0.29*8*ko} as={0.29*8*ko} pd={2*8*ko+0.58} ps={2*8*ko+0.58}

* C1 flips to the output in ph2
XNF1P b1p ph2 fbp vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPF1P b1p ph2b fbp vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNF1N b1n ph2 fbn vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPF1N b1n ph2b fbn vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}

* C2 to the reference picked by the sub-ADC
XNDPP b2p selp refp vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPDPP b2p selpb refp vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNDPN b2n selp refn vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPDPN b2n selpb refn vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNDZP b2p selz vcm vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPDZP b2p selzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNDZN b2n selz vcm vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPDZN b2n selzb vcm vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNDNP b2p seln refn vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPDNP b2p selnb refn vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}
XNDNN b2n seln refp vssa sky130_fd_pr__nfet_01v8_lvt w={6*k} l=0.15 ad={0.29*6*k} as={0.29*6*k} pd={2*6*k+0.58} ps={2*6*k+0.58}
XPDNN b2n selnb refp vdda sky130_fd_pr__pfet_01v8_lvt w={12*k} l=0.35 ad={0.29*12*k} as={0.29*12*k} pd={2*12*k+0.58} ps={2*12*k+0.58}

* amplifier and its cm loop
* The OTA inputs are crossed because outp follows the OTA's inp.
XOTA sumn sump outp outn cmi c1o c1i x1 x2 vbn vbnc vbp vbpc vdda vssa ota k={k} ko={ko}
XCMFB outp outn cmo vcm ph1 ph1b ph2 ph2b vbo vdda vssa sccmfb k={k} ko={ko}

* estimated wiring, from stage 1's extraction at k = ko = 1
* Half of each node's wiring is taken as fixed (tracks between the array, the switch row and the
* amplifier) and half as following the devices on it, with k, or ko on the outputs. Bottom plates
* leave out stage 1's coupling to the same side's other plate, input track and summing node, which
* carry the same signal while the stage tracks.
CWSUMP sump vssa {22e-15*(1+k)}
CWSUMN sumn vssa {22e-15*(1+k)}
CWX1 x1 vssa {29e-15*(1+k)}
CWX2 x2 vssa {29e-15*(1+k)}
CWOUTP outp vssa {31e-15*(1+ko)}
CWOUTN outn vssa {31e-15*(1+ko)}
CWB1P b1p vssa {22e-15*(1+k)}
CWB1N b1n vssa {22e-15*(1+k)}
CWB2P b2p vssa {28e-15*(1+k)}
CWB2N b2n vssa {28e-15*(1+k)}
.ends mdac
