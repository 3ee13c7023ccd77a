* C2/C1 of the drawn stage-1 array on each side, from the summing-node swing of two copies
* Copy a holds the amplification phase and is driven differentially at fb, so its summing nodes move
* by C1 over the whole node. Copy b holds the sampling phase and is driven differentially at the input,
* so they move by C1 + C2. Coupling from the other side's plates then counts with the sign it has in use.
* The amplifiers are held off and the references stay quiet, as they are while charge moves.
* beta is copy a's summing-node swing, the feedback factor with the input devices off.

xa inp_a inn_a outp_a outn_a fbp_a fbn_a cmo_a cmi_a c1o_a c1i_a sump_a sumn_a vcmi refp refn vcm
+ 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 vbn_a vbnc_a vbp_a vbpc_a vbo_a vdda 0 mdac1
xb inp_b inn_b outp_b outn_b fbp_b fbn_b cmo_b cmi_b c1o_b c1i_b sump_b sumn_b vcmi refp refn vcm
+ 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vbn_b vbnc_b vbp_b vbpc_b vbo_b vdda 0 mdac1

vdda vdda 0 {vdd}

* drive points through real source impedances
vfbp_a fbp_a_s 0 0.8 ac 1
rfbp_a fbp_a_s fbp_a 50
vfbn_a fbn_a_s 0 0.8 ac 1 180
rfbn_a fbn_a_s fbn_a 50
vin_a in_a_s 0 0.8
rinp_a in_a_s inp_a 50
rinn_a in_a_s inn_a 50
vfb_b fb_b_s 0 0.8
rfbp_b fb_b_s fbp_b 50
rfbn_b fb_b_s fbn_b 50
vinp_b inp_b_s 0 0.8 ac 1
rinp_b inp_b_s inp_b 50
vinn_b inn_b_s 0 0.8 ac 1 180
rinn_b inn_b_s inn_b 50
vvcm vcm_s 0 0.8
rvcm vcm_s vcm 10
vrefp refp_s 0 1.05
rrefp refp_s refp 10
vrefn refn_s 0 0.55
rrefn refn_s refn 10
vvcmi vcmi_s 0 0.6
rvcmi vcmi_s vcmi 10

* amplifiers and their common-mode loops held off; floating nodes get a DC path only
rvbn_a vbn_a 0 1k
rvbnc_a vbnc_a 0 1k
rvbo_a vbo_a 0 1k
rcmi_a cmi_a 0 1k
rvbp_a vbp_a vdda 1k
rvbpc_a vbpc_a vdda 1k
rc1i_a c1i_a vdda 1k
rc1o_a c1o_a vdda 1meg
rsump_a sump_a vcmi 10g
rsumn_a sumn_a vcmi 10g
routp_a outp_a vcm_s 1g
routn_a outn_a vcm_s 1g
rcmo_a cmo_a vcm_s 1g
rvbn_b vbn_b 0 1k
rvbnc_b vbnc_b 0 1k
rvbo_b vbo_b 0 1k
rcmi_b cmi_b 0 1k
rvbp_b vbp_b vdda 1k
rvbpc_b vbpc_b vdda 1k
rc1i_b c1i_b vdda 1k
rc1o_b c1o_b vdda 1meg
rsump_b sump_b vcmi 10g
rsumn_b sumn_b vcmi 10g
routp_b outp_b vcm_s 1g
routn_b outn_b vcm_s 1g
rcmo_b cmo_b vcm_s 1g

.control
ac lin 1 1meg 1meg
let error_p = 100 * abs(mag(v(sump_b)) / mag(v(sump_a)) - 2)
let error_n = 100 * abs(mag(v(sumn_b)) / mag(v(sumn_a)) - 2)
let worst = error_p
if error_n > error_p
  let worst = error_n
end
let beta_p = mag(v(sump_a))
let beta_n = mag(v(sumn_a))
echo "beta_p = $&beta_p"
echo "beta_n = $&beta_n"
echo "c2_c1_error_p_pct = $&error_p"
echo "c2_c1_error_n_pct = $&error_n"
echo "c2_c1_error_pct = $&worst"
.endc
.end
