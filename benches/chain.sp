* Betapipe chain: coherent 64-sample sine of 29 cycles at -1 dBFS, 10 MS/s
.include $ROOT/top/betapipe.sp
.include $ROOT/benches/ibias.sp

.param fclk=10e6
.param tclk={1/fclk}
.param fin={29/64*fclk}
.param peak={0.25*10**(-1/20)}
.param tramp=100n

* converter and its code loads
xdut vinp vinn vrefp vrefn vcm ibias clk
+ b1_1 b1_0 b2_1 b2_0 b3_1 b3_0 b4_1 b4_0 b5_1 b5_0 b6_1 b6_0 bf_1 bf_0 vdda 0 vddd 0 betapipe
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
.meas tran ibias_set_ua param='ibias_ua'

* clock through 50 ohm, 0.5 ns edges, rising at 50 ns + k tclk
vclk clk_s 0 PULSE(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk 50

* input from a 50 ohm source on each side
binp inp_s 0 V = 0.8*min(time/{tramp}, 1) + {peak}*sin(2*3.14159265358979*{fin}*time + 0.3)
rinp inp_s vinp 50
binn inn_s 0 V = 0.8*min(time/{tramp}, 1) - {peak}*sin(2*3.14159265358979*{fin}*time + 0.3)
rinn inn_s vinn 50

.save v(clk) v(b1_1) v(b1_0) v(b2_1) v(b2_0) v(b3_1) v(b3_0) v(b4_1) v(b4_0)
+ v(b5_1) v(b5_0) v(b6_1) v(b6_0) v(bf_1) v(bf_0)
+ v(vdda) v(refp_s) v(refn_s) v(vcm_s) v(ibias) v(xdut.ph1e) v(inp_s) v(inn_s)
+ i(vdda) i(vddd) i(vrefp) i(vrefn) i(vvcm) i(v.xibias.vsense)

.control
tran 1n 7.36u
* The bias input counts as drawn from vdda.
let core = -v(vdda)*i(vdda) - v(vdda)*i(vddd) + v(vdda)*i(v.xibias.vsense)
let refp_power = -v(refp_s)*i(vrefp)
let refn_power = -v(refn_s)*i(vrefn)
let vcm_power = -v(vcm_s)*i(vvcm)
meas tran core_w avg core from=650n to=7050n
meas tran refp_w avg refp_power from=650n to=7050n
meas tran refn_w avg refn_power from=650n to=7050n
meas tran vcm_w avg vcm_power from=650n to=7050n
meas tran ibias_a avg i(v.xibias.vsense) from=650n to=7050n
* Each reference pin counts as the magnitude of its mean V times I, because vrefn takes the ladder's
* current in and vcm can go either way.
let power_mw = (core_w + abs(refp_w) + abs(refn_w) + abs(vcm_w))*1000
let ibias_ua = ibias_a*1e6
print power_mw ibias_ua

* stage-1 sampling instants on the simulator's own time points, before linearize blurs the edges
set wr_singlescale
set wr_vecnames
wrdata sampling.txt v(xdut.ph1e) v(inp_s) v(inn_s)
linearize v(clk) v(b1_1) v(b1_0) v(b2_1) v(b2_0) v(b3_1) v(b3_0) v(b4_1) v(b4_0) v(b5_1) v(b5_0) v(b6_1) v(b6_0) v(bf_1) v(bf_0)
wrdata codes.txt v(clk) v(b1_1) v(b1_0) v(b2_1) v(b2_0) v(b3_1) v(b3_0) v(b4_1) v(b4_0) v(b5_1) v(b5_0) v(b6_1) v(b6_0) v(bf_1) v(bf_0)
.endc
.end
