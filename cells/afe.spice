.subckt afe in outp outn vdd vss iref b0 b1 b2 b3 b4 b5 half sense swap strobe decision

* BIAS AND SIGNAL PATH
xbias iref nb pb gb vdd vss bias
xfront in out1 out1r vdd vss nb gb frontend
xpost out1 out1r pa_p pa_n vdd vss nb postamp
xfollow pa_p pa_n outp outn vdd vss nb buffer

* TRIM DAC AND ITS BIT DRIVERS
xdac d0 d1 d2 d3 d4 d5 dhalf pa_p pa_n vdd vss nb trim_dac
xdrv0 d0 b0 vdd vss sg13g2_buf_1
xdrv1 d1 b1 vdd vss sg13g2_buf_1
xdrv2 d2 b2 vdd vss sg13g2_buf_1
xdrv3 d3 b3 vdd vss sg13g2_buf_1
xdrv4 d4 b4 vdd vss sg13g2_buf_1
xdrv5 d5 b5 vdd vss sg13g2_buf_1
xdrvh dhalf half vdd vss sg13g2_buf_1

* SENSE GATES
* The pass NMOS sets about 1 kohm against 0.5 pF, so the comparator sees the
* outputs through a 300 MHz low-pass that cuts the noise each decision samples.
* With swap high the crossed pair conducts instead, and the comparator's own
* offset enters the second search with the opposite sign.
xdrvs sense_buffered sense vdd vss sg13g2_buf_1
xswapn swap_n swap vdd vss sg13g2_inv_1
xstraightn straight_off sense_buffered swap_n vdd vss sg13g2_nand2_1
xcrossn cross_off sense_buffered swap vdd vss sg13g2_nand2_1
xstraight straight_on straight_off vdd vss sg13g2_inv_1
xcross cross_on cross_off vdd vss sg13g2_inv_1
xgate_pn outp straight_on cmp_p vss sg13_lv_nmos w=1u l=0.13u ng=1
xgate_pp outp straight_off cmp_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgate_nn outn straight_on cmp_n vss sg13_lv_nmos w=1u l=0.13u ng=1
xgate_np outn straight_off cmp_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcross_pn outp cross_on cmp_n vss sg13_lv_nmos w=1u l=0.13u ng=1
xcross_pp outp cross_off cmp_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcross_nn outn cross_on cmp_p vss sg13_lv_nmos w=1u l=0.13u ng=1
xcross_np outn cross_off cmp_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhold_p cmp_p vss cap_cmim w=18.2u l=18.2u
xhold_n cmp_n vss cap_cmim w=18.2u l=18.2u

* COMPARATOR
xcomp cmp_p cmp_n strobe decision vdd vss comparator

* WIRE LOADS
* out1 and out1r run from the frontend's drains to the post-amplifier's gates,
* about 120 um each at 0.2 fF/um plus the gate straps of the pair (30 fF). pa_p
* and pa_n join the pair's drains, the DAC switches and the follower gates, about
* 100 um with their straps (25 fF).
xwire_out1 out1 vss cparasitic c=30f
xwire_out1r out1r vss cparasitic c=30f
xwire_pap pa_p vss cparasitic c=25f
xwire_pan pa_n vss cparasitic c=25f
xwire_outp outp vss cparasitic c=10f
xwire_outn outn vss cparasitic c=10f
xwire_nb nb vss cparasitic c=20f
xwire_cmpp cmp_p vss cparasitic c=5f
xwire_cmpn cmp_n vss cparasitic c=5f
.ends afe
