Comparator load on a stage output: input capacitance over a clock period, and kickback

* supplies and references
Vddd vddd 0 PWL(0 0 100n {vdd})
Vssd vssd 0 0
Vrefp refps 0 PWL(0 0 100n 1.05)
Vrefn refns 0 PWL(0 0 100n 0.55)
Rrefp refps vrefp 10
Rrefn refns vrefn 10
Xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder

* phases of a stage-2 sub-ADC
* clk is ph2eb: it falls as stage 1's amplification phase starts and rises at its end, when stage 2
* samples. amp is ph1, stage 2's own amplification phase. Edges as the clock generator's at tt.
.param period=100n tph2=152.45n tstrobe=200n tph1=202.45n
Vclk clk 0 PULSE(0 {vdd} {tstrobe} 0.15n 0.15n {tph2+period-tstrobe-0.15n} {period})
Vamp amp 0 PULSE(0 {vdd} {tph1} 0.15n 0.15n {tstrobe+period+0.85n-tph1-0.15n} {period})

* stage-1 output
* Each side steps from the common mode to the residue as stage 1's amplification phase starts and
* returns as the output reset closes in ph1. Every residue drives two sub-ADCs, one from an ideal
* source and a twin whose inp goes dv further. The extreme and zero residues also drive one
* through rsource and cnode for the kickback.
.param dv=20m rsource=1k cnode=200f

* residue -0.50 V
Vinp_m500 inp_m500 0 PULSE(0.8 {0.8+(-0.5)/2} {tph2} 3n 3n 47n {period})
Vinn_m500 inn_m500 0 PULSE(0.8 {0.8-(-0.5)/2} {tph2} 3n 3n 47n {period})
Xsub_m500 inp_m500 inn_m500 t5 t3 clk amp sp_m500 spb_m500 sz_m500 szb_m500 sn_m500 snb_m500 b1_m500 b0_m500 vddd vssd subadc
Vinpt_m500 inpt_m500 0 PULSE(0.8 {0.8+(-0.5)/2+dv} {tph2} 3n 3n 47n {period})
Vinnt_m500 innt_m500 0 PULSE(0.8 {0.8-(-0.5)/2} {tph2} 3n 3n 47n {period})
Xsubt_m500 inpt_m500 innt_m500 t5 t3 clk amp spt_m500 spbt_m500 szt_m500 szbt_m500 snt_m500 snbt_m500 b1t_m500 b0t_m500 vddd vssd subadc
Vkp_m500 kps_m500 0 PULSE(0.8 {0.8+(-0.5)/2} {tph2} 3n 3n 47n {period})
Vkn_m500 kns_m500 0 PULSE(0.8 {0.8-(-0.5)/2} {tph2} 3n 3n 47n {period})
Rkp_m500 kps_m500 kp_m500 {rsource}
Rkn_m500 kns_m500 kn_m500 {rsource}
Ckp_m500 kp_m500 0 {cnode}
Ckn_m500 kn_m500 0 {cnode}
Xsubk_m500 kp_m500 kn_m500 t5 t3 clk amp spk_m500 spbk_m500 szk_m500 szbk_m500 snk_m500 snbk_m500 b1k_m500 b0k_m500 vddd vssd subadc

* residue -0.25 V
Vinp_m250 inp_m250 0 PULSE(0.8 {0.8+(-0.25)/2} {tph2} 3n 3n 47n {period})
Vinn_m250 inn_m250 0 PULSE(0.8 {0.8-(-0.25)/2} {tph2} 3n 3n 47n {period})
Xsub_m250 inp_m250 inn_m250 t5 t3 clk amp sp_m250 spb_m250 sz_m250 szb_m250 sn_m250 snb_m250 b1_m250 b0_m250 vddd vssd subadc
Vinpt_m250 inpt_m250 0 PULSE(0.8 {0.8+(-0.25)/2+dv} {tph2} 3n 3n 47n {period})
Vinnt_m250 innt_m250 0 PULSE(0.8 {0.8-(-0.25)/2} {tph2} 3n 3n 47n {period})
Xsubt_m250 inpt_m250 innt_m250 t5 t3 clk amp spt_m250 spbt_m250 szt_m250 szbt_m250 snt_m250 snbt_m250 b1t_m250 b0t_m250 vddd vssd subadc

* residue +0.00 V
Vinp_z inp_z 0 PULSE(0.8 {0.8+(0.0)/2} {tph2} 3n 3n 47n {period})
Vinn_z inn_z 0 PULSE(0.8 {0.8-(0.0)/2} {tph2} 3n 3n 47n {period})
Xsub_z inp_z inn_z t5 t3 clk amp sp_z spb_z sz_z szb_z sn_z snb_z b1_z b0_z vddd vssd subadc
Vinpt_z inpt_z 0 PULSE(0.8 {0.8+(0.0)/2+dv} {tph2} 3n 3n 47n {period})
Vinnt_z innt_z 0 PULSE(0.8 {0.8-(0.0)/2} {tph2} 3n 3n 47n {period})
Xsubt_z inpt_z innt_z t5 t3 clk amp spt_z spbt_z szt_z szbt_z snt_z snbt_z b1t_z b0t_z vddd vssd subadc
Vkp_z kps_z 0 PULSE(0.8 {0.8+(0.0)/2} {tph2} 3n 3n 47n {period})
Vkn_z kns_z 0 PULSE(0.8 {0.8-(0.0)/2} {tph2} 3n 3n 47n {period})
Rkp_z kps_z kp_z {rsource}
Rkn_z kns_z kn_z {rsource}
Ckp_z kp_z 0 {cnode}
Ckn_z kn_z 0 {cnode}
Xsubk_z kp_z kn_z t5 t3 clk amp spk_z spbk_z szk_z szbk_z snk_z snbk_z b1k_z b0k_z vddd vssd subadc

* residue +0.25 V
Vinp_p250 inp_p250 0 PULSE(0.8 {0.8+(0.25)/2} {tph2} 3n 3n 47n {period})
Vinn_p250 inn_p250 0 PULSE(0.8 {0.8-(0.25)/2} {tph2} 3n 3n 47n {period})
Xsub_p250 inp_p250 inn_p250 t5 t3 clk amp sp_p250 spb_p250 sz_p250 szb_p250 sn_p250 snb_p250 b1_p250 b0_p250 vddd vssd subadc
Vinpt_p250 inpt_p250 0 PULSE(0.8 {0.8+(0.25)/2+dv} {tph2} 3n 3n 47n {period})
Vinnt_p250 innt_p250 0 PULSE(0.8 {0.8-(0.25)/2} {tph2} 3n 3n 47n {period})
Xsubt_p250 inpt_p250 innt_p250 t5 t3 clk amp spt_p250 spbt_p250 szt_p250 szbt_p250 snt_p250 snbt_p250 b1t_p250 b0t_p250 vddd vssd subadc

* residue +0.50 V
Vinp_p500 inp_p500 0 PULSE(0.8 {0.8+(0.5)/2} {tph2} 3n 3n 47n {period})
Vinn_p500 inn_p500 0 PULSE(0.8 {0.8-(0.5)/2} {tph2} 3n 3n 47n {period})
Xsub_p500 inp_p500 inn_p500 t5 t3 clk amp sp_p500 spb_p500 sz_p500 szb_p500 sn_p500 snb_p500 b1_p500 b0_p500 vddd vssd subadc
Vinpt_p500 inpt_p500 0 PULSE(0.8 {0.8+(0.5)/2+dv} {tph2} 3n 3n 47n {period})
Vinnt_p500 innt_p500 0 PULSE(0.8 {0.8-(0.5)/2} {tph2} 3n 3n 47n {period})
Xsubt_p500 inpt_p500 innt_p500 t5 t3 clk amp spt_p500 spbt_p500 szt_p500 szbt_p500 snt_p500 snbt_p500 b1t_p500 b0t_p500 vddd vssd subadc
Vkp_p500 kps_p500 0 PULSE(0.8 {0.8+(0.5)/2} {tph2} 3n 3n 47n {period})
Vkn_p500 kns_p500 0 PULSE(0.8 {0.8-(0.5)/2} {tph2} 3n 3n 47n {period})
Rkp_p500 kps_p500 kp_p500 {rsource}
Rkn_p500 kns_p500 kn_p500 {rsource}
Ckp_p500 kp_p500 0 {cnode}
Ckn_p500 kn_p500 0 {cnode}
Xsubk_p500 kp_p500 kn_p500 t5 t3 clk amp spk_p500 spbk_p500 szk_p500 szbk_p500 snk_p500 snbk_p500 b1k_p500 b0k_p500 vddd vssd subadc

* flash at a residue of +0.125 V, midway between two of its thresholds, and its twin
Vinp_f inp_f 0 PULSE(0.8 0.8625 {tph2} 3n 3n 47n {period})
Vinn_f inn_f 0 PULSE(0.8 0.7375 {tph2} 3n 3n 47n {period})
Xflash inp_f inn_f t6 t4 t2 clk fb1 fb0 vddd vssd flash2
Vinpt_f inpt_f 0 PULSE(0.8 {0.8625+dv} {tph2} 3n 3n 47n {period})
Vinnt_f innt_f 0 PULSE(0.8 0.7375 {tph2} 3n 3n 47n {period})
Xflasht inpt_f innt_f t6 t4 t2 clk fb1t fb0t vddd vssd flash2

.options trtol=1
.tran 0.1n 355n

* windows in the second period
* ta to ts is stage 1's amplification phase with the comparators in reset, ts to tk the strobe and
* decision, and tk to te stage 1's sampling phase with the decisions held.
.param ta={tph2+period-0.05n} ts={tstrobe+period-0.1n} tk={tph1+period-0.05n} te={tph2+2*period-0.05n}

* charge through each inp source
.meas tran qa_m500 INTEG i(Vinp_m500) FROM={ta} TO={ts}
.meas tran qat_m500 INTEG i(Vinpt_m500) FROM={ta} TO={ts}
.meas tran qs_m500 INTEG i(Vinp_m500) FROM={ts} TO={tk}
.meas tran qst_m500 INTEG i(Vinpt_m500) FROM={ts} TO={tk}
.meas tran qsn_m500 INTEG i(Vinn_m500) FROM={ts} TO={tk}
.meas tran qh_m500 INTEG i(Vinp_m500) FROM={tk} TO={te}
.meas tran qht_m500 INTEG i(Vinpt_m500) FROM={tk} TO={te}
.meas tran qa_m250 INTEG i(Vinp_m250) FROM={ta} TO={ts}
.meas tran qat_m250 INTEG i(Vinpt_m250) FROM={ta} TO={ts}
.meas tran qs_m250 INTEG i(Vinp_m250) FROM={ts} TO={tk}
.meas tran qst_m250 INTEG i(Vinpt_m250) FROM={ts} TO={tk}
.meas tran qsn_m250 INTEG i(Vinn_m250) FROM={ts} TO={tk}
.meas tran qh_m250 INTEG i(Vinp_m250) FROM={tk} TO={te}
.meas tran qht_m250 INTEG i(Vinpt_m250) FROM={tk} TO={te}
.meas tran qa_z INTEG i(Vinp_z) FROM={ta} TO={ts}
.meas tran qat_z INTEG i(Vinpt_z) FROM={ta} TO={ts}
.meas tran qs_z INTEG i(Vinp_z) FROM={ts} TO={tk}
.meas tran qst_z INTEG i(Vinpt_z) FROM={ts} TO={tk}
.meas tran qsn_z INTEG i(Vinn_z) FROM={ts} TO={tk}
.meas tran qh_z INTEG i(Vinp_z) FROM={tk} TO={te}
.meas tran qht_z INTEG i(Vinpt_z) FROM={tk} TO={te}
.meas tran qa_p250 INTEG i(Vinp_p250) FROM={ta} TO={ts}
.meas tran qat_p250 INTEG i(Vinpt_p250) FROM={ta} TO={ts}
.meas tran qs_p250 INTEG i(Vinp_p250) FROM={ts} TO={tk}
.meas tran qst_p250 INTEG i(Vinpt_p250) FROM={ts} TO={tk}
.meas tran qsn_p250 INTEG i(Vinn_p250) FROM={ts} TO={tk}
.meas tran qh_p250 INTEG i(Vinp_p250) FROM={tk} TO={te}
.meas tran qht_p250 INTEG i(Vinpt_p250) FROM={tk} TO={te}
.meas tran qa_p500 INTEG i(Vinp_p500) FROM={ta} TO={ts}
.meas tran qat_p500 INTEG i(Vinpt_p500) FROM={ta} TO={ts}
.meas tran qs_p500 INTEG i(Vinp_p500) FROM={ts} TO={tk}
.meas tran qst_p500 INTEG i(Vinpt_p500) FROM={ts} TO={tk}
.meas tran qsn_p500 INTEG i(Vinn_p500) FROM={ts} TO={tk}
.meas tran qh_p500 INTEG i(Vinp_p500) FROM={tk} TO={te}
.meas tran qht_p500 INTEG i(Vinpt_p500) FROM={tk} TO={te}
.meas tran qa_f INTEG i(Vinp_f) FROM={ta} TO={ts}
.meas tran qat_f INTEG i(Vinpt_f) FROM={ta} TO={ts}

* capacitance of one comparator's input, fF
* A source's current is negative into the circuit, so the twin's extra charge is qa - qat.
.meas tran c_amp_m500 PARAM='(qa_m500-qat_m500)/dv/2*1e15'
.meas tran c_hold_m500 PARAM='(qht_m500-qh_m500)/dv/2*1e15'
.meas tran c_amp_m250 PARAM='(qa_m250-qat_m250)/dv/2*1e15'
.meas tran c_hold_m250 PARAM='(qht_m250-qh_m250)/dv/2*1e15'
.meas tran c_amp_z PARAM='(qa_z-qat_z)/dv/2*1e15'
.meas tran c_hold_z PARAM='(qht_z-qh_z)/dv/2*1e15'
.meas tran c_amp_p250 PARAM='(qa_p250-qat_p250)/dv/2*1e15'
.meas tran c_hold_p250 PARAM='(qht_p250-qh_p250)/dv/2*1e15'
.meas tran c_amp_p500 PARAM='(qa_p500-qat_p500)/dv/2*1e15'
.meas tran c_hold_p500 PARAM='(qht_p500-qh_p500)/dv/2*1e15'
.meas tran c_step_m500 PARAM='(qa_z-qa_m500)/(-0.5/2)/2*1e15'
.meas tran c_step_m250 PARAM='(qa_z-qa_m250)/(-0.25/2)/2*1e15'
.meas tran c_step_p250 PARAM='(qa_z-qa_p250)/(0.25/2)/2*1e15'
.meas tran c_step_p500 PARAM='(qa_z-qa_p500)/(0.5/2)/2*1e15'
.meas tran c_flash_amp PARAM='(qa_f-qat_f)/dv/3*1e15'

* strobe kickback of one comparator, fC drawn by inp and by inp less inn
.meas tran kq_m500 PARAM='-qs_m500/2*1e15'
.meas tran kqd_m500 PARAM='-(qs_m500-qsn_m500)/2*1e15'
.meas tran kq_m250 PARAM='-qs_m250/2*1e15'
.meas tran kqd_m250 PARAM='-(qs_m250-qsn_m250)/2*1e15'
.meas tran kq_z PARAM='-qs_z/2*1e15'
.meas tran kqd_z PARAM='-(qs_z-qsn_z)/2*1e15'
.meas tran kq_p250 PARAM='-qs_p250/2*1e15'
.meas tran kqd_p250 PARAM='-(qs_p250-qsn_p250)/2*1e15'
.meas tran kq_p500 PARAM='-qs_p500/2*1e15'
.meas tran kqd_p500 PARAM='-(qs_p500-qsn_p500)/2*1e15'

* strobe kickback on rsource and cnode, mV
.meas tran kd0_m500 FIND par('v(kp_m500)-v(kn_m500)') AT={ts}
.meas tran kdhi_m500 MAX par('v(kp_m500)-v(kn_m500)') FROM={ts} TO={tk}
.meas tran kdlo_m500 MIN par('v(kp_m500)-v(kn_m500)') FROM={ts} TO={tk}
.meas tran kp0_m500 FIND v(kp_m500) AT={ts}
.meas tran kphi_m500 MAX v(kp_m500) FROM={ts} TO={tk}
.meas tran kplo_m500 MIN v(kp_m500) FROM={ts} TO={tk}
.meas tran kd_m500 PARAM='max(kdhi_m500-kd0_m500,kd0_m500-kdlo_m500)*1000'
.meas tran ks_m500 PARAM='max(kphi_m500-kp0_m500,kp0_m500-kplo_m500)*1000'
.meas tran kd0_z FIND par('v(kp_z)-v(kn_z)') AT={ts}
.meas tran kdhi_z MAX par('v(kp_z)-v(kn_z)') FROM={ts} TO={tk}
.meas tran kdlo_z MIN par('v(kp_z)-v(kn_z)') FROM={ts} TO={tk}
.meas tran kp0_z FIND v(kp_z) AT={ts}
.meas tran kphi_z MAX v(kp_z) FROM={ts} TO={tk}
.meas tran kplo_z MIN v(kp_z) FROM={ts} TO={tk}
.meas tran kd_z PARAM='max(kdhi_z-kd0_z,kd0_z-kdlo_z)*1000'
.meas tran ks_z PARAM='max(kphi_z-kp0_z,kp0_z-kplo_z)*1000'
.meas tran kd0_p500 FIND par('v(kp_p500)-v(kn_p500)') AT={ts}
.meas tran kdhi_p500 MAX par('v(kp_p500)-v(kn_p500)') FROM={ts} TO={tk}
.meas tran kdlo_p500 MIN par('v(kp_p500)-v(kn_p500)') FROM={ts} TO={tk}
.meas tran kp0_p500 FIND v(kp_p500) AT={ts}
.meas tran kphi_p500 MAX v(kp_p500) FROM={ts} TO={tk}
.meas tran kplo_p500 MIN v(kp_p500) FROM={ts} TO={tk}
.meas tran kd_p500 PARAM='max(kdhi_p500-kd0_p500,kd0_p500-kdlo_p500)*1000'
.meas tran ks_p500 PARAM='max(kphi_p500-kp0_p500,kp0_p500-kplo_p500)*1000'

* reset kickback at zero residue, where the source stays at the common mode
.meas tran kr0 FIND v(kp_z) AT={ta}
.meas tran krhi MAX v(kp_z) FROM={ta} TO={ta+10n}
.meas tran krlo MIN v(kp_z) FROM={ta} TO={ta+10n}

* worst over the residues
.meas tran c_amp_min_ff PARAM='min(min(min(min(c_amp_m500,c_amp_m250),c_amp_z),c_amp_p250),c_amp_p500)'
.meas tran c_amp_max_ff PARAM='max(max(max(max(c_amp_m500,c_amp_m250),c_amp_z),c_amp_p250),c_amp_p500)'
.meas tran c_step_max_ff PARAM='max(max(max(c_step_m500,c_step_m250),c_step_p250),c_step_p500)'
.meas tran c_hold_max_ff PARAM='max(max(max(max(c_hold_m500,c_hold_m250),c_hold_z),c_hold_p250),c_hold_p500)'
.meas tran c_flash_amp_ff PARAM='c_flash_amp'
.meas tran kick_fc PARAM='max(max(max(max(max(kq_m500,kq_m250),kq_z),kq_p250),kq_p500),-min(min(min(min(kq_m500,kq_m250),kq_z),kq_p250),kq_p500))'
.meas tran kick_diff_fc PARAM='max(max(max(max(max(kqd_m500,kqd_m250),kqd_z),kqd_p250),kqd_p500),-min(min(min(min(kqd_m500,kqd_m250),kqd_z),kqd_p250),kqd_p500))'
.meas tran kick_diff_mv PARAM='max(max(kd_m500,kd_z),kd_p500)'
.meas tran kick_side_mv PARAM='max(max(ks_m500,ks_z),ks_p500)'
.meas tran kick_reset_mv PARAM='max(krhi-kr0,kr0-krlo)*1000'

.end
