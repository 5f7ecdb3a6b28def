ponrxtia noise: input-referred noise current of the receiver, 1 MHz to 3 GHz
.include ../cells/afe.spice
.include la_input.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k

* FIXED CODE
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rbit0 code_low b0 100
rbit1 code_low b1 100
rbit2 code_low b2 100
rbit3 code_low b3 100
rbit4 code_low b4 100
rbit5 code_high b5 100
rhalf code_low half 100
rsense code_low sense 100
rstrobe code_low strobe 100

* PHOTODIODE
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 250f

* DEVICE UNDER TEST AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense strobe decision afe
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

.control
noise v(outp,outn) iphotodiode dec 20 1meg 3g 1
setplot noise2
* INTEGRATED INPUT NOISE
let irn_ua = 1e6 * inoise_total
print irn_ua
* PER-DEVICE SUMMARY
* Each device's input-referred share over the same band, in uA rms. The rppd
* lines (R_D, M4, the replica filter, the loads) must be nonzero, which shows
* that the kit's poly resistors make noise in .noise.
let noise_sig_m1_ua = "inoise_total_n.xdut.xfront.xm1.nsg13_lv_nmos "
let noise_sig_m1_ua = 1e6 * noise_sig_m1_ua
let noise_sig_m2_ua = "inoise_total_n.xdut.xfront.xm2.nsg13_lv_nmos "
let noise_sig_m2_ua = 1e6 * noise_sig_m2_ua
let noise_sig_m4_ua = "inoise_total_n.xdut.xfront.xm4.nr1 "
let noise_sig_m4_ua = 1e6 * noise_sig_m4_ua
let noise_sig_m5_ua = "inoise_total_n.xdut.xfront.xm5.nsg13_lv_nmos "
let noise_sig_m5_ua = 1e6 * noise_sig_m5_ua
let noise_sig_rd_ua = "inoise_total_n.xdut.xfront.xrd.nr1 "
let noise_sig_rd_ua = 1e6 * noise_sig_rd_ua
let noise_sig_rgate_ua = "inoise_total_n.xdut.xfront.xrgate.nr1 "
let noise_sig_rgate_ua = 1e6 * noise_sig_rgate_ua
let noise_rep_m1_ua = "inoise_total_n.xdut.xfront.xm1_replica.nsg13_lv_nmos "
let noise_rep_m1_ua = 1e6 * noise_rep_m1_ua
let noise_rep_m2_ua = "inoise_total_n.xdut.xfront.xm2_replica.nsg13_lv_nmos "
let noise_rep_m2_ua = 1e6 * noise_rep_m2_ua
let noise_rep_m4_ua = "inoise_total_n.xdut.xfront.xm4_replica.nr1 "
let noise_rep_m4_ua = 1e6 * noise_rep_m4_ua
let noise_rep_m5_ua = "inoise_total_n.xdut.xfront.xm5_replica.nsg13_lv_nmos "
let noise_rep_m5_ua = 1e6 * noise_rep_m5_ua
let noise_rep_rd_ua = "inoise_total_n.xdut.xfront.xrd_replica.nr1 "
let noise_rep_rd_ua = 1e6 * noise_rep_rd_ua
let noise_rep_rgate_ua = "inoise_total_n.xdut.xfront.xrgate_replica.nr1 "
let noise_rep_rgate_ua = 1e6 * noise_rep_rgate_ua
let noise_rep_rlow_ua = "inoise_total_n.xdut.xfront.xrlow.nr1 "
let noise_rep_rlow_ua = 1e6 * noise_rep_rlow_ua
let noise_post_ma_ua = "inoise_total_n.xdut.xpost.xma.nsg13_lv_nmos "
let noise_post_ma_ua = 1e6 * noise_post_ma_ua
let noise_post_mb_ua = "inoise_total_n.xdut.xpost.xmb.nsg13_lv_nmos "
let noise_post_mb_ua = 1e6 * noise_post_mb_ua
let noise_post_rp_ua = "inoise_total_n.xdut.xpost.xrp.nr1 "
let noise_post_rp_ua = 1e6 * noise_post_rp_ua
let noise_post_rn_ua = "inoise_total_n.xdut.xpost.xrn.nr1 "
let noise_post_rn_ua = 1e6 * noise_post_rn_ua
let noise_post_tail_ua = "inoise_total_n.xdut.xpost.xtail.nsg13_lv_nmos "
let noise_post_tail_ua = 1e6 * noise_post_tail_ua
let noise_follow_fp_ua = "inoise_total_n.xdut.xfollow.xfp.nsg13_lv_nmos "
let noise_follow_fp_ua = 1e6 * noise_follow_fp_ua
let noise_follow_fn_ua = "inoise_total_n.xdut.xfollow.xfn.nsg13_lv_nmos "
let noise_follow_fn_ua = 1e6 * noise_follow_fn_ua
let noise_follow_sp_ua = "inoise_total_n.xdut.xfollow.xsp.nsg13_lv_nmos "
let noise_follow_sp_ua = 1e6 * noise_follow_sp_ua
let noise_follow_sn_ua = "inoise_total_n.xdut.xfollow.xsn.nsg13_lv_nmos "
let noise_follow_sn_ua = 1e6 * noise_follow_sn_ua
let noise_bias_filter_ua = "inoise_total_n.xdut.xbias.xrfilter.nr1 "
let noise_bias_filter_ua = 1e6 * noise_bias_filter_ua
print noise_sig_m1_ua noise_sig_m2_ua noise_sig_m4_ua noise_sig_m5_ua noise_sig_rd_ua noise_sig_rgate_ua noise_rep_m1_ua
print noise_rep_m2_ua noise_rep_m4_ua noise_rep_m5_ua noise_rep_rd_ua noise_rep_rgate_ua noise_rep_rlow_ua noise_post_ma_ua noise_post_mb_ua
print noise_post_rp_ua noise_post_rn_ua noise_post_tail_ua noise_follow_fp_ua noise_follow_fn_ua noise_follow_sp_ua noise_follow_sn_ua noise_bias_filter_ua

* STAGE SHARES
let replica_ua = sqrt(noise_rep_m1_ua^2 + noise_rep_m2_ua^2 + noise_rep_m4_ua^2 + noise_rep_m5_ua^2 + noise_rep_rd_ua^2 + noise_rep_rgate_ua^2 + noise_rep_rlow_ua^2)
let signal_stage_ua = sqrt(noise_sig_m1_ua^2 + noise_sig_m2_ua^2 + noise_sig_m4_ua^2 + noise_sig_m5_ua^2 + noise_sig_rd_ua^2 + noise_sig_rgate_ua^2)
let rest_ua = sqrt(irn_ua^2 - replica_ua^2 - signal_stage_ua^2)
print signal_stage_ua replica_ua rest_ua
.endc
.end
