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
* sense closes the straight pair of pass gates, or the crossed pair while swap is high.
xdrvs sense_buffered sense vdd vss sg13g2_buf_1
xswapn swap_n swap vdd vss sg13g2_inv_1
xstraightn straight_off sense_buffered swap_n vdd vss sg13g2_nand2_1
xcrossn cross_off sense_buffered swap vdd vss sg13g2_nand2_1
xstraight straight_on straight_off vdd vss sg13g2_inv_1
xcross cross_on cross_off vdd vss sg13g2_inv_1
xsense outp outn straight_on straight_off cross_on cross_off cmp_p cmp_n vdd vss sense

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
