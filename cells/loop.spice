.subckt loop out1 out1r sink fast pd vdd vss nb

* CONTROL
xpd_inv_p pd_n pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; local pd_n, so the cell needs no second control pin
xpd_inv_n pd_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xfast_inv_p fast_n fast vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfast_inv_n fast_n fast vss vss sg13_lv_nmos w=0.5u l=0.13u

* MIRROR GATES
xslow_pass nb pd_n slow_gate vss sg13_lv_nmos w=0.5u l=0.13u  ; mirrors release nb and fall to vss in power-down
xslow_off slow_gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xfast_pass nb fast fast_mid vss sg13_lv_nmos w=0.5u l=0.13u  ; fast current only while fast is high and pd is low
xfast_pass_pd fast_mid pd_n fast_gate vss sg13_lv_nmos w=0.5u l=0.13u
xfast_off fast_gate fast_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xfast_off_pd fast_gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* FOLLOWERS
xfollow vdd out1 shift vss sg13_lv_nmos w=2u l=0.5u  ; small gate, about 2 fF on out1
xfollow_r vdd out1r shift_r vss sg13_lv_nmos w=2u l=0.5u
xshift_slow shift slow_gate vss vss sg13_lv_nmos w=0.3u l=2u  ; about 1 uA, long so that it mirrors a small current from nb
xshift_slow_r shift_r slow_gate vss vss sg13_lv_nmos w=0.3u l=2u
xshift_fast shift fast_gate vss vss sg13_lv_nmos w=1u l=0.5u  ; about 10 uA more while fast
xshift_fast_r shift_r fast_gate vss vss sg13_lv_nmos w=1u l=0.5u

* PAIR
xpair diode shift tail vss sg13_lv_nmos w=10u l=1u ng=2  ; weak inversion in slow mode, large for offset
xpair_r diode_r shift_r tail vss sg13_lv_nmos w=10u l=1u ng=2
xtail_slow tail slow_gate vss vss sg13_lv_nmos w=0.3u l=7u  ; about 0.5 uA, sets the slow corner near 250 kHz at tt
xtail_fast tail fast_gate vss vss sg13_lv_nmos w=10u l=0.5u ng=2  ; about 90 uA while fast, about 60 times the slow transconductance

* MIRRORS
xload diode diode vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; 2 um long for output resistance in slow mode
xload_r diode_r diode_r vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xsource integ diode vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xsource_r turn diode_r vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xturn_cascode turn turn turn_low vss sg13_lv_nmos w=32u l=0.5u ng=8  ; cascoded return mirror, the slow-mode offset was 6 mV without it
xturn turn_low turn_low vss vss sg13_lv_nmos w=16u l=2u ng=4
xdrain_cascode integ turn drain_low vss sg13_lv_nmos w=32u l=0.5u ng=8
xdrain drain_low turn_low vss vss sg13_lv_nmos w=16u l=2u ng=4
xload_off diode pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xload_off_r diode_r pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xturn_off turn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* INTEGRATOR AND SINK
xhold integ vss cap_cmim w=44.7u l=44.7u  ; 3 pF, held through power-down
xswitch_n integ pd_n sink vss sg13_lv_nmos w=16u l=0.13u ng=4  ; wide, so that the pole of integ to sink stays far above the fast corner
xswitch_p integ pd sink vdd sg13_lv_pmos w=32u l=0.13u ng=8
xsink_cap sink vss cap_cmim w=31.6u l=31.6u  ; 1.5 pF keeps M5's gate on a large capacitance above the loop's corner
xsink_off sink pd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; M5 off in power-down
.ends loop
