.subckt afe in outp outn vdd vss iref b0 b1 b2 b3 b4 b5 half sense swap strobe decision pd fast

* BIAS AND SIGNAL PATH
xbias iref nb pb gb vdd vss pd bias
xfront in out1 out1r vdd vss nb gb sink pd frontend
xpost out1 out1r pa_p pa_n vdd vss nb postamp
xfollow pa_p pa_n outp outn vdd vss nb buffer

* AVERAGE-PHOTOCURRENT LOOP
* It holds out1 on out1r at every light level by moving M5's gate (sink).
xloop out1 out1r sink fast vdd vss nb loop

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

* DECOUPLING
* Three 19 um squares in the free band above the DAC, about 0.54 pF each
xdecap0 vdd vss cap_cmim w=19u l=19u
xdecap1 vdd vss cap_cmim w=19u l=19u
xdecap2 vdd vss cap_cmim w=19u l=19u

.ends afe
