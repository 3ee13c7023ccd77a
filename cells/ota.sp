* Two-stage Miller OTA with a local common-mode loop on the first stage
.subckt ota inp inn outp outn cmi c1o c1i vbn vbnc vbp vbpc vdda vssa k=1 ko=1

* tail, about 40 uA at k = 1
* The tail is long because its output resistance closes a positive common-mode loop through
* the summing nodes (out, C1, sum, tail, x). At l = 1 that loop beat the c1 loop at DC.
XM5 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w={32*k} l=4 ad={9.28*k} as={9.28*k} pd={64*k+0.58} ps={64*k+0.58}

* input pair, lvt, wide for gm/ID and for 0.3 V of drain headroom over the tail
XM1 d1 inp tail vssa sky130_fd_pr__nfet_01v8_lvt w={20*k} l=0.5 ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
XM2 d2 inn tail vssa sky130_fd_pr__nfet_01v8_lvt w={20*k} l=0.5 ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
XM1C x1 vbnc d1 vssa sky130_fd_pr__nfet_01v8_lvt w={20*k} l=0.5 ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
XM2C x2 vbnc d2 vssa sky130_fd_pr__nfet_01v8_lvt w={20*k} l=0.5 ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}

* cascoded loads, gates driven by the first-stage cm loop
XM3 y1 c1i vdda vdda sky130_fd_pr__pfet_01v8_lvt w={10*k} l=0.5 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}
XM4 y2 c1i vdda vdda sky130_fd_pr__pfet_01v8_lvt w={10*k} l=0.5 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}
XM3C x1 vbpc y1 vdda sky130_fd_pr__pfet_01v8_lvt w={10*k} l=0.5 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}
XM4C x2 vbpc y2 vdda sky130_fd_pr__pfet_01v8_lvt w={10*k} l=0.5 ad={2.9*k} as={2.9*k} pd={20*k+0.58} ps={20*k+0.58}

* first-stage cm sense
* The averaging resistors load the first stage, so they are long (about 500 kohm each).
* The bypass capacitors keep the c1 loop's second pole above its crossover.
XRA1 x1 c1o vssa sky130_fd_pr__res_high_po w=0.35 l=500
XRA2 x2 c1o vssa sky130_fd_pr__res_high_po w=0.35 l=500
XCA1 x1 c1o sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCA2 x2 c1o sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output stage, sized by ko from the stage's own load
* M6 mirrors the load at six times its width, about 120 uA per side at k = ko = 1.
* The sinks are twelve vbn units, so the CMFB centres cmi near vbn.
XM6 outp x1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w={60*ko} l=0.5 ad={17.4*ko} as={17.4*ko} pd={120*ko+0.58} ps={120*ko+0.58}
XM7 outn x2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w={60*ko} l=0.5 ad={17.4*ko} as={17.4*ko} pd={120*ko+0.58} ps={120*ko+0.58}
XM8 outp cmi vssa vssa sky130_fd_pr__nfet_01v8 w={40*ko} l=1 ad={11.6*ko} as={11.6*ko} pd={80*ko+0.58} ps={80*ko+0.58}
XM9 outn cmi vssa vssa sky130_fd_pr__nfet_01v8 w={40*ko} l=1 ad={11.6*ko} as={11.6*ko} pd={80*ko+0.58} ps={80*ko+0.58}

* miller compensation with nulling resistor, Cc = 350 fF at k = 1
XRZ1 x1 z1 vssa sky130_fd_pr__res_high_po w=1 l={4.6/ko}
XRZ2 x2 z2 vssa sky130_fd_pr__res_high_po w=1 l={4.6/ko}
XCC1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=13.05 l={350*k/2/13.2-0.15}
XCC2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=13.05 l={350*k/2/13.2-0.15}
.ends ota
