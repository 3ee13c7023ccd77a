* Power-down current and wake-up: bias, stage 1 with its sub-ADC, stage 2 as load, ladder, clock generator
.include $ROOT/top/betapipe.sp
.include $ROOT/benches/ibias.sp

.param tclk=100n
.param tpd=1003n
.param twake=3u
.csparam tclk={tclk}
.csparam tpd={tpd}
.csparam twake={twake}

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

* supplies, already up
* The run starts from the operating point in power-down, which is the state after a long sleep:
* every node that only leakage holds has reached its level.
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

* pd falls 3 ns after a falling clock edge, as the correction logic's constraints ask
vpd pd 0 PWL(0 {vdd} {tpd} {vdd} {tpd+0.5n} 0)

* clock through 50 ohm, 0.5 ns edges, running through power-down
vclk clk_s 0 PULSE(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 50

* constant input of 0.45 V differential, for a residue of about 0.4 V
vinp inp_s 0 1.025
rinp inp_s vinp 50
vinn inn_s 0 0.575
rinn inn_s vinn 50

.save v(r1p) v(r1n) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbo) v(vcmi) v(ibias)
.save i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm) i(v.xibias.vsense)

* Gear integration: with the trapezoidal rule the run stopped at a clock edge in power-down at
* ff_cold on a time step too small, where the cold leakage leaves a few nodes on little but gmin.
.option method=gear

.control
* supply current in power-down at the operating point, with clk stopped low
op
let stopped_vdda_ua = -i(vdda)*1e6
let stopped_vddd_ua = -i(vddd)*1e6
let pd_supply_stopped_ua = stopped_vdda_ua + stopped_vddd_ua
print stopped_vdda_ua stopped_vddd_ua pd_supply_stopped_ua
set stopped_ua = $&pd_supply_stopped_ua

let stop = tpd + twake
tran 0.2n $&stop

* supply and reference currents in power-down with the clock running, into the converter
* The mean is taken over whole periods, since the clock's gate charge comes back within each.
let from = tpd - 703n
let to = tpd - 3n
meas tran vdda_a avg i(vdda) from=$&from to=$&to
meas tran vddd_a avg i(vddd) from=$&from to=$&to
meas tran vrefp_a avg i(vrefp) from=$&from to=$&to
meas tran vrefn_a avg i(vrefn) from=$&from to=$&to
meas tran vcm_a avg i(vvcm) from=$&from to=$&to
meas tran ibias_a avg i(v.xibias.vsense) from=$&from to=$&to
meas tran ibias_v avg v(ibias) from=$&from to=$&to
let pd_vdda_ua = -vdda_a*1e6
let pd_vddd_ua = -vddd_a*1e6
let pd_supply_running_ua = pd_vdda_ua + pd_vddd_ua
let pd_supply_ua = $stopped_ua
if pd_supply_running_ua > pd_supply_ua
  let pd_supply_ua = pd_supply_running_ua
end
let pd_vrefp_ua = -vrefp_a*1e6
let pd_vrefn_ua = -vrefn_a*1e6
let pd_vcm_ua = -vcm_a*1e6
let pd_ibias_ua = ibias_a*1e6
let pd_ibias_mv = ibias_v*1e3
print pd_vdda_ua pd_vddd_ua pd_supply_running_ua pd_supply_ua pd_vrefp_ua pd_vrefn_ua pd_vcm_ua pd_ibias_ua pd_ibias_mv

* wake-up, sampled at every falling clock edge
* Stage 2 samples stage 1's residue just after clk falls, so each falling edge gives one residue
* and the bias lines at the same point of the period, which leaves their switching ripple out.
* Each is compared with its own value at the last edge of the run. A figure is the time from
* pd falling to the first edge after which every sample stays within 1 % (bias) or 2 mV (residue).
linearize v(r1p) v(r1n) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbo) v(vcmi)
let grid = time[1] - time[0]
let stop = tpd + twake
let residue = v(r1p) - v(r1n)
let first = ceil(tpd/tclk)
let last = floor(stop/tclk)
let final = floor(last*tclk/grid + 0.5)
let settled_residue_mv = residue[final]*1000
let wake_residue_ns = (first*tclk - tpd)*1e9
let wake_bias_ns = (first*tclk - tpd)*1e9
let wake_bias_line = 0
let residue_out = 0
let edge = last
while edge >= first
  let index = floor(edge*tclk/grid + 0.5)
  if residue_out = 0 and abs(residue[index] - residue[final]) > 0.002
    let wake_residue_ns = ((edge + 1)*tclk - tpd)*1e9
    let residue_out = 1
  end
  let line = 1
  foreach name vbn vbnc vbp vbpc vbo vcmi
    let line_v = v($name)
    if abs(line_v[index] - line_v[final]) > 0.01*abs(line_v[final]) and wake_bias_ns < ((edge + 1)*tclk - tpd)*1e9
      let wake_bias_ns = ((edge + 1)*tclk - tpd)*1e9
      let wake_bias_line = line
    end
    let line = line + 1
  end
  let edge = edge - 1
end
let wake_ns = wake_residue_ns
if wake_bias_ns > wake_ns
  let wake_ns = wake_bias_ns
end

* drift of the residue over the last microsecond, which shows whether the run's end is settled
let earlier = floor((last*tclk - 1u)/grid + 0.5)
let residue_drift_mv = abs(residue[final] - residue[earlier])*1000
print settled_residue_mv residue_drift_mv wake_residue_ns wake_bias_ns wake_bias_line

* A stage or bias line that never woke would stay flat and look settled, so wake_ns is printed
* only if the residue is near its ideal 0.4 V and every line has left its power-down level.
let woke = 1
if abs(residue[final] - 0.4) > 0.025
  echo "power_down: residue $&settled_residue_mv mV at the end of the run, not near 400 mV"
  let woke = 0
end
let asleep = floor(tpd/grid)
foreach name vbn vbnc vbp vbpc vbo vcmi
  let line_v = v($name)
  if abs(line_v[final] - line_v[asleep]) < 0.1
    echo "power_down: $name did not leave its power-down level"
    let woke = 0
  end
end
if woke = 1
  print wake_ns
end
.endc
.end
