* Entry into power-down from conversion: supply current as it falls, same blocks as the power-down bench
.include $ROOT/top/betapipe.sp
.include $ROOT/benches/ibias.sp

.param tclk=100n
.param tpd=1470n

xstage1 vinp vinn r1p r1n vrefp vrefn vcm vcmi t5 t3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo c11 c10 vdda 0 vddd 0 stage1
xstage2 r1p r1n r2p r2n vrefp vrefn vcm vcmi t5 t3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc vbo c21 c20 vdda 0 vddd 0 stage k=0.5 ko=0.617
xclockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pd vddd 0 clockgen
xbias ibias vbn vbnc vbp vbpc vbo vcmi pd vdda 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder
xcrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* sub-ADC code loads
cc11 c11 0 5f
cc10 c10 0 5f
cc21 c21 0 5f
cc20 c20 0 5f

* supplies, already up: the run starts from the clocked operating point
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* references and common mode through 10 ohm
vrefp refp_s 0 1.05
rrefp refp_s vrefp 10
vrefn refn_s 0 0.55
rrefn refn_s vrefn 10
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 10

* bias current, on through power-down
xibias ibias bench_ibias

* pd rises in phase 2, with clk high, after 14 periods of conversion
vpd pd 0 PWL(0 0 {tpd} 0 {tpd+0.5n} {vdd})

* clock through 50 ohm, 0.5 ns edges, running through power-down
vclk clk_s 0 PULSE(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 50

* constant input of 0.45 V differential
vinp inp_s 0 1.025
rinp inp_s vinp 50
vinn inn_s 0 0.575
rinn inn_s vinn 50

.save v(xstage1.xmdac.x1) v(xstage2.xmdac.x1) v(r1p) v(r1n) v(ph1) v(ph2) v(ph2e)
.save i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm) i(v.xibias.vsense)

.option method=gear

.control
tran 0.2n 3.5u

* supply current of vdda and vddd, converting and after pd rises
let supply = -i(vdda) - i(vddd)
meas tran converting avg supply from=1.2u to=1.4u
meas tran after_200ns avg supply from=1.6u to=1.7u
meas tran after_2us avg supply from=3.2u to=3.5u
let converting_ua = converting*1e6
let after_200ns_ua = after_200ns*1e6
let after_2us_ua = after_2us*1e6

* first-stage output of each OTA, which the loads pull toward vdda in power-down
meas tran x1_stage1 find v(xstage1.xmdac.x1) at=3.4u
meas tran x1_stage2 find v(xstage2.xmdac.x1) at=3.4u
print converting_ua after_200ns_ua after_2us_ua x1_stage1 x1_stage2
.endc
.end
