* Comparator offset at the five sub-ADC and flash thresholds

* supplies and references
Vddd vddd 0 PWL(0 0 100n {vdd})
Vssd vssd 0 0
Vrefp refps 0 PWL(0 0 100n 1.05)
Vrefn refns 0 PWL(0 0 100n 0.55)
Rrefp refps vrefp 10
Rrefn refns vrefn 10
Xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* strobe
.param period=10n
Vclk clks 0 PULSE(0 {vdd} 150n 0.5n 0.5n {period/2-0.5n} {period})
Rclk clks clk 50

* ramps
* Every comparator gets its own differential ramp, from span/2 below its threshold to span/2 above,
* rising one step per strobe. All five run at once to keep a sample short.
.param tstart=300n step=1m span=0.14
.param tend={tstart+span/step*period}
Vinp_p250 inps_p250 0 PWL(0 0 100n {0.8+(0.25-span/2)/2} {tstart} {0.8+(0.25-span/2)/2} {tend} {0.8+(0.25+span/2)/2})
Vinn_p250 inns_p250 0 PWL(0 0 100n {0.8-(0.25-span/2)/2} {tstart} {0.8-(0.25-span/2)/2} {tend} {0.8-(0.25+span/2)/2})
Rinp_p250 inps_p250 inp_p250 50
Rinn_p250 inns_p250 inn_p250 50
Vinp_p125 inps_p125 0 PWL(0 0 100n {0.8+(0.125-span/2)/2} {tstart} {0.8+(0.125-span/2)/2} {tend} {0.8+(0.125+span/2)/2})
Vinn_p125 inns_p125 0 PWL(0 0 100n {0.8-(0.125-span/2)/2} {tstart} {0.8-(0.125-span/2)/2} {tend} {0.8-(0.125+span/2)/2})
Rinp_p125 inps_p125 inp_p125 50
Rinn_p125 inns_p125 inn_p125 50
Vinp_0 inps_0 0 PWL(0 0 100n {0.8+(0.0-span/2)/2} {tstart} {0.8+(0.0-span/2)/2} {tend} {0.8+(0.0+span/2)/2})
Vinn_0 inns_0 0 PWL(0 0 100n {0.8-(0.0-span/2)/2} {tstart} {0.8-(0.0-span/2)/2} {tend} {0.8-(0.0+span/2)/2})
Rinp_0 inps_0 inp_0 50
Rinn_0 inns_0 inn_0 50
Vinp_m125 inps_m125 0 PWL(0 0 100n {0.8+(-0.125-span/2)/2} {tstart} {0.8+(-0.125-span/2)/2} {tend} {0.8+(-0.125+span/2)/2})
Vinn_m125 inns_m125 0 PWL(0 0 100n {0.8-(-0.125-span/2)/2} {tstart} {0.8-(-0.125-span/2)/2} {tend} {0.8-(-0.125+span/2)/2})
Rinp_m125 inps_m125 inp_m125 50
Rinn_m125 inns_m125 inn_m125 50
Vinp_m250 inps_m250 0 PWL(0 0 100n {0.8+(-0.25-span/2)/2} {tstart} {0.8+(-0.25-span/2)/2} {tend} {0.8+(-0.25+span/2)/2})
Vinn_m250 inns_m250 0 PWL(0 0 100n {0.8-(-0.25-span/2)/2} {tstart} {0.8-(-0.25-span/2)/2} {tend} {0.8-(-0.25+span/2)/2})
Rinp_m250 inps_m250 inp_m250 50
Rinn_m250 inns_m250 inn_m250 50

* comparators, each output loaded by a gate as in the sub-ADC decoder
Xp250 inp_p250 inn_p250 t6 t2 clk dp_p250 dn_p250 q_p250 qb_p250 vddd vssd comparator
Xp125 inp_p125 inn_p125 t5 t3 clk dp_p125 dn_p125 q_p125 qb_p125 vddd vssd comparator
X0 inp_0 inn_0 t4 t4 clk dp_0 dn_0 q_0 qb_0 vddd vssd comparator
Xm125 inp_m125 inn_m125 t3 t5 clk dp_m125 dn_m125 q_m125 qb_m125 vddd vssd comparator
Xm250 inp_m250 inn_m250 t2 t6 clk dp_m250 dn_m250 q_m250 qb_m250 vddd vssd comparator
XLdpp250p ldp_p250 dp_p250 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdpp250n ldp_p250 dp_p250 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdnp250p ldn_p250 dn_p250 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdnp250n ldn_p250 dn_p250 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqp250p lq_p250 q_p250 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqp250n lq_p250 q_p250 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqbp250p lqb_p250 qb_p250 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqbp250n lqb_p250 qb_p250 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdpp125p ldp_p125 dp_p125 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdpp125n ldp_p125 dp_p125 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdnp125p ldn_p125 dn_p125 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdnp125n ldn_p125 dn_p125 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqp125p lq_p125 q_p125 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqp125n lq_p125 q_p125 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqbp125p lqb_p125 qb_p125 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqbp125n lqb_p125 qb_p125 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdp0p ldp_0 dp_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdp0n ldp_0 dp_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdn0p ldn_0 dn_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdn0n ldn_0 dn_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLq0p lq_0 q_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLq0n lq_0 q_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqb0p lqb_0 qb_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqb0n lqb_0 qb_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdpm125p ldp_m125 dp_m125 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdpm125n ldp_m125 dp_m125 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdnm125p ldn_m125 dn_m125 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdnm125n ldn_m125 dn_m125 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqm125p lq_m125 q_m125 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqm125n lq_m125 q_m125 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqbm125p lqb_m125 qb_m125 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqbm125n lqb_m125 qb_m125 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdpm250p ldp_m250 dp_m250 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdpm250n ldp_m250 dp_m250 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdnm250p ldn_m250 dn_m250 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLdnm250n ldn_m250 dn_m250 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqm250p lq_m250 q_m250 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqm250n lq_m250 q_m250 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqbm250p lqb_m250 qb_m250 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLqbm250n lqb_m250 qb_m250 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Default trtol lets a step of 0.1 ns or more skip over regeneration, and the latch can then settle
* the wrong way even at 30 mV of overdrive.
.options trtol=1
.tran 1n {tend+20n}

* flip instants
.meas tran t_p250 WHEN v(q_p250)={vdd/2} RISE=1 FROM={tstart}
.meas tran t_p125 WHEN v(q_p125)={vdd/2} RISE=1 FROM={tstart}
.meas tran t_0 WHEN v(q_0)={vdd/2} RISE=1 FROM={tstart}
.meas tran t_m125 WHEN v(q_m125)={vdd/2} RISE=1 FROM={tstart}
.meas tran t_m250 WHEN v(q_m250)={vdd/2} RISE=1 FROM={tstart}

* taps with the strobe running
.meas tran vt2 AVG v(t2) FROM={tstart-100n} TO={tstart}
.meas tran vt3 AVG v(t3) FROM={tstart-100n} TO={tstart}
.meas tran vt4 AVG v(t4) FROM={tstart-100n} TO={tstart}
.meas tran vt5 AVG v(t5) FROM={tstart-100n} TO={tstart}
.meas tran vt6 AVG v(t6) FROM={tstart-100n} TO={tstart}

* The flip shows the decision of the strobe before, so the trip lies half a step below it.
.meas tran offset_mv PARAM='((t_p250-tstart)*step/period-span/2-step/2+0.25-(vt6-vt2))*1000'
.meas tran offset_p125_mv PARAM='((t_p125-tstart)*step/period-span/2-step/2+0.125-(vt5-vt3))*1000'
.meas tran offset_0_mv PARAM='((t_0-tstart)*step/period-span/2-step/2+0.0-(vt4-vt4))*1000'
.meas tran offset_m125_mv PARAM='((t_m125-tstart)*step/period-span/2-step/2+-0.125-(vt3-vt5))*1000'
.meas tran offset_m250_mv PARAM='((t_m250-tstart)*step/period-span/2-step/2+-0.25-(vt2-vt6))*1000'

.end
