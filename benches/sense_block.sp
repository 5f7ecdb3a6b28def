sense gates: charge injection, settling and the held difference when the crossed gates take over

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
xdut outp outn straight_on straight_off cross_on cross_off cmp_p cmp_n vdd 0 sense

* COMPARATOR LOAD
* The drawn comparator in reset, as through the two cycles from the swap to the
* first crossed strobe, and the wire estimate that afe puts on each input.
vstrobe strobe_raw 0 0
xstrobe strobe strobe_raw vdd 0 sg13g2_buf_1
xcomp cmp_p cmp_n strobe decision vdd 0 comparator
xwire_p cmp_p 0 cparasitic c=5f
xwire_n cmp_n 0 cparasitic c=5f

* The SR latch has two states, so the operating point needs a start.
.nodeset v(xcomp.qb)={vdd}

.tran 10p 25n 0 20p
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

* HELD DIFFERENCE AT THE FIRST CROSSED STROBE
* The FSM raises swap on a clock edge and strobes two edges later, 20 ns on.
* The ratio is +1 only if the crossed gates really cross, and it is printed
* only when the outputs differ.
meas tran strobe_p find v(cmp_p) at=25n
meas tran strobe_n find v(cmp_n) at=25n
meas tran strobe_outp find v(outp) at=25n
meas tran strobe_outn find v(outn) at=25n
let strobe_applied = strobe_outn - strobe_outp
if abs(strobe_applied) gt 1m
  let held_ratio = (strobe_p - strobe_n) / strobe_applied
  let held_mv = (strobe_p - strobe_n) * 1e3
  print held_ratio held_mv
end
.endc
.end
