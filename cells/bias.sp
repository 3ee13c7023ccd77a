* Bias voltages and OTA input common mode from the 10 uA reference
.subckt bias ibias vbn vbnc vbp vbpc vcmi vdda vssa

* input diode and pmos reference
XMN0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn, the 10 uA unit for every nfet_01v8 source at w = 4, l = 1
XMP4 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcmi, a pair replica at the pair's current density over a tail replica
* XMRT has its gate on vcmi, so it sits in triode a little above the tail's saturation voltage
* and follows it over the corners without a long poly resistor.
XMP2 vcmi vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 vcmi vcmi sr1 vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRT sr1 vcmi vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.8 l=4 ad=0.81 as=0.81 pd=6.18 ps=6.18

* vbnc, a cascode replica over 0.62 V
XMP3 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 vbnc vbnc sr2 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN sr2 vssa vssa sky130_fd_pr__res_high_po w=1 l=190

* vbpc, a load cascode replica 0.25 V below vdda
XRP vdda sr3 vssa sky130_fd_pr__res_high_po w=1 l=76
XMR3 vbpc vbpc sr3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling, vcmi takes the summing-node charge every phase
XCD1 vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCD2 vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCD3 vbnc vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD4 vbpc vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD5 vbn vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD6 vbp vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bias
