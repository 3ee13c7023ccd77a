* Stage-1 residue settling: full-scale input steps, stage 2 as load
.include $ROOT/top/betapipe.sp
.include $ROOT/benches/ibias.sp

.param tclk=100n
.param tramp=100n

* stage 1 with its sub-ADC, stage 2 as its load
xstage1 vinp vinn r1p r1n vrefp vrefn vcm vcmi t5 t3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc c11 c10 vdda 0 vddd 0 stage1
xstage2 r1p r1n r2p r2n vrefp vrefn vcm vcmi t5 t3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc c21 c20 vdda 0 vddd 0 stage k=0.5 ko=0.71
xclockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vddd 0 clockgen
xbias ibias vbn vbnc vbp vbpc vcmi vdda 0 bias
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 ladder
xcrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* supplies ramp from 0 V
vdda vdda 0 PWL(0 0 {tramp} {vdd})
vddd vddd 0 PWL(0 0 {tramp} {vdd})

* references and common mode through 10 ohm
vrefp refp_s 0 PWL(0 0 {tramp} 1.05)
rrefp refp_s vrefp 10
vrefn refn_s 0 PWL(0 0 {tramp} 0.55)
rrefn refn_s vrefn 10
vvcm vcm_s 0 PWL(0 0 {tramp} 0.8)
rvcm vcm_s vcm 10

* bias current
xibias ibias bench_ibias

* clock through 50 ohm, 0.5 ns edges
vclk clk_s 0 PULSE(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 50

* input between +0.49 V and -0.49 V differential, stepping at the start of each sampling phase
* The samples read are the first two whose amplification ends after 3.5 clock periods, at about
* 400 ns and 500 ns, and give full-scale residues of opposite sign. They are found by time, not by
* counting edges: during the supply ramp the clock generator can give an extra edge or none.
vinp inp_s 0 PULSE(0.555 1.045 {tclk+2n} 1n 1n {tclk-1n} {2*tclk})
rinp inp_s vinp 50
vinn inn_s 0 PULSE(1.045 0.555 {tclk+2n} 1n 1n {tclk-1n} {2*tclk})
rinn inn_s vinn 50

.save v(r1p) v(r1n) v(ph2e) v(ph2eb)
.save v(ph2) v(ph2b) i(v.xibias.vsense)

.control
tran 0.2n 660n
let residue = v(r1p) - v(r1n)
meas tran t_second when v(ph2e)=v(ph2eb) fall=2 td=350n
meas tran t_first when v(ph2e)=v(ph2eb) fall=1 td=350n
meas tran fast_second find residue at=t_second
meas tran fast_first find residue at=t_first
set fast_second_v = $&fast_second
set fast_first_v = $&fast_first

* amplification window of the first sample read, from ph2 rising to ph2e falling
let rise_search = t_first - 70n
meas tran ph2_rise_first when v(ph2)=v(ph2b) rise=1 td=$&rise_search
let t_amp_ns = (t_first - ph2_rise_first)*1e9

* steepest slope toward the final value in that window
* The first nanosecond after ph2 rises is skipped: the flip of C1 onto the output moves the
* residue through the switches at several V/ns, which is charge sharing and not the OTA's slew.
let slew_from = ph2_rise_first + 1n
let toward = deriv(residue)*fast_first/abs(fast_first)
meas tran slew_toward max toward from=$&slew_from to=$&t_first
let slew_v_per_us = slew_toward/1e6
print t_amp_ns slew_v_per_us

* bias current delivered
meas tran ibias_a avg i(v.xibias.vsense) from=300n to=660n
let ibias_ua = ibias_a*1e6
print ibias_ua

* the same samples with ten times the amplification phase give the final values
alterparam tclk=1u
reset
tran 0.2n 6.6u
let residue = v(r1p) - v(r1n)
meas tran t_second when v(ph2e)=v(ph2eb) fall=2 td=3.5u
meas tran t_first when v(ph2e)=v(ph2eb) fall=1 td=3.5u
meas tran slow_second find residue at=t_second
meas tran slow_first find residue at=t_first

let error_second = abs($fast_second_v - slow_second)*1000
let error_first = abs($fast_first_v - slow_first)*1000
let settle_error_mv = error_second
if error_first > error_second
  let settle_error_mv = error_first
end
let residue_second_mv = slow_second*1000
let residue_first_mv = slow_first*1000
print residue_second_mv residue_first_mv error_second error_first settle_error_mv

* The two samples are full-scale steps of opposite sign, so half their sum is the residue offset.
let offset_mv = (slow_first + slow_second)*500
print offset_mv
.endc
.end
