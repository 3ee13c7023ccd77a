* Betapipe levels above the leaf cells: stages, pipeline and top

* stage 1, drawn core
.subckt stage1 inp inn outp outn refp refn vcm vcmi thh thl ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo b1 b0 vdda vssa vddd vssd
xmdac inp inn outp outn outp outn cm cm c1 c1 sump sumn vcmi refp refn vcm
+ selp selpb selz selzb seln selnb ph1 ph1b ph1e ph1eb ph2 ph2b vbn vbnc vbp vbpc vbo vdda vssa mdac1
xsubadc inp inn thh thl ph1eb ph2 selp selpb selz selzb seln selnb b1 b0 vddd vssd subadc

* estimated wiring, the select lines from the sub-ADC to the drawn core
* The 15 fF of the other stages counts the DAC switches' gate tracks too; in stage 1 those are
* in the core's extraction (6 to 8 fF each), so only the route between the blocks is left here.
cwsp selp vssa 8f
cwspb selpb vssa 8f
cwsz selz vssa 8f
cwszb selzb vssa 8f
cwsn seln vssa 8f
cwsnb selnb vssa 8f
* estimated wiring, the route from the core's outputs to stage 2
* The core's own output wiring, with the Miller capacitors' bottom plates, is in its extraction.
cwop outp vssa 30f
cwon outn vssa 30f
.ends stage1

* stages 2 to 6, scaled by k, output stage by ko
.subckt stage inp inn outp outn refp refn vcm vcmi thh thl ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo b1 b0 vdda vssa vddd vssd params: k=1 ko=1
xmdac inp inn outp outn outp outn cm cm c1 c1 sump sumn vcmi refp refn vcm
+ selp selpb selz selzb seln selnb ph1 ph1b ph1e ph1eb ph2 ph2b vbn vbnc vbp vbpc vbo vdda vssa mdac k={k} ko={ko}
xsubadc inp inn thh thl ph1eb ph2 selp selpb selz selzb seln selnb b1 b0 vddd vssd subadc

* estimated wiring, subadc
cwsp selp vssa 15f
cwspb selpb vssa 15f
cwsz selz vssa 15f
cwszb selzb vssa 15f
cwsn seln vssa 15f
cwsnb selnb vssa 15f
* estimated wiring, mdac outputs to the next stage
cwop outp vssa 30f
cwon outn vssa 30f
.ends stage

* whole converter
.subckt betapipe vinp vinn vrefp vrefn vcm ibias clk pd
+ b1_1 b1_0 b2_1 b2_0 b3_1 b3_0 b4_1 b4_0 b5_1 b5_0 b6_1 b6_0 bf_1 bf_0 vdda vssa vddd vssd

xclockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pd vddd vssd clockgen
xbias ibias vbn vbnc vbp vbpc vbo vcmi pd vdda vssa bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vssa ladder

* reference and common-mode decoupling, 9.8 pF each
xcrefp vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcrefn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcvcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* odd stages sample in ph1, even stages in ph2
xstage1 vinp vinn r1p r1n vrefp vrefn vcm vcmi t5 t3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo b1_1 b1_0 vdda vssa vddd vssd stage1
xstage2 r1p r1n r2p r2n vrefp vrefn vcm vcmi t5 t3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc vbo b2_1 b2_0 vdda vssa vddd vssd stage k=0.5 ko=0.617
xstage3 r2p r2n r3p r3n vrefp vrefn vcm vcmi t5 t3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo b3_1 b3_0 vdda vssa vddd vssd stage k=0.299 ko=0.534
xstage4 r3p r3n r4p r4n vrefp vrefn vcm vcmi t5 t3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc vbo b4_1 b4_0 vdda vssa vddd vssd stage k=0.299 ko=0.534
xstage5 r4p r4n r5p r5n vrefp vrefn vcm vcmi t5 t3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo b5_1 b5_0 vdda vssa vddd vssd stage k=0.299 ko=0.534
xstage6 r5p r5n r6p r6n vrefp vrefn vcm vcmi t5 t3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc vbo b6_1 b6_0 vdda vssa vddd vssd stage k=0.299 ko=0.299
xflash r6p r6n t6 t4 t2 ph1eb bf_1 bf_0 vddd vssd flash2

* estimated wiring, clock lines across six stages
cwph1 ph1 vssd 150f
cwph1b ph1b vssd 150f
cwph1e ph1e vssd 100f
cwph1eb ph1eb vssd 100f
cwph2 ph2 vssd 150f
cwph2b ph2b vssd 150f
cwph2e ph2e vssd 100f
cwph2eb ph2eb vssd 100f
* estimated wiring, ladder taps and bias lines
cwt5 t5 vssa 100f
cwt3 t3 vssa 100f
cwvcmi vcmi vssa 100f
cwvbn vbn vssa 100f
cwvbnc vbnc vssa 100f
cwvbp vbp vssa 100f
cwvbpc vbpc vssa 100f
cwvbo vbo vssa 100f
.ends betapipe
