Betapipe clockgen timing into the chain's phase loads

* supplies
Vddd vddd 0 PWL(0 0 100n {vdd})
Vssd vssd 0 0

* clock, first rising edge at 1.5 periods (150 ns at 10 MS/s)
.param tclk_ns=100
.param tclk={tclk_ns*1e-9}
Vclk clksrc 0 PULSE(0 {vdd} {1.5*tclk} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Rclk clksrc clk 50

Xdut clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vssd vddd vssd clockgen

* loads, as counted from the chain's netlist: every gate on each phase and its estimated wiring
* Switch channels sit at the signal level, so the low-threshold gates see it on source and drain.
Vsig vsig 0 0.8
* ph1
XLPH1N vssd ph1 vssd vssd sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XLPH1NL vsig ph1 vsig vssd sky130_fd_pr__nfet_01v8_lvt w=93.8 l=0.15 ad=27.202 as=27.202 pd=188.18 ps=188.18
XLPH1P vddd ph1 vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
CWPH1 ph1 vssd 150f
* ph1b
XLPH1BPL vsig ph1b vsig vddd sky130_fd_pr__pfet_01v8_lvt w=235.6 l=0.35 ad=68.324 as=68.324 pd=471.78 ps=471.78
CWPH1B ph1b vssd 150f
* ph1e
XLPH1ENL vsig ph1e vsig vssd sky130_fd_pr__nfet_01v8_lvt w=9.576 l=0.15 ad=2.777 as=2.777 pd=19.732 ps=19.732
CWPH1E ph1e vssd 100f
* ph1eb
XLPH1EBN vssd ph1eb vssd vssd sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XLPH1EBP vddd ph1eb vddd vddd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XLPH1EBPL vsig ph1eb vsig vddd sky130_fd_pr__pfet_01v8_lvt w=19.152 l=0.35 ad=5.5541 as=5.5541 pd=38.884 ps=38.884
CWPH1EB ph1eb vssd 100f
* ph2
XLPH2N vssd ph2 vssd vssd sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XLPH2NL vsig ph2 vsig vssd sky130_fd_pr__nfet_01v8_lvt w=61.324 l=0.15 ad=17.784 as=17.784 pd=123.228 ps=123.228
XLPH2P vddd ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
CWPH2 ph2 vssd 150f
* ph2b
XLPH2BPL vsig ph2b vsig vddd sky130_fd_pr__pfet_01v8_lvt w=122.648 l=0.35 ad=35.568 as=35.568 pd=245.876 ps=245.876
CWPH2B ph2b vssd 150f
* ph2e
XLPH2ENL vsig ph2e vsig vssd sky130_fd_pr__nfet_01v8_lvt w=6.576 l=0.15 ad=1.907 as=1.907 pd=13.732 ps=13.732
CWPH2E ph2e vssd 100f
* ph2eb
XLPH2EBN vssd ph2eb vssd vssd sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XLPH2EBP vddd ph2eb vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XLPH2EBPL vsig ph2eb vsig vddd sky130_fd_pr__pfet_01v8_lvt w=13.152 l=0.35 ad=3.8141 as=3.8141 pd=26.884 ps=26.884
CWPH2EB ph2eb vssd 100f

.tran 10p {4.5*tclk+10n}
.save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) i(Vddd)

* phase edges at vdd/2 around clk rising at 3.5 periods (350 ns)
.meas tran t_clk_r WHEN v(clk)={vdd/2} RISE=1 TD={3.5*tclk-10n}
.meas tran t_ph1e_f WHEN v(ph1e)={vdd/2} FALL=1 TD={3.5*tclk-10n}
.meas tran t_ph1eb_r WHEN v(ph1eb)={vdd/2} RISE=1 TD={3.5*tclk-10n}
.meas tran t_ph1_f WHEN v(ph1)={vdd/2} FALL=1 TD={3.5*tclk-10n}
.meas tran t_ph1b_r WHEN v(ph1b)={vdd/2} RISE=1 TD={3.5*tclk-10n}
.meas tran t_ph2_r WHEN v(ph2)={vdd/2} RISE=1 TD={3.5*tclk-10n}
.meas tran t_ph2b_f WHEN v(ph2b)={vdd/2} FALL=1 TD={3.5*tclk-10n}
.meas tran t_ph2e_r WHEN v(ph2e)={vdd/2} RISE=1 TD={3.5*tclk-10n}
.meas tran t_ph2eb_f WHEN v(ph2eb)={vdd/2} FALL=1 TD={3.5*tclk-10n}

* clk falling at 4 periods and 0.5 ns (400.5 ns)
.meas tran t_ph2e_f WHEN v(ph2e)={vdd/2} FALL=1 TD={4*tclk-10n}
.meas tran t_ph2eb_r WHEN v(ph2eb)={vdd/2} RISE=1 TD={4*tclk-10n}
.meas tran t_ph2_f WHEN v(ph2)={vdd/2} FALL=1 TD={4*tclk-10n}
.meas tran t_ph2b_r WHEN v(ph2b)={vdd/2} RISE=1 TD={4*tclk-10n}
.meas tran t_ph1_r WHEN v(ph1)={vdd/2} RISE=1 TD={4*tclk-10n}
.meas tran t_ph1b_f WHEN v(ph1b)={vdd/2} FALL=1 TD={4*tclk-10n}
.meas tran t_ph1e_r WHEN v(ph1e)={vdd/2} RISE=1 TD={4*tclk-10n}
.meas tran t_ph1eb_f WHEN v(ph1eb)={vdd/2} FALL=1 TD={4*tclk-10n}

* output edges, 10 % to 90 %
.meas tran ph1_rise TRIG v(ph1) VAL={0.1*vdd} RISE=1 TD={4*tclk-10n} TARG v(ph1) VAL={0.9*vdd} RISE=1 TD={4*tclk-10n}
.meas tran ph1_fall TRIG v(ph1) VAL={0.9*vdd} FALL=1 TD={3.5*tclk-10n} TARG v(ph1) VAL={0.1*vdd} FALL=1 TD={3.5*tclk-10n}
.meas tran ph1b_rise TRIG v(ph1b) VAL={0.1*vdd} RISE=1 TD={3.5*tclk-10n} TARG v(ph1b) VAL={0.9*vdd} RISE=1 TD={3.5*tclk-10n}
.meas tran ph1b_fall TRIG v(ph1b) VAL={0.9*vdd} FALL=1 TD={4*tclk-10n} TARG v(ph1b) VAL={0.1*vdd} FALL=1 TD={4*tclk-10n}
.meas tran ph2e_rise TRIG v(ph2e) VAL={0.1*vdd} RISE=1 TD={3.5*tclk-10n} TARG v(ph2e) VAL={0.9*vdd} RISE=1 TD={3.5*tclk-10n}
.meas tran ph2e_fall TRIG v(ph2e) VAL={0.9*vdd} FALL=1 TD={4*tclk-10n} TARG v(ph2e) VAL={0.1*vdd} FALL=1 TD={4*tclk-10n}

* supply power over two periods
.meas tran i_vddd AVG i(Vddd) FROM={2.5*tclk} TO={4.5*tclk}

* figures
.meas tran nonoverlap_12_ns PARAM='(t_ph2_r-t_ph1_f)*1e9'
.meas tran nonoverlap_21_ns PARAM='(t_ph1_r-t_ph2_f)*1e9'
.meas tran nonoverlap_min_ns PARAM='min(nonoverlap_12_ns,nonoverlap_21_ns)'
.meas tran nonoverlap_max_ns PARAM='max(nonoverlap_12_ns,nonoverlap_21_ns)'
.meas tran early_lead_1_ns PARAM='(t_ph1_f-t_ph1e_f)*1e9'
.meas tran early_lead_2_ns PARAM='(t_ph2_f-t_ph2e_f)*1e9'
.meas tran early_lead_min_ns PARAM='min(early_lead_1_ns,early_lead_2_ns)'
.meas tran early_lead_max_ns PARAM='max(early_lead_1_ns,early_lead_2_ns)'
.meas tran skew_rise_ns PARAM='max(max(abs(t_ph1b_r-t_ph1_f),abs(t_ph1eb_r-t_ph1e_f)),max(abs(t_ph2_r-t_ph2b_f),abs(t_ph2e_r-t_ph2eb_f)))*1e9'
.meas tran skew_fall_ns PARAM='max(max(abs(t_ph1_r-t_ph1b_f),abs(t_ph1e_r-t_ph1eb_f)),max(abs(t_ph2b_r-t_ph2_f),abs(t_ph2eb_r-t_ph2e_f)))*1e9'
.meas tran skew_max_ns PARAM='max(skew_rise_ns,skew_fall_ns)'
.meas tran ph1e_fall_after_clk_ns PARAM='(t_ph1e_f-t_clk_r)*1e9'
.meas tran edge_min_ns PARAM='min(min(min(ph1_rise,ph1_fall),min(ph1b_rise,ph1b_fall)),min(ph2e_rise,ph2e_fall))*1e9'
.meas tran edge_max_ns PARAM='max(max(max(ph1_rise,ph1_fall),max(ph1b_rise,ph1b_fall)),max(ph2e_rise,ph2e_fall))*1e9'
.meas tran power_uw PARAM='-i_vddd*vdd*1e6'

.end
