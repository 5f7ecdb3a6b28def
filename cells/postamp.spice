.subckt postamp inp inn outp outn vdd vss nb

* PAIR
xma outn inp tail vss sg13_lv_nmos w=40u l=0.13u ng=8  ; 1 mA at 25 uA/um, gm/ID 9.7, Cgg 50 fF
xmb outp inn tail vss sg13_lv_nmos w=40u l=0.13u ng=8  ; matched to xma
xtail tail nb vss vss sg13_lv_nmos w=200u l=0.5u ng=40  ; 2 mA from nb

* LOADS
xrp vdd outp vss rppd w=4u l=3.1u b=0  ; 219 ohm, gain near 1.9 with the pair's ro, outputs near 0.95 V with the DAC current
xrn vdd outn vss rppd w=4u l=3.1u b=0  ; matched to xrp
.ends postamp
