.subckt buffer inp inn outp outn vdd vss nb

* FOLLOWERS
xfp vdd inp outp vss sg13_lv_nmos w=80u l=0.13u ng=8  ; 10 uA/um keeps V_GS near 0.55 V, outputs near 0.38 V at tt
xfn vdd inn outn vss sg13_lv_nmos w=80u l=0.13u ng=8  ; matched to xfp

* SINKS
xsp outp nb vss vss sg13_lv_nmos w=80u l=0.5u ng=16  ; 0.8 mA from nb, low enough to keep outp above 0.25 V at ss_cold
xsn outn nb vss vss sg13_lv_nmos w=80u l=0.5u ng=16  ; matched to xsp
.ends buffer
