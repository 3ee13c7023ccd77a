* Two-stage Miller OTA with a local common-mode loop on the first stage
.subckt ota inp inn outp outn cmi c1o c1i x1 x2 vbn vbnc vbp vbpc vdda vssa k=1 ko=1

* tail, 3.5 units of the bias block's vbn device (4 / 1), about 34 uA at k = 1 and tt
* Fingers stay near that device's 4 um, so the model bins alike and every stage mirrors the
* same ratio. Each device below takes the finger count that stage 1's layout draws.
XM5 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w={14*k} l=1 nf={max(1,floor(4*k+0.5))} ad={4.06*k} as={4.06*k} pd={28*k+0.58} ps={28*k+0.58}

* input pair and its cascodes
* M1 and M2 match, and so do M3 and M4. The two pairs go in one common-centroid array with
* dummies, and M1C/M2C and M3C/M4C are drawn as matched pairs beside it.
XM1 d1 inp tail vssa sky130_fd_pr__nfet_01v8_lvt w={20*k} l=0.5 nf={max(1,floor(4*k+0.5))} ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
XM2 d2 inn tail vssa sky130_fd_pr__nfet_01v8_lvt w={20*k} l=0.5 nf={max(1,floor(4*k+0.5))} ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
XM1C x1 vbnc d1 vssa sky130_fd_pr__nfet_01v8_lvt w={20*k} l=0.5 nf={max(1,floor(4*k+0.5))} ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}
XM2C x2 vbnc d2 vssa sky130_fd_pr__nfet_01v8_lvt w={20*k} l=0.5 nf={max(1,floor(4*k+0.5))} ad={5.8*k} as={5.8*k} pd={40*k+0.58} ps={40*k+0.58}

* cascoded loads, gates driven by the first-stage cm loop
* M3 is at l = 1 for its higher threshold, and M3C runs at low current density for a small
* saturation voltage. Both need the room between vdda and the load's gate voltage, which is
* least at fast and hot corners.
XM3 y1 c1i vdda vdda sky130_fd_pr__pfet_01v8_lvt w={16*k} l=1 nf={max(1,floor(4*k+0.5))} ad={4.64*k} as={4.64*k} pd={32*k+0.58} ps={32*k+0.58}
XM4 y2 c1i vdda vdda sky130_fd_pr__pfet_01v8_lvt w={16*k} l=1 nf={max(1,floor(4*k+0.5))} ad={4.64*k} as={4.64*k} pd={32*k+0.58} ps={32*k+0.58}
XM3C x1 vbpc y1 vdda sky130_fd_pr__pfet_01v8_lvt w={80*k} l=0.5 nf={max(1,floor(16*k+0.5))} ad={23.2*k} as={23.2*k} pd={160*k+0.58} ps={160*k+0.58}
XM4C x2 vbpc y2 vdda sky130_fd_pr__pfet_01v8_lvt w={80*k} l=0.5 nf={max(1,floor(16*k+0.5))} ad={23.2*k} as={23.2*k} pd={160*k+0.58} ps={160*k+0.58}

* first-stage cm sense
* The averaging resistors load the first stage, so they are long (about 1 Mohm at k = 1) and
* drawn as series segments. The bypass capacitors keep the c1 loop's second pole above its
* crossover. Their fixed 1.5 um covers the unscaled half of the x1 wiring, which took the c1
* margin of the k = 0.298 stages to 62 deg at ff_hot without it.
XRA1 x1 c1o vssa sky130_fd_pr__res_high_po w=0.35 l={1000/k}
XRA2 x2 c1o vssa sky130_fd_pr__res_high_po w=0.35 l={1000/k}
XCA1 x1 c1o sky130_fd_pr__cap_mim_m3_1 w=4 l={9*k+1.5}
XCA2 x2 c1o sky130_fd_pr__cap_mim_m3_1 w=4 l={9*k+1.5}

* output stage, sized by ko from the stage's own load
* M6 shares M3's gate voltage at half its length, so it carries 7 to 8 times M3's current
* (about 129 uA per side at k = ko = 1 and tt). The sinks are twelve vbn units in 4 um fingers.
* The CMFB refers them to vbo, the gate level at which the bias block's copy of this output stage
* carries M6's current, so the output common mode sits within a few mV of vcm at every corner.
XM6 outp x1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w={33*ko} l=0.5 nf={max(1,floor(6*ko+0.5))} ad={9.57*ko} as={9.57*ko} pd={66*ko+0.58} ps={66*ko+0.58}
XM7 outn x2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w={33*ko} l=0.5 nf={max(1,floor(6*ko+0.5))} ad={9.57*ko} as={9.57*ko} pd={66*ko+0.58} ps={66*ko+0.58}
XM8 outp cmi vssa vssa sky130_fd_pr__nfet_01v8 w={48*ko} l=1 nf={max(1,floor(12*ko+0.5))} ad={13.92*ko} as={13.92*ko} pd={96*ko+0.58} ps={96*ko+0.58}
XM9 outn cmi vssa vssa sky130_fd_pr__nfet_01v8 w={48*ko} l=1 nf={max(1,floor(12*ko+0.5))} ad={13.92*ko} as={13.92*ko} pd={96*ko+0.58} ps={96*ko+0.58}

* miller compensation with nulling resistor, Cc = 350 fF at k = 1
* Cc follows k^0.75, so a later stage crosses over at k^0.25 of stage 1's frequency, and its
* output stage needs k^0.25 of stage 1's gm per unit of load (ko in top/betapipe.sp). The later
* stages need less settling accuracy, each by the gain of the stages before it; with Cc following
* sqrt(k) their settling cost 0.8 dB of SNDR at ss_cold (doc/notes/amp-output-stage-matched.md).
* The 6/k part of the nulling resistor places the zero against each stage's own crossover,
* and the 4/ko part follows 1/gm of M6.
XRZ1 x1 z1 vssa sky130_fd_pr__res_high_po w=0.69 l={6/k+4/ko}
XRZ2 x2 z2 vssa sky130_fd_pr__res_high_po w=0.69 l={6/k+4/ko}
XCC1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=13.05 l={350*pow(k,0.75)/2/13.2-0.15}
XCC2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=13.05 l={350*pow(k,0.75)/2/13.2-0.15}
.ends ota
