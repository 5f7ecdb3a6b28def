ponrxtia levels: operating point at 300 ns after a supply ramp
.include ../cells/afe.spice
.include la_input.spice

* SUPPLY AND BIAS RAMP
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 1
ireference vdd iref pwl(0 0 100n 100u)
rreference vdd iref 200k

* FIXED CODE
vcode_high code_high 0 pwl(0 0 100n {vdd})
vcode_low code_low 0 0
rbit0 code_low b0 100
rbit1 code_low b1 100
rbit2 code_low b2 100
rbit3 code_low b3 100
rbit4 code_low b4 100
rbit5 code_high b5 100
rhalf code_low half 100
rsense code_low sense_on 100
rswap code_low swap 100
rstrobe code_low strobe 100
* Awake, with the loop fast as the FSM holds it before a trim
rpd code_low pd 100
rfast code_high fast 100

* PHOTODIODE, DARK
iphotodiode 0 in dc 0
cphotodiode in 0 250f

* DEVICE UNDER TEST AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision pd fast afe
vlimiter limiter_supply 0 pwl(0 0 100n {vdd})
xlimiter outp outn limiter_supply 0 la_input

* PROBE TWINS
* Copies of the frontend, post-amplifier and follower devices, each terminal
* driven from the real node, so that their margins read the same on the schematic
* and on an extracted core, whose devices are renamed. Sizes as in frontend,
* postamp and buffer.
em1_drain m1_drain 0 xdut.out1 0 1
em1_gate m1_gate 0 xdut.xfront.g1 0 1
em1_source m1_source 0 in 0 1
xm1_twin m1_drain m1_gate m1_source 0 sg13_lv_nmos w=15u l=0.13u ng=3
em2_drain m2_drain 0 xdut.xfront.bst 0 1
em2_gate m2_gate 0 xdut.xfront.g2 0 1
xm2_twin m2_drain m2_gate 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
em5_drain m5_drain 0 in 0 1
em5_gate m5_gate 0 xdut.sink 0 1
xm5_twin m5_drain m5_gate 0 0 sg13_lv_nmos w=35u l=0.5u ng=7
epair_drain pair_drain 0 xdut.pa_n 0 1
epair_gate pair_gate 0 xdut.out1 0 1
epair_source pair_source 0 xdut.xpost.tail 0 1
xpair_twin pair_drain pair_gate pair_source 0 sg13_lv_nmos w=40u l=0.13u ng=8
etail_drain tail_drain 0 xdut.xpost.tail 0 1
etail_gate tail_gate 0 xdut.nb 0 1
xtail_twin tail_drain tail_gate 0 0 sg13_lv_nmos w=300u l=0.5u ng=60
efollower_drain follower_drain 0 vdd 0 1
efollower_gate follower_gate 0 xdut.pa_p 0 1
efollower_source follower_source 0 outp 0 1
xfollower_twin follower_drain follower_gate follower_source 0 sg13_lv_nmos w=80u l=0.13u ng=8
esink_p_drain sink_p_drain 0 outp 0 1
esink_n_drain sink_n_drain 0 outn 0 1
esink_gate sink_gate 0 xdut.nb 0 1
xsink_p_twin sink_p_drain sink_gate 0 0 sg13_lv_nmos w=80u l=0.5u ng=16
xsink_n_twin sink_n_drain sink_gate 0 0 sg13_lv_nmos w=80u l=0.5u ng=16

.control
save @n.xm1_twin.nsg13_lv_nmos[vds] @n.xm1_twin.nsg13_lv_nmos[vdss] @n.xm2_twin.nsg13_lv_nmos[vds] @n.xm2_twin.nsg13_lv_nmos[vdss] @n.xm5_twin.nsg13_lv_nmos[vds] @n.xm5_twin.nsg13_lv_nmos[vdss] @n.xpair_twin.nsg13_lv_nmos[vds] @n.xpair_twin.nsg13_lv_nmos[vdss]
save @n.xtail_twin.nsg13_lv_nmos[vds] @n.xtail_twin.nsg13_lv_nmos[vdss] @n.xfollower_twin.nsg13_lv_nmos[vds] @n.xfollower_twin.nsg13_lv_nmos[vdss] @n.xsink_p_twin.nsg13_lv_nmos[vds] @n.xsink_p_twin.nsg13_lv_nmos[vdss] @n.xsink_n_twin.nsg13_lv_nmos[vds] @n.xsink_n_twin.nsg13_lv_nmos[vdss] v(xdut.xfront.bst) v(in) v(xdut.out1) v(xdut.out1r) v(xdut.xpost.tail) v(xdut.pa_p) v(xdut.pa_n) v(outp) v(outn) v(xdut.xfront.g2) v(xdut.xfront.g1) v(xdut.sink) v(vdd)
tran 0.5n 300n

* MARGINS ABOVE SATURATION
meas tran vds_m1 find @n.xm1_twin.nsg13_lv_nmos[vds] at=300n
meas tran vdsat_m1 find @n.xm1_twin.nsg13_lv_nmos[vdss] at=300n
let margin_m1_mv = 1e3 * (vds_m1 - vdsat_m1)
meas tran vds_m2 find @n.xm2_twin.nsg13_lv_nmos[vds] at=300n
meas tran vdsat_m2 find @n.xm2_twin.nsg13_lv_nmos[vdss] at=300n
let margin_m2_mv = 1e3 * (vds_m2 - vdsat_m2)
meas tran vds_m5 find @n.xm5_twin.nsg13_lv_nmos[vds] at=300n
meas tran vdsat_m5 find @n.xm5_twin.nsg13_lv_nmos[vdss] at=300n
let margin_m5_mv = 1e3 * (vds_m5 - vdsat_m5)
meas tran vds_pair find @n.xpair_twin.nsg13_lv_nmos[vds] at=300n
meas tran vdsat_pair find @n.xpair_twin.nsg13_lv_nmos[vdss] at=300n
let margin_pair_mv = 1e3 * (vds_pair - vdsat_pair)
meas tran vds_tail find @n.xtail_twin.nsg13_lv_nmos[vds] at=300n
meas tran vdsat_tail find @n.xtail_twin.nsg13_lv_nmos[vdss] at=300n
let margin_tail_mv = 1e3 * (vds_tail - vdsat_tail)
meas tran vds_follower find @n.xfollower_twin.nsg13_lv_nmos[vds] at=300n
meas tran vdsat_follower find @n.xfollower_twin.nsg13_lv_nmos[vdss] at=300n
let margin_follower_mv = 1e3 * (vds_follower - vdsat_follower)
meas tran vds_sink_p find @n.xsink_p_twin.nsg13_lv_nmos[vds] at=300n
meas tran vdsat_sink_p find @n.xsink_p_twin.nsg13_lv_nmos[vdss] at=300n
let margin_sink_p_mv = 1e3 * (vds_sink_p - vdsat_sink_p)
meas tran vds_sink_n find @n.xsink_n_twin.nsg13_lv_nmos[vds] at=300n
meas tran vdsat_sink_n find @n.xsink_n_twin.nsg13_lv_nmos[vdss] at=300n
let margin_sink_n_mv = 1e3 * (vds_sink_n - vdsat_sink_n)
* M4 is an rppd, so its figure is the drop across it rather than a margin.
meas tran bst_v find v(xdut.xfront.bst) at=300n
meas tran vdd_v find v(vdd) at=300n
let drop_m4_mv = 1e3 * (vdd_v - bst_v)
print margin_m1_mv margin_m2_mv margin_m5_mv margin_pair_mv margin_tail_mv margin_follower_mv margin_sink_p_mv margin_sink_n_mv drop_m4_mv

* NODE LEVELS
meas tran level_bst find v(xdut.xfront.bst) at=300n
let level_bst_mv = 1e3 * level_bst
meas tran level_in find v(in) at=300n
let level_in_mv = 1e3 * level_in
meas tran level_out1 find v(xdut.out1) at=300n
let level_out1_mv = 1e3 * level_out1
meas tran level_out1r find v(xdut.out1r) at=300n
let level_out1r_mv = 1e3 * level_out1r
meas tran level_tail find v(xdut.xpost.tail) at=300n
let level_tail_mv = 1e3 * level_tail
meas tran level_pa_p find v(xdut.pa_p) at=300n
let level_pa_p_mv = 1e3 * level_pa_p
meas tran level_pa_n find v(xdut.pa_n) at=300n
let level_pa_n_mv = 1e3 * level_pa_n
meas tran level_outp find v(outp) at=300n
let level_outp_mv = 1e3 * level_outp
meas tran level_outn find v(outn) at=300n
let level_outn_mv = 1e3 * level_outn
meas tran level_g2 find v(xdut.xfront.g2) at=300n
let level_g2_mv = 1e3 * level_g2
meas tran level_g1 find v(xdut.xfront.g1) at=300n
let level_g1_mv = 1e3 * level_g1
meas tran level_sink find v(xdut.sink) at=300n
let level_sink_mv = 1e3 * level_sink
print level_g1_mv level_sink_mv
print level_bst_mv level_in_mv level_out1_mv level_out1r_mv level_tail_mv level_pa_p_mv level_pa_n_mv level_outp_mv level_outn_mv level_g2_mv
.endc
.end
