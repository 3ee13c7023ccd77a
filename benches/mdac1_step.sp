* Stage-1 residue settling in steady state and start-up: full-scale input steps, stage 2 as load
.include $ROOT/top/betapipe.sp
.include $ROOT/benches/ibias.sp

.param tclk_ns=100
.param tclk={tclk_ns*1e-9}
.param tramp=100n
.param held=30
.param hold=200n
.param even={1 - held + 2*floor(held/2)}
.csparam tclk={tclk}
.csparam hold={hold}
* The time step follows the clock period, so a slower clock costs about the same number of steps.
.csparam step={0.2e-9*tclk_ns/100}

* stage 1 with its sub-ADC, stage 2 as its load
xstage1 vinp vinn r1p r1n vrefp vrefn vcm vcmi t5 t3 ph1 ph1b ph1e ph1eb ph2 ph2b
+ vbn vbnc vbp vbpc vbo c11 c10 vdda 0 vddd 0 stage1
xstage2 r1p r1n r2p r2n vrefp vrefn vcm vcmi t5 t3 ph2 ph2b ph2e ph2eb ph1 ph1b
+ vbn vbnc vbp vbpc vbo c21 c20 vdda 0 vddd 0 stage k=0.5 ko=0.617
xclockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb 0 vddd 0 clockgen
xbias ibias vbn vbnc vbp vbpc vbo vcmi 0 vdda 0 bias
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
* The clock stops low after pulse number held, and vclkhold takes it high again at that instant
* for a time hold, so that sample's amplification phase alone is stretched. With held past the
* end of a run the clock runs on.
vclk clk_s clk_h PULSE(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk} {held})
vclkhold clk_h 0 PWL(0 0 {held*tclk} 0 {held*tclk+0.5n} {vdd} {held*tclk+hold} {vdd} {held*tclk+hold+0.5n} 0)
rclk clk_s clk 50

* input between +0.49 V and -0.49 V differential, stepping at the start of each sampling phase
* In the stretched phase the input keeps sample held's level, since a full-scale step there moves
* the held residue by 0.3 mV at tt. When held is even its last pulse ends in that phase, and
* vinphold and vinnhold cancel the step.
vinp inp_s inp_h PULSE(0.555 1.045 {tclk+2n} 1n 1n {tclk-1n} {2*tclk} {floor(held/2)})
vinphold inp_h 0 PWL(0 0 {held*tclk+2n} 0 {held*tclk+3n} {0.49*even})
rinp inp_s vinp 50
vinn inn_s inn_h PULSE(1.045 0.555 {tclk+2n} 1n 1n {tclk-1n} {2*tclk} {floor(held/2)})
vinnhold inn_h 0 PWL(0 0 {held*tclk+2n} 0 {held*tclk+3n} {-0.49*even})
rinn inn_s vinn 50

.save v(r1p) v(r1n) v(vcmi) v(ph2e) v(ph2eb)
.save v(ph2) v(ph2b) i(v.xibias.vsense)

.control
* samples read, full-scale residues of opposite sign
* Their amplification phases end at 22 and 23 clock periods. They are found by time, not by counting
* edges: during the supply ramp the clock generator can give an extra edge or none.
set first = 22
set second = 23

let stop = ($second + 0.6)*tclk
tran $&step $&stop
let residue = v(r1p) - v(r1n)
let from = ($first - 0.5)*tclk
meas tran t_first when v(ph2e)=v(ph2eb) fall=1 td=$&from
let from = ($second - 0.5)*tclk
meas tran t_second when v(ph2e)=v(ph2eb) fall=1 td=$&from
meas tran fast_first find residue at=t_first
meas tran fast_second find residue at=t_second
set fast_first_v = $&fast_first
set fast_second_v = $&fast_second

* amplification window of the first sample, from ph2 rising to ph2e falling
let rise_search = t_first - 0.7*tclk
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
let bias_from = 3*tclk
meas tran ibias_a avg i(v.xibias.vsense) from=$&bias_from to=$&stop
let ibias_ua = ibias_a*1e6
print ibias_ua

* start-up, from the output common mode and vcmi at the end of every amplification phase
* Each is compared with its value at the second sample. startup_ns is the end of the first
* phase from which both stay within 20 mV up to that sample.
linearize v(r1p) v(r1n) v(vcmi)
let grid = time[1] - time[0]
let output_cm = (v(r1p) + v(r1n))/2
let input_cm = v(vcmi)
let last = floor($second*tclk/grid + 0.5)
let settled_output_cm = output_cm[last]
let settled_vcmi = input_cm[last]
let output_cm_period = 0
let vcmi_period = 0
let period = $second - 1
while period > 0
  let index = floor(period*tclk/grid + 0.5)
  if output_cm_period = 0 and abs(output_cm[index] - settled_output_cm) > 0.02
    let output_cm_period = period
  end
  if vcmi_period = 0 and abs(input_cm[index] - settled_vcmi) > 0.02
    let vcmi_period = period
  end
  let period = period - 1
end
let startup_output_cm_ns = (output_cm_period + 1)*tclk*1e9
let startup_vcmi_ns = (vcmi_period + 1)*tclk*1e9
let startup_ns = startup_output_cm_ns
if startup_vcmi_ns > startup_output_cm_ns
  let startup_ns = startup_vcmi_ns
end
print settled_output_cm settled_vcmi startup_output_cm_ns startup_vcmi_ns startup_ns

* the same samples with their amplification phase stretched by hold give the settled values
alterparam held=$first
reset
let stop = $first*tclk + hold + 20n
tran $&step $&stop
let residue = v(r1p) - v(r1n)
let from = $first*tclk + hold - tclk/4
meas tran t_settled when v(ph2e)=v(ph2eb) fall=1 td=$&from
meas tran settled_first find residue at=t_settled
set settled_first_v = $&settled_first

alterparam held=$second
reset
let stop = $second*tclk + hold + 20n
tran $&step $&stop
let residue = v(r1p) - v(r1n)
let from = $second*tclk + hold - tclk/4
meas tran t_settled when v(ph2e)=v(ph2eb) fall=1 td=$&from
meas tran settled_second find residue at=t_settled

let error_first = abs($fast_first_v - $settled_first_v)*1000
let error_second = abs($fast_second_v - settled_second)*1000
let settle_error_mv = error_first
if error_second > error_first
  let settle_error_mv = error_second
end
let residue_first_mv = $settled_first_v*1000
let residue_second_mv = settled_second*1000
print residue_first_mv residue_second_mv error_first error_second settle_error_mv

* The two samples are full-scale steps of opposite sign, so half their sum is the residue offset.
let offset_mv = ($settled_first_v + settled_second)*500
print offset_mv
.endc
.end
