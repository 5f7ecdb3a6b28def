.subckt loop out1 out1r sink fast vdd vss nb

* In power-down nb falls to vss and every current here stops. M1's gate is then
* at vss, so M5 has no path from vdd and stays on the integrator, which keeps its
* voltage for the wake.

* FOLLOWERS
* out1 sits 0.12 V under vdd, where an NMOS pair has no room; the followers
* take both inputs down by a V_GS.
xfollow vdd out1 shift vss sg13_lv_nmos w=4u l=0.5u  ; about 2 fF on out1
xfollow_r vdd out1r shift_r vss sg13_lv_nmos w=4u l=0.5u
xshift shift nb vss vss sg13_lv_nmos w=2u l=0.5u  ; 20 uA in both modes, so the pair's gate leaves the loop's phase alone
xshift_r shift_r nb vss vss sg13_lv_nmos w=2u l=0.5u

* MODE RAMP
* fast_gate rises at once with fast but falls over about 1 us, so the fast
* currents leave gradually and the loop follows its own change of offset instead
* of taking a step.
xfast_inv_p fast_n fast vdd vdd sg13_lv_pmos w=1u l=0.13u
xfast_inv_n fast_n fast vss vss sg13_lv_nmos w=1u l=0.13u
xramp_up fast_gate fast_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xramp_down fast_gate nb vss vss sg13_lv_nmos w=0.15u l=1.5u  ; about 2 uA into 1 pF
xramp_cap fast_gate vss cap_cmim w=25.8u l=25.8u

* MODE CURRENTS
* Every current of the transconductor is a unit slow sink from nb plus a fast
* one switched in while fast is high. The tail, the PMOS sources and both
* cascode biases scale together, so every device keeps its place in
* saturation in both modes and the held offset moves little when fast falls.
xtail_slow tail nb vss vss sg13_lv_nmos w=0.5u l=1.5u  ; about 2 uA, slow corner near 300 kHz on 15 pF
xtail_fast tail_fast nb vss vss sg13_lv_nmos w=15u l=0.5u ng=3  ; 150 uA while fast
xtail_switch tail fast_gate tail_fast vss sg13_lv_nmos w=4u l=0.13u
xpbias_slow pbias nb vss vss sg13_lv_nmos w=0.5u l=1.5u
xpbias_fast pbias_fast nb vss vss sg13_lv_nmos w=15u l=0.5u ng=3
xpbias_switch pbias fast_gate pbias_fast vss sg13_lv_nmos w=4u l=0.13u
xpcas_slow pcas nb vss vss sg13_lv_nmos w=0.5u l=1.5u
xpcas_fast pcas_fast nb vss vss sg13_lv_nmos w=15u l=0.5u ng=3
xpcas_switch pcas fast_gate pcas_fast vss sg13_lv_nmos w=4u l=0.13u
xncas_source ncas pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=8  ; copies the PMOS sources' current
xncas ncas ncas vss vss sg13_lv_nmos w=2.5u l=1u  ; a quarter of the mirror's width at twice its current
xncas_fast ncas_wide ncas vss vss sg13_lv_nmos w=2.5u l=1u  ; doubles the diode while fast, so the input cascode keeps its V_DS at 75 uA
xncas_switch ncas fast_sw ncas_wide vss sg13_lv_nmos w=1u l=0.13u

* PAIR
xpair fold shift tail vss sg13_lv_nmos w=40u l=1u ng=8  ; large for offset
xpair_r fold_r shift_r tail vss sg13_lv_nmos w=40u l=1u ng=8

* FOLDING SOURCES AND CASCODES
* Each source carries the whole tail, so its cascode carries half of it at
* balance and never runs dry at full swing.
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xtop fold pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xtop_r fold_r pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xpcas_diode pcas pcas vdd vdd sg13_lv_pmos w=20u l=1u  ; a quarter width, so the sources keep their V_dsat in both modes
xcascode mirror pcas fold vdd sg13_lv_pmos w=80u l=1u ng=8
xcascode_r sink pcas fold_r vdd sg13_lv_pmos w=80u l=1u ng=8

* CASCODED MIRROR
* The same bottom pair carries the mirror in both modes, so its mismatch is
* common to them and the trim, made fast, still holds slow. Fast, the mirror is
* wide-swing, with the cascodes on ncas. Slow, each branch carries about 1 uA
* and the bottom gate sits near 3 kT/q, where a wide-swing input cascode falls
* into triode and the output copies 15 % high: there the switches make it a
* standard cascode, bottom gates on the input device's drain and cascode gates on
* the input cascode's drain, so both bottom devices see the same V_DS. The
* switches carry no current, so they add no drop.
xmirror_cascode mirror cas_gate mirror_low vss sg13_lv_nmos w=10u l=0.5u ng=2  ; short for a low V_GS: the standard cascode stacks two
xmirror mirror_low bottom_gate vss vss sg13_lv_nmos w=20u l=1u ng=4
xdrain_cascode sink cas_gate drain_low vss sg13_lv_nmos w=10u l=0.5u ng=2
xdrain drain_low bottom_gate vss vss sg13_lv_nmos w=20u l=1u ng=4
xbottom_fast bottom_gate fast_sw mirror vss sg13_lv_nmos w=8u l=0.13u ng=2  ; wide, so the mirror node does not ring near 600 MHz
xcascode_fast cas_gate fast_sw ncas vss sg13_lv_nmos w=1u l=0.13u
xbottom_slow bottom_gate slow_sw mirror_low vss sg13_lv_nmos w=1u l=0.13u
xcascode_slow cas_gate slow_sw mirror vss sg13_lv_nmos w=1u l=0.13u

* MIRROR MODE
* The standard cascode needs two V_GS on its input side, which the fast currents
* leave only near the ramp's end at ss, -40 C. mode_n reads fast_gate with an
* inverter whose NMOS outweighs its PMOS, so it trips at 0.36 to 0.49 V over the
* corners, near an NMOS threshold as the tail switch's own cut-off is: the change
* comes with 0.5 to 20 uA left of the tail's fast current. Every gate here sits
* at a rail while fast is high, so the search sees no node in between.
xmode_p mode_n fast_gate vdd vdd sg13_lv_pmos w=0.4u l=1u  ; weak and long: a few uA through the trip
xmode_n mode_n fast_gate vss vss sg13_lv_nmos w=0.5u l=0.5u
xfast_sw_p fast_sw mode_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xfast_sw_n fast_sw mode_n vss vss sg13_lv_nmos w=1u l=0.13u
xslow_sw_p slow_sw fast_sw vdd vdd sg13_lv_pmos w=1u l=0.13u
xslow_sw_n slow_sw fast_sw vss vss sg13_lv_nmos w=1u l=0.13u

* INTEGRATOR
* sink is M5's gate itself, so no switch adds its noise there.
xintegrate1 sink vss cap_cmim w=28.9u l=28.9u  ; twelve of 1.25 pF, 15 pF in all
xintegrate2 sink vss cap_cmim w=28.9u l=28.9u
xintegrate3 sink vss cap_cmim w=28.9u l=28.9u
xintegrate4 sink vss cap_cmim w=28.9u l=28.9u
xintegrate5 sink vss cap_cmim w=28.9u l=28.9u
xintegrate6 sink vss cap_cmim w=28.9u l=28.9u
xintegrate7 sink vss cap_cmim w=28.9u l=28.9u
xintegrate8 sink vss cap_cmim w=28.9u l=28.9u
xintegrate9 sink vss cap_cmim w=28.9u l=28.9u
xintegrate10 sink vss cap_cmim w=28.9u l=28.9u
xintegrate11 sink vss cap_cmim w=28.9u l=28.9u
xintegrate12 sink vss cap_cmim w=28.9u l=28.9u
.ends loop
