.subckt loop out1 out1r sink fast pd vdd vss nb

* CONTROL
* The hold capacitor leaves integ whenever fast is high and pd low. The buffer
* drives it only once armed has risen, about 150 ns after pd falls, so that the
* dip of integ at a wake never reaches the held value. The arming capacitor sits
* on vdd, so armed rises with the supply at power-up and the hold capacitor starts
* charging at once.
xpd_inv_p pd_n pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; local pd_n, so the cell needs no second control pin
xpd_inv_n pd_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xfree_nand_p free_n fast vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfree_nand_p_pd free_n pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfree_nand_n free_n fast free_mid vss sg13_lv_nmos w=0.5u l=0.13u
xfree_nand_n_pd free_mid pd_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xfree_inv_p free free_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfree_inv_n free free_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xarm_source armed buffer_gate vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ; about 1.4 uA from the buffer's bias
xarm_reset armed pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xarm_cap vdd armed cap_cmim w=14.5u l=14.5u  ; 0.3 pF
xtrack_nand_p track_n fast vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtrack_nand_p_arm track_n armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtrack_nand_n track_n fast track_mid vss sg13_lv_nmos w=0.5u l=0.13u
xtrack_nand_n_arm track_mid armed vss vss sg13_lv_nmos w=0.5u l=0.13u
xtrack_inv_p track track_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtrack_inv_n track track_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* MIRROR GATE
xbias_pass nb pd_n bias_gate vss sg13_lv_nmos w=0.5u l=0.13u  ; every sink releases nb and falls to vss in power-down
xbias_off bias_gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* FOLLOWERS
xfollow vdd out1 shift vss sg13_lv_nmos w=4u l=0.5u  ; weak inversion, about 2 fF on out1
xfollow_r vdd out1r shift_r vss sg13_lv_nmos w=4u l=0.5u
xshift shift bias_gate vss vss sg13_lv_nmos w=1u l=0.5u  ; 8 uA, keeps the follower pole above 500 MHz with the pair's wiring
xshift_r shift_r bias_gate vss vss sg13_lv_nmos w=1u l=0.5u

* PAIR
xpair_1 diode shift tail vss sg13_lv_nmos w=5u l=1u  ; weak inversion, large for offset, drawn A B B A
xpair_2 diode shift tail vss sg13_lv_nmos w=5u l=1u
xpair_r_1 diode_r shift_r tail vss sg13_lv_nmos w=5u l=1u
xpair_r_2 diode_r shift_r tail vss sg13_lv_nmos w=5u l=1u
xtail tail bias_gate vss vss sg13_lv_nmos w=1u l=0.5u  ; 8 uA in both modes

* MIRRORS
* The cascode gates sit on tail and shift_r, which move only with the common mode,
* so both outputs keep their drains fixed and the light moves the held offset by
* under 1 mV.
xload diode diode vdd vdd sg13_lv_pmos w=5u l=0.5u  ; short, so that the diode pole stays above 150 MHz
xload_r diode_r diode_r vdd vdd sg13_lv_pmos w=5u l=0.5u
xsource source_low diode vdd vdd sg13_lv_pmos w=2.2u l=0.5u  ; 2.2 to 5 sets the transconductance for the fast corner
xsource_r source_low_r diode_r vdd vdd sg13_lv_pmos w=2.2u l=0.5u
xsource_cascode integ tail source_low vdd sg13_lv_pmos w=2.2u l=0.5u
xsource_cascode_r turn tail source_low_r vdd sg13_lv_pmos w=2.2u l=0.5u
xturn turn_low turn vss vss sg13_lv_nmos w=1u l=0.5u
xturn_cascode turn shift_r turn_low vss sg13_lv_nmos w=1u l=0.5u
xdrain drain_low turn vss vss sg13_lv_nmos w=1u l=0.5u
xdrain_cascode integ shift_r drain_low vss sg13_lv_nmos w=1u l=0.5u
xload_off diode pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xload_off_r diode_r pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xturn_off turn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* LEAD
* A zero near 60 MHz from shift straight onto integ keeps the fast-mode phase
* margin against the mirror and wiring poles. It adds under 0.3 % in slow mode.
xlead shift integ cap_cmim w=5.5u l=5.5u  ; 47 fF

* SINK SWITCH
xswitch_n integ pd_n sink vss sg13_lv_nmos w=4u l=0.13u  ; pole with M5's gate near 1 GHz
xswitch_p_1 integ pd sink vdd sg13_lv_pmos w=4u l=0.13u
xswitch_p_2 integ pd sink vdd sg13_lv_pmos w=4u l=0.13u
xsink_off sink pd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; M5 off in power-down

* BUFFER
* The buffer must bring the hold capacitor from 0 V to integ within the trim and
* follow integ again within a 320 ns wake, hence its 57 uA. The lower load
* devices run at M5's own density and length, so the diode side sits at integ's
* dark level at every corner and both pair drains match.
xbuffer_sink buffer_gate bias_gate vss vss sg13_lv_nmos w=1.5u l=0.5u
xbuffer_diode buffer_gate buffer_gate vdd vdd sg13_lv_pmos w=4u l=0.5u
xbuffer_tail_1 buffer_tail buffer_gate vdd vdd sg13_lv_pmos w=5u l=0.5u  ; 57 uA in all four, wide for headroom
xbuffer_tail_2 buffer_tail buffer_gate vdd vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_tail_3 buffer_tail buffer_gate vdd vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_tail_4 buffer_tail buffer_gate vdd vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_pair_1 buffer_mirror integ buffer_tail vdd sg13_lv_pmos w=5u l=0.5u  ; wide for headroom under the tail, short for a small gate on integ
xbuffer_pair_2 buffer_mirror integ buffer_tail vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_pair_3 buffer_mirror integ buffer_tail vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_pair_4 buffer_mirror integ buffer_tail vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_pair_r_1 copy copy buffer_tail vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_pair_r_2 copy copy buffer_tail vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_pair_r_3 copy copy buffer_tail vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_pair_r_4 copy copy buffer_tail vdd sg13_lv_pmos w=5u l=0.5u
xbuffer_mirror buffer_low buffer_mirror vss vss sg13_lv_nmos w=2.8u l=0.5u
xbuffer_mirror_r buffer_low_r buffer_mirror vss vss sg13_lv_nmos w=2.8u l=0.5u
xbuffer_cascode_1 buffer_mirror shift_r buffer_low vss sg13_lv_nmos w=4u l=0.5u  ; wide, so that the lower devices keep their drains up with 8 uA in the followers
xbuffer_cascode_2 buffer_mirror shift_r buffer_low vss sg13_lv_nmos w=4u l=0.5u
xbuffer_cascode_r_1 copy shift_r buffer_low_r vss sg13_lv_nmos w=4u l=0.5u
xbuffer_cascode_r_2 copy shift_r buffer_low_r vss sg13_lv_nmos w=4u l=0.5u
xcopy copy vss cap_cmim w=18u l=18u  ; 0.5 pF keeps the buffer stable while the hold capacitor is away

* HOLD
xhold_n integ free_n hold vss sg13_lv_nmos w=4u l=0.13u  ; low enough that slow mode has no second crossing near 20 MHz
xhold_p_1 integ free hold vdd sg13_lv_pmos w=4u l=0.13u
xhold_p_2 integ free hold vdd sg13_lv_pmos w=4u l=0.13u
xtrack_n copy track hold vss sg13_lv_nmos w=4u l=0.13u
xtrack_p_1 copy track_n hold vdd sg13_lv_pmos w=4u l=0.13u
xtrack_p_2 copy track_n hold vdd sg13_lv_pmos w=4u l=0.13u
xhold_1 hold vss cap_cmim w=25u l=25u  ; 24 squares of 0.94 pF, 22.6 pF, the generator's limit is 30 um
xhold_2 hold vss cap_cmim w=25u l=25u
xhold_3 hold vss cap_cmim w=25u l=25u
xhold_4 hold vss cap_cmim w=25u l=25u
xhold_5 hold vss cap_cmim w=25u l=25u
xhold_6 hold vss cap_cmim w=25u l=25u
xhold_7 hold vss cap_cmim w=25u l=25u
xhold_8 hold vss cap_cmim w=25u l=25u
xhold_9 hold vss cap_cmim w=25u l=25u
xhold_10 hold vss cap_cmim w=25u l=25u
xhold_11 hold vss cap_cmim w=25u l=25u
xhold_12 hold vss cap_cmim w=25u l=25u
xhold_13 hold vss cap_cmim w=25u l=25u
xhold_14 hold vss cap_cmim w=25u l=25u
xhold_15 hold vss cap_cmim w=25u l=25u
xhold_16 hold vss cap_cmim w=25u l=25u
xhold_17 hold vss cap_cmim w=25u l=25u
xhold_18 hold vss cap_cmim w=25u l=25u
xhold_19 hold vss cap_cmim w=25u l=25u
xhold_20 hold vss cap_cmim w=25u l=25u
xhold_21 hold vss cap_cmim w=25u l=25u
xhold_22 hold vss cap_cmim w=25u l=25u
xhold_23 hold vss cap_cmim w=25u l=25u
xhold_24 hold vss cap_cmim w=25u l=25u
.ends loop
