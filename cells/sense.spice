.subckt sense outp outn straight_on straight_off cross_on cross_off cmp_p cmp_n vdd vss

* STRAIGHT PASS GATES
* The pass NMOS sets about 1 kohm against 0.5 pF, so the comparator sees the
* outputs through a 300 MHz low-pass that cuts the noise each decision samples.
xgate_pn outp straight_on cmp_p vss sg13_lv_nmos w=1u l=0.13u ng=1
xgate_pp outp straight_off cmp_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgate_nn outn straight_on cmp_n vss sg13_lv_nmos w=1u l=0.13u ng=1
xgate_np outn straight_off cmp_n vdd sg13_lv_pmos w=1u l=0.13u ng=1

* CROSSED PASS GATES
* With swap high the crossed pair conducts instead, and the comparator's own
* offset enters the second search with the opposite sign.
xcross_pn outp cross_on cmp_n vss sg13_lv_nmos w=1u l=0.13u ng=1
xcross_pp outp cross_off cmp_n vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcross_nn outn cross_on cmp_p vss sg13_lv_nmos w=1u l=0.13u ng=1
xcross_np outn cross_off cmp_p vdd sg13_lv_pmos w=1u l=0.13u ng=1

* HOLD CAPACITORS
xhold_p cmp_p vss cap_cmim w=18.2u l=18.2u  ; 0.5 pF
xhold_n cmp_n vss cap_cmim w=18.2u l=18.2u  ; matched to xhold_p
.ends sense
