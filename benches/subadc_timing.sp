Sub-ADC decision and select timing, 5 mV beyond a threshold

* supplies and references
Vddd vddd 0 PWL(0 0 100n {vdd})
Vssd vssd 0 0
Vrefp refps 0 PWL(0 0 100n 1.05)
Vrefn refns 0 PWL(0 0 100n 0.55)
Rrefp refps vrefp 10
Rrefn refns vrefn 10
Xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* strobe and amplification phase
* amp rises with the strobe, so each select waits on the decisions alone and select_ns shows
* the decision and decode time that the phase lead must cover.
Vclk clks 0 PULSE(0 {vdd} 200n 0.5n 0.5n 49.5n 100n)
Rclk clks clk 50
Vamp amps 0 PULSE(0 {vdd} 200n 0.5n 0.5n 47.5n 100n)
Ramp amps amp 50

* input, 5 mV beyond a threshold each cycle
* Codes of the strobes at 300, 400, 500 and 600 ns: +1 and 0 decided late by comparator A,
* then -1 and 0 decided late by B.
Vinp inps 0 PWL(0 0.8 260n 0.8 261n 0.865 360n 0.865 361n 0.86 460n 0.86 461n 0.735 560n 0.735 561n 0.74)
Vinn inns 0 PWL(0 0.8 260n 0.8 261n 0.735 360n 0.735 361n 0.74 460n 0.74 461n 0.865 560n 0.865 561n 0.86)
Rinp inps inp 50
Rinn inns inn 50

Xsub inp inn t5 t3 clk amp selp selpb selz selzb seln selnb b1 b0 vddd vssd subadc

* select lines, 60 fF each of switch gates and wiring
XCselp selp 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XCselpb selpb 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XCselz selz 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XCselzb selzb 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XCseln seln 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XCselnb selnb 0 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* overlap detector, time with two selects above half supply
Bover over 0 V={((v(selp)>vdd/2)*(v(selz)>vdd/2)+(v(selz)>vdd/2)*(v(seln)>vdd/2)+(v(selp)>vdd/2)*(v(seln)>vdd/2))}

.options trtol=1
.tran 0.1n 700n

* strobe instants
.meas tran ts1 WHEN v(clk)={vdd/2} RISE=1 FROM=290n
.meas tran ts2 WHEN v(clk)={vdd/2} RISE=1 FROM=390n
.meas tran ts3 WHEN v(clk)={vdd/2} RISE=1 FROM=490n
.meas tran ts4 WHEN v(clk)={vdd/2} RISE=1 FROM=590n

* slow comparator of each strobe
.meas tran td1 WHEN v(xsub.dpa)={vdd/2} RISE=1 FROM=290n
.meas tran td2 WHEN v(xsub.dna)={vdd/2} RISE=1 FROM=390n
.meas tran td3 WHEN v(xsub.dnb)={vdd/2} RISE=1 FROM=490n
.meas tran td4 WHEN v(xsub.dpb)={vdd/2} RISE=1 FROM=590n

* select of each strobe
.meas tran tsel1 WHEN v(selp)={vdd/2} RISE=1 FROM=290n
.meas tran tsel2 WHEN v(selz)={vdd/2} RISE=1 FROM=390n
.meas tran tsel3 WHEN v(seln)={vdd/2} RISE=1 FROM=490n
.meas tran tsel4 WHEN v(selz)={vdd/2} RISE=1 FROM=590n
.meas tran tselb1 WHEN v(selpb)={vdd/2} FALL=1 FROM=290n
.meas tran tselb3 WHEN v(selnb)={vdd/2} FALL=1 FROM=490n

.meas tran decision_ns PARAM='max(max(td1-ts1,td2-ts2),max(td3-ts3,td4-ts4))*1e9'
.meas tran select_ns PARAM='max(max(tsel1-ts1,tsel2-ts2),max(tsel3-ts3,tsel4-ts4))*1e9'
.meas tran select_skew_ns PARAM='max(abs(tselb1-tsel1),abs(tselb3-tsel3))*1e9'
.meas tran overlap_ns INTEG v(over) FROM=200n TO=700n
.meas tran vddd_ua AVG i(Vddd) FROM=300n TO=700n
.meas tran power_uw PARAM='-vddd_ua*vdd*1e6'

.end
