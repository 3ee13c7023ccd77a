Betapipe clockgen timing into 1 pF loads

* supplies
Vddd vddd 0 PWL(0 0 100n {vdd})
Vssd vssd 0 0

* clock, first rising edge at 150 ns
Vclk clksrc 0 PULSE(0 {vdd} 150n 0.5n 0.5n 49.5n 100n)
Rclk clksrc clk 50

Xdut clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vddd vssd clockgen

* loads
XCph1 ph1 vssd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCph1b ph1b vssd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCph1e ph1e vssd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCph1eb ph1eb vssd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCph2 ph2 vssd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCph2b ph2b vssd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCph2e ph2e vssd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCph2eb ph2eb vssd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.tran 10p 460n
.save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) i(Vddd)

* phase edges at vdd/2 around clk rising at 350 ns
.meas tran t_clk_r WHEN v(clk)={vdd/2} RISE=1 TD=340n
.meas tran t_ph1e_f WHEN v(ph1e)={vdd/2} FALL=1 TD=340n
.meas tran t_ph1eb_r WHEN v(ph1eb)={vdd/2} RISE=1 TD=340n
.meas tran t_ph1_f WHEN v(ph1)={vdd/2} FALL=1 TD=340n
.meas tran t_ph1b_r WHEN v(ph1b)={vdd/2} RISE=1 TD=340n
.meas tran t_ph2_r WHEN v(ph2)={vdd/2} RISE=1 TD=340n
.meas tran t_ph2b_f WHEN v(ph2b)={vdd/2} FALL=1 TD=340n
.meas tran t_ph2e_r WHEN v(ph2e)={vdd/2} RISE=1 TD=340n
.meas tran t_ph2eb_f WHEN v(ph2eb)={vdd/2} FALL=1 TD=340n

* clk falling at 400.5 ns
.meas tran t_ph2e_f WHEN v(ph2e)={vdd/2} FALL=1 TD=390n
.meas tran t_ph2eb_r WHEN v(ph2eb)={vdd/2} RISE=1 TD=390n
.meas tran t_ph2_f WHEN v(ph2)={vdd/2} FALL=1 TD=390n
.meas tran t_ph2b_r WHEN v(ph2b)={vdd/2} RISE=1 TD=390n
.meas tran t_ph1_r WHEN v(ph1)={vdd/2} RISE=1 TD=390n
.meas tran t_ph1b_f WHEN v(ph1b)={vdd/2} FALL=1 TD=390n
.meas tran t_ph1e_r WHEN v(ph1e)={vdd/2} RISE=1 TD=390n
.meas tran t_ph1eb_f WHEN v(ph1eb)={vdd/2} FALL=1 TD=390n

* output edges, 10 % to 90 %
.meas tran ph1_rise TRIG v(ph1) VAL={0.1*vdd} RISE=1 TD=390n TARG v(ph1) VAL={0.9*vdd} RISE=1 TD=390n
.meas tran ph1_fall TRIG v(ph1) VAL={0.9*vdd} FALL=1 TD=340n TARG v(ph1) VAL={0.1*vdd} FALL=1 TD=340n
.meas tran ph1b_rise TRIG v(ph1b) VAL={0.1*vdd} RISE=1 TD=340n TARG v(ph1b) VAL={0.9*vdd} RISE=1 TD=340n
.meas tran ph1b_fall TRIG v(ph1b) VAL={0.9*vdd} FALL=1 TD=390n TARG v(ph1b) VAL={0.1*vdd} FALL=1 TD=390n
.meas tran ph2e_rise TRIG v(ph2e) VAL={0.1*vdd} RISE=1 TD=340n TARG v(ph2e) VAL={0.9*vdd} RISE=1 TD=340n
.meas tran ph2e_fall TRIG v(ph2e) VAL={0.9*vdd} FALL=1 TD=390n TARG v(ph2e) VAL={0.1*vdd} FALL=1 TD=390n

* supply power over two periods
.meas tran i_vddd AVG i(Vddd) FROM=250n TO=450n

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
