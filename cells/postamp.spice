.subckt postamp inp inn outp outn vdd vss nb

* PAIR
xma outn inp tail vss sg13_lv_nmos w=40u l=0.13u ng=8  ; 1.5 mA at 37 uA/um, gm/ID 8.3, Cgg 52 fF, tail 190 mV above saturation at tt
xmb outp inn tail vss sg13_lv_nmos w=40u l=0.13u ng=8  ; matched to xma
xtail tail nb vss vss sg13_lv_nmos w=300u l=0.5u ng=60  ; 3 mA from nb

* LOADS
xrp vdd outp vss rppd w=4u l=2.2u b=0  ; 160 ohm, gain near 1.9 at 1.5 mA a side, outputs near 0.95 V with the DAC current
xrn vdd outn vss rppd w=4u l=2.2u b=0  ; matched to xrp
.ends postamp
