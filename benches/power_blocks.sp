* Betapipe power by block at 10 MS/s: the chain's stimulus, 12 clock periods after start-up
* Every block, stage 1 included, runs on its schematic: each OTA is split by the currents of its
* tail and output sinks, and an extracted block renumbers its devices. Run it with --schematic.
.include $ROOT/top/betapipe.sp
.include $ROOT/benches/ibias.sp

.param fclk=10e6
.param tclk={1/fclk}
.param fin={29/64*fclk}
.param peak={0.25*10**(-1/20)}
.param tramp=100n

* Two copies of the converter run side by side on the same stimulus. The first is the betapipe cell
* of the top level and gives the total. The second is its blocks, instantiated here with the stage
* scales and wire loads of the top level, each on a supply of its own. The two must agree, which
* also shows when this copy no longer follows the top level.

* whole converter
xtotal vinp_t vinn_t vrefp_t vrefn_t vcm_t ibias_t clk_t 0
+ t1_1 t1_0 t2_1 t2_0 t3_1 t3_0 t4_1 t4_0 t5_1 t5_0 t6_1 t6_0 tf_1 tf_0 vdda_t 0 vddd_t 0 betapipe
ct11 t1_1 0 5f
ct10 t1_0 0 5f
ct21 t2_1 0 5f
ct20 t2_0 0 5f
ct31 t3_1 0 5f
ct30 t3_0 0 5f
ct41 t4_1 0 5f
ct40 t4_0 0 5f
ct51 t5_1 0 5f
ct50 t5_0 0 5f
ct61 t6_1 0 5f
ct60 t6_0 0 5f
ctf1 tf_1 0 5f
ctf0 tf_0 0 5f

vdda_t vdda_t 0 PWL(0 0 {tramp} {vdd})
vddd_t vddd_t 0 PWL(0 0 {tramp} {vdd})
vrefp_t refp_ts 0 PWL(0 0 {tramp} 1.05)
rrefp_t refp_ts vrefp_t 10
vrefn_t refn_ts 0 PWL(0 0 {tramp} 0.55)
rrefn_t refn_ts vrefn_t 10
vvcm_t vcm_ts 0 PWL(0 0 {tramp} 0.8)
rvcm_t vcm_ts vcm_t 10
xibias_t ibias_t bench_ibias

* the same converter in blocks
xclockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 vddd_clock 0 clockgen
xbias ibias vbn vbnc vbp vbpc vbo vcmi 0 vdda_bias 0 bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xcrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

xstage1 vinp vinn r1p r1n vrefp vrefn vcm vcmi tap5 tap3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo b1_1 b1_0 vdda_s1 0 vddd_s1 0 stage1
xstage2 r1p r1n r2p r2n vrefp vrefn vcm vcmi tap5 tap3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc vbo b2_1 b2_0 vdda_s2 0 vddd_s2 0 stage k=0.5 ko=0.617
xstage3 r2p r2n r3p r3n vrefp vrefn vcm vcmi tap5 tap3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo b3_1 b3_0 vdda_s3 0 vddd_s3 0 stage k=0.299 ko=0.534
xstage4 r3p r3n r4p r4n vrefp vrefn vcm vcmi tap5 tap3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc vbo b4_1 b4_0 vdda_s4 0 vddd_s4 0 stage k=0.299 ko=0.534
xstage5 r4p r4n r5p r5n vrefp vrefn vcm vcmi tap5 tap3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo b5_1 b5_0 vdda_s5 0 vddd_s5 0 stage k=0.299 ko=0.534
xstage6 r5p r5n r6p r6n vrefp vrefn vcm vcmi tap5 tap3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc vbo b6_1 b6_0 vdda_s6 0 vddd_s6 0 stage k=0.299 ko=0.299
xflash r6p r6n tap6 tap4 tap2 ph1eb bf_1 bf_0 vddd_flash 0 flash2

* wire loads of the top level
cwph1 ph1 0 150f
cwph1b ph1b 0 150f
cwph1e ph1e 0 100f
cwph1eb ph1eb 0 100f
cwph2 ph2 0 150f
cwph2b ph2b 0 150f
cwph2e ph2e 0 100f
cwph2eb ph2eb 0 100f
cwt5 tap5 0 100f
cwt3 tap3 0 100f
cwvcmi vcmi 0 100f
cwvbn vbn 0 100f
cwvbnc vbnc 0 100f
cwvbp vbp 0 100f
cwvbpc vbpc 0 100f
cwvbo vbo 0 100f

* code loads
cl11 b1_1 0 5f
cl10 b1_0 0 5f
cl21 b2_1 0 5f
cl20 b2_0 0 5f
cl31 b3_1 0 5f
cl30 b3_0 0 5f
cl41 b4_1 0 5f
cl40 b4_0 0 5f
cl51 b5_1 0 5f
cl50 b5_0 0 5f
cl61 b6_1 0 5f
cl60 b6_0 0 5f
clf1 bf_1 0 5f
clf0 bf_0 0 5f

* supplies, each block through a current sense of its own
vdda vdda 0 PWL(0 0 {tramp} {vdd})
vddd vddd 0 PWL(0 0 {tramp} {vdd})
vsense_bias vdda vdda_bias 0
vsense_a1 vdda vdda_s1 0
vsense_a2 vdda vdda_s2 0
vsense_a3 vdda vdda_s3 0
vsense_a4 vdda vdda_s4 0
vsense_a5 vdda vdda_s5 0
vsense_a6 vdda vdda_s6 0
vsense_clock vddd vddd_clock 0
vsense_d1 vddd vddd_s1 0
vsense_d2 vddd vddd_s2 0
vsense_d3 vddd vddd_s3 0
vsense_d4 vddd vddd_s4 0
vsense_d5 vddd vddd_s5 0
vsense_d6 vddd vddd_s6 0
vsense_flash vddd vddd_flash 0

* references and common mode through 10 ohm
vrefp refp_s 0 PWL(0 0 {tramp} 1.05)
rrefp refp_s vrefp 10
vrefn refn_s 0 PWL(0 0 {tramp} 0.55)
rrefn refn_s vrefn 10
vvcm vcm_s 0 PWL(0 0 {tramp} 0.8)
rvcm vcm_s vcm 10

* bias current
xibias ibias bench_ibias

* clock and input, the same for both copies
* Each copy has sources of its own. On shared nodes the two copies' latches regenerate in one
* Newton system at the same instants, and 250 ns of the run took 16 times the Newton iterations.
vclk clk_s 0 PULSE(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 50
binp inp_s 0 V = 0.8*min(time/{tramp}, 1) + {peak}*sin(2*3.14159265358979*{fin}*time + 0.3)
rinp inp_s vinp 50
binn inn_s 0 V = 0.8*min(time/{tramp}, 1) - {peak}*sin(2*3.14159265358979*{fin}*time + 0.3)
rinn inn_s vinn 50
vclk_t clk_s_t 0 PULSE(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk_t clk_s_t clk_t 50
binp_t inp_s_t 0 V = 0.8*min(time/{tramp}, 1) + {peak}*sin(2*3.14159265358979*{fin}*time + 0.3)
rinp_t inp_s_t vinp_t 50
binn_t inn_s_t 0 V = 0.8*min(time/{tramp}, 1) - {peak}*sin(2*3.14159265358979*{fin}*time + 0.3)
rinn_t inn_s_t vinn_t 50

.control
save v(vdda) v(vdda_t) v(vddd_t) v(refp_s) v(refn_s) v(vcm_s) v(refp_ts) v(refn_ts) v(vcm_ts)
save i(vdda_t) i(vddd_t) i(vrefp_t) i(vrefn_t) i(vvcm_t) i(vrefp) i(vrefn) i(vvcm)
save i(vsense_bias) i(vsense_clock) i(vsense_flash) i(v.xibias.vsense) i(v.xibias_t.vsense)
save i(vsense_a1) i(vsense_a2) i(vsense_a3) i(vsense_a4) i(vsense_a5) i(vsense_a6)
save i(vsense_d1) i(vsense_d2) i(vsense_d3) i(vsense_d4) i(vsense_d5) i(vsense_d6)
save @m.xstage1.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xstage1.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] @m.xstage1.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id]
save @m.xstage2.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xstage2.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] @m.xstage2.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id]
save @m.xstage3.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xstage3.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] @m.xstage3.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id]
save @m.xstage4.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xstage4.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] @m.xstage4.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id]
save @m.xstage5.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xstage5.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] @m.xstage5.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id]
save @m.xstage6.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xstage6.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] @m.xstage6.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id]
tran 1n 1.86u

* averages over twelve clock periods
set from=650n
set to=1850n

* total of the whole converter
* Each reference pin counts as the magnitude of V times I: the ladder's current leaves through vrefn.
let total_analog = -v(vdda_t)*i(vdda_t)
let total_digital = -v(vddd_t)*i(vddd_t)
let total_refp = v(refp_ts)*i(vrefp_t)
let total_refn = v(refn_ts)*i(vrefn_t)
let total_vcm = v(vcm_ts)*i(vvcm_t)
meas tran total_analog_w avg total_analog from=$from to=$to
meas tran total_digital_w avg total_digital from=$from to=$to
meas tran total_refp_w avg total_refp from=$from to=$to
meas tran total_refn_w avg total_refn from=$from to=$to
meas tran total_vcm_w avg total_vcm from=$from to=$to

* stages: OTA first stage by its tail, output stage by its sinks, the rest of the stage's analog
* supply for the CMFB and the switches, and the sub-ADC on its digital supply
meas tran analog_1 avg i(vsense_a1) from=$from to=$to
meas tran tail_1 avg @m.xstage1.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkp_1 avg @m.xstage1.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkn_1 avg @m.xstage1.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran digital_1 avg i(vsense_d1) from=$from to=$to
meas tran analog_2 avg i(vsense_a2) from=$from to=$to
meas tran tail_2 avg @m.xstage2.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkp_2 avg @m.xstage2.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkn_2 avg @m.xstage2.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran digital_2 avg i(vsense_d2) from=$from to=$to
meas tran analog_3 avg i(vsense_a3) from=$from to=$to
meas tran tail_3 avg @m.xstage3.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkp_3 avg @m.xstage3.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkn_3 avg @m.xstage3.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran digital_3 avg i(vsense_d3) from=$from to=$to
meas tran analog_4 avg i(vsense_a4) from=$from to=$to
meas tran tail_4 avg @m.xstage4.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkp_4 avg @m.xstage4.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkn_4 avg @m.xstage4.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran digital_4 avg i(vsense_d4) from=$from to=$to
meas tran analog_5 avg i(vsense_a5) from=$from to=$to
meas tran tail_5 avg @m.xstage5.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkp_5 avg @m.xstage5.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkn_5 avg @m.xstage5.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran digital_5 avg i(vsense_d5) from=$from to=$to
meas tran analog_6 avg i(vsense_a6) from=$from to=$to
meas tran tail_6 avg @m.xstage6.xmdac.xota.xm5.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkp_6 avg @m.xstage6.xmdac.xota.xm8.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran sinkn_6 avg @m.xstage6.xmdac.xota.xm9.msky130_fd_pr__nfet_01v8[id] from=$from to=$to
meas tran digital_6 avg i(vsense_d6) from=$from to=$to

* flash, clock generator, bias with its 10 uA input, ladder with the reference pins
meas tran digital_flash avg i(vsense_flash) from=$from to=$to
meas tran digital_clock avg i(vsense_clock) from=$from to=$to
meas tran analog_bias avg i(vsense_bias) from=$from to=$to
meas tran ibias_a avg i(v.xibias.vsense) from=$from to=$to
meas tran ibias_total_a avg i(v.xibias_t.vsense) from=$from to=$to
let pin_refp = v(refp_s)*i(vrefp)
let pin_refn = v(refn_s)*i(vrefn)
let pin_vcm = v(vcm_s)*i(vvcm)
meas tran pin_refp_w avg pin_refp from=$from to=$to
meas tran pin_refn_w avg pin_refn from=$from to=$to
meas tran pin_vcm_w avg pin_vcm from=$from to=$to
meas tran supply avg v(vdda) from=$from to=$to

* figures, uW
let s1_first_uw = 1e6*supply*tail_1
let s1_output_uw = 1e6*supply*(sinkp_1+sinkn_1)
let s1_cmfb_switches_uw = 1e6*supply*analog_1-s1_first_uw-s1_output_uw
let s1_subadc_uw = 1e6*supply*digital_1
let s2_first_uw = 1e6*supply*tail_2
let s2_output_uw = 1e6*supply*(sinkp_2+sinkn_2)
let s2_cmfb_switches_uw = 1e6*supply*analog_2-s2_first_uw-s2_output_uw
let s2_subadc_uw = 1e6*supply*digital_2
let s3_first_uw = 1e6*supply*tail_3
let s3_output_uw = 1e6*supply*(sinkp_3+sinkn_3)
let s3_cmfb_switches_uw = 1e6*supply*analog_3-s3_first_uw-s3_output_uw
let s3_subadc_uw = 1e6*supply*digital_3
let s4_first_uw = 1e6*supply*tail_4
let s4_output_uw = 1e6*supply*(sinkp_4+sinkn_4)
let s4_cmfb_switches_uw = 1e6*supply*analog_4-s4_first_uw-s4_output_uw
let s4_subadc_uw = 1e6*supply*digital_4
let s5_first_uw = 1e6*supply*tail_5
let s5_output_uw = 1e6*supply*(sinkp_5+sinkn_5)
let s5_cmfb_switches_uw = 1e6*supply*analog_5-s5_first_uw-s5_output_uw
let s5_subadc_uw = 1e6*supply*digital_5
let s6_first_uw = 1e6*supply*tail_6
let s6_output_uw = 1e6*supply*(sinkp_6+sinkn_6)
let s6_cmfb_switches_uw = 1e6*supply*analog_6-s6_first_uw-s6_output_uw
let s6_subadc_uw = 1e6*supply*digital_6
let flash_uw = 1e6*supply*digital_flash
let clockgen_uw = 1e6*supply*digital_clock
let bias_uw = 1e6*supply*(analog_bias+ibias_a)
let ladder_references_uw = (abs(pin_refp_w)+abs(pin_refn_w)+abs(pin_vcm_w))*1e6

let stages_uw = 1e6*supply*(analog_1+analog_2+analog_3+analog_4+analog_5+analog_6)
let subadcs_uw = s1_subadc_uw+s2_subadc_uw+s3_subadc_uw+s4_subadc_uw+s5_subadc_uw+s6_subadc_uw
let blocks_uw = stages_uw+subadcs_uw+flash_uw+clockgen_uw+bias_uw+ladder_references_uw
let total_uw = (total_analog_w+total_digital_w+abs(total_refp_w)+abs(total_refn_w)+abs(total_vcm_w))*1e6+1e6*supply*ibias_total_a
let blocks_against_total_pct = 100*(blocks_uw-total_uw)/total_uw

print s1_first_uw s1_output_uw s1_cmfb_switches_uw s1_subadc_uw
print s2_first_uw s2_output_uw s2_cmfb_switches_uw s2_subadc_uw
print s3_first_uw s3_output_uw s3_cmfb_switches_uw s3_subadc_uw
print s4_first_uw s4_output_uw s4_cmfb_switches_uw s4_subadc_uw
print s5_first_uw s5_output_uw s5_cmfb_switches_uw s5_subadc_uw
print s6_first_uw s6_output_uw s6_cmfb_switches_uw s6_subadc_uw
print flash_uw clockgen_uw bias_uw ladder_references_uw
let ibias_ua = ibias_a*1e6
let ibias_total_ua = ibias_total_a*1e6
print blocks_uw total_uw blocks_against_total_pct
print ibias_ua ibias_total_ua
.endc
.end
