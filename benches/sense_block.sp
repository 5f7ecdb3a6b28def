sense gates: charge injection and settling when the crossed gates take over

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1

* OUTPUTS
* 64 mV apart about 0.35 V, each behind the follower's output resistance
.param common_mode=0.35 difference=64m
vout_p source_p 0 {common_mode+difference/2}
vout_n source_n 0 {common_mode-difference/2}
rfollower_p source_p outp 125
rfollower_n source_n outn 125

* GATE DRIVE
* The straight gates conduct until 5 ns, then the crossed ones, each control
* through a kit buffer as from the FSM's logic.
vswap swap_raw 0 pwl(0 0 5n 0 5.05n {vdd})
vswap_n swap_n_raw 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xcross_on cross_on swap_raw vdd 0 sg13g2_buf_1
xcross_off cross_off swap_n_raw vdd 0 sg13g2_buf_1
xstraight_on straight_on swap_n_raw vdd 0 sg13g2_buf_1
xstraight_off straight_off swap_raw vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
* Each hold node carries the comparator's input in reset and its wire (an estimate).
xdut outp outn straight_on straight_off cross_on cross_off cmp_p cmp_n vdd 0 sense
xload_p cmp_p 0 cparasitic c=35f
xload_n cmp_n 0 cparasitic c=35f

.tran 10p 15n 0 20p
.save v(cmp_p) v(cmp_n) v(outp) v(outn)

.control
run

* SETTLING
* One clock period after the swap, cmp_p - cmp_n must equal outn - outp.
meas tran held_p find v(cmp_p) at=15n
meas tran held_n find v(cmp_n) at=15n
meas tran applied_p find v(outp) at=15n
meas tran applied_n find v(outn) at=15n
let held = held_p - held_n
let applied = applied_n - applied_p
let settling_error_uv = abs(held - applied) * 1e6
print settling_error_uv

* INJECTION
* Largest differential departure within one clock period of the swap. With
* equal outputs (difference = 0) it is the two sides' difference in injected
* charge and in hold capacitance.
let departure = abs(v(cmp_p) - v(cmp_n) - applied)
meas tran departure_max max departure from=5n to=15n
let injection_uv = departure_max * 1e6
print injection_uv
.endc
.end
