.subckt buffer inp inn outp outn vdd vss nb

* FOLLOWERS
xfp vdd inp outp vss sg13_lv_nmos w=80u l=0.13u ng=8  ; 12.5 uA/um keeps V_GS near 0.55 V, outputs near 0.39 V at tt
xfn vdd inn outn vss sg13_lv_nmos w=80u l=0.13u ng=8  ; matched to xfp

* SINKS
xsp outp nb vss vss sg13_lv_nmos w=100u l=0.5u ng=20  ; 1 mA from nb, its drain overlap is a third of the output load
xsn outn nb vss vss sg13_lv_nmos w=100u l=0.5u ng=20  ; matched to xsp
.ends buffer
