.subckt loop out1 out1r sink fast pd vdd vss nb

* CONTROL
xpd_inv_p pd_n pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd_inv_n pd_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xfast_inv_p fast_n fast vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfast_inv_n fast_n fast vss vss sg13_lv_nmos w=0.5u l=0.13u

* MIRROR GATES
xslow_pass nb pd_n slow_gate vss sg13_lv_nmos w=0.5u l=0.13u
xslow_off slow_gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xfast_pass nb fast fast_mid vss sg13_lv_nmos w=0.5u l=0.13u
xfast_pass_pd fast_mid pd_n fast_gate vss sg13_lv_nmos w=0.5u l=0.13u
xfast_off fast_gate fast_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xfast_off_pd fast_gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* FOLLOWERS
xfollow vdd out1 shift vss sg13_lv_nmos w=2u l=0.5u
xfollow_r vdd out1r shift_r vss sg13_lv_nmos w=2u l=0.5u
xshift_slow shift slow_gate vss vss sg13_lv_nmos w=0.3u l=2u
xshift_slow_r shift_r slow_gate vss vss sg13_lv_nmos w=0.3u l=2u
xshift_fast shift fast_gate vss vss sg13_lv_nmos w=1u l=0.5u
xshift_fast_r shift_r fast_gate vss vss sg13_lv_nmos w=1u l=0.5u

* PAIR
xpair diode shift tail vss sg13_lv_nmos w=10u l=1u ng=2
xpair_r diode_r shift_r tail vss sg13_lv_nmos w=10u l=1u ng=2
xtail_slow tail slow_gate vss vss sg13_lv_nmos w=0.3u l=7u
xtail_fast tail fast_gate vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* MIRRORS
xload diode diode vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xload_r diode_r diode_r vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xsource integ diode vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xsource_r turn diode_r vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xturn_cascode turn turn turn_low vss sg13_lv_nmos w=32u l=0.5u ng=8
xturn turn_low turn_low vss vss sg13_lv_nmos w=16u l=2u ng=4
xdrain_cascode integ turn drain_low vss sg13_lv_nmos w=32u l=0.5u ng=8
xdrain drain_low turn_low vss vss sg13_lv_nmos w=16u l=2u ng=4
xload_off diode pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xload_off_r diode_r pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xturn_off turn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* INTEGRATOR AND SINK
xhold integ vss cap_cmim w=44.7u l=44.7u
xswitch_n integ pd_n sink vss sg13_lv_nmos w=16u l=0.13u ng=4
xswitch_p integ pd sink vdd sg13_lv_pmos w=32u l=0.13u ng=8
xsink_cap sink vss cap_cmim w=31.6u l=31.6u
xsink_off sink pd vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends loop
