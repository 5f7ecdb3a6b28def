bias block: mirrored currents over the supply range
.include ../cells/bias.spice

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
vpower_down pd 0 0
xdut iref nb pb gb vdd 0 pd bias

* COPIES
* Each copy is sized as its consumer in the receiver, with its drain held by a
* source that reads its current. The nb copy is two 5 um fingers at l=0.5u as in
* the receiver's sinks, with its drain near the nb diode's own 0.4 V. The gb copy
* is the booster M2, and the pb copy sources its current into 0.6 V.
vnb_drain nb_drain 0 0.4
xcopy_nb nb_drain nb 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
vgb_drain gb_drain 0 0.6
xcopy_gb gb_drain gb 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
vpb_drain pb_drain 0 0.6
xcopy_pb pb_drain pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

.control
save i(vnb_drain) i(vgb_drain) i(vpb_drain)
dc vsupply 1.14 1.26 0.06
let nb_ua = -1e6 * i(vnb_drain)
let gb_ua = -1e6 * i(vgb_drain)
let pb_ua = 1e6 * i(vpb_drain)

* SHIFT AGAINST 1.2 V
* Points 0 and 2 are the supply's ends and point 1 its nominal value.
let nb_shift_pct = 100 * vecmax(abs(nb_ua / nb_ua[1] - 1))
let gb_shift_pct = 100 * vecmax(abs(gb_ua / gb_ua[1] - 1))
let pb_shift_pct = 100 * vecmax(abs(pb_ua / pb_ua[1] - 1))
let shifts = vector(3)
let shifts[0] = nb_shift_pct
let shifts[1] = gb_shift_pct
let shifts[2] = pb_shift_pct
let supply_shift_pct = vecmax(shifts)
let nb_nominal_ua = nb_ua[1]
let gb_nominal_ua = gb_ua[1]
let pb_nominal_ua = pb_ua[1]
print nb_nominal_ua gb_nominal_ua pb_nominal_ua
print nb_shift_pct gb_shift_pct pb_shift_pct supply_shift_pct
.endc
.end
