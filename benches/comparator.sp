comparator offset from a coarse and a fine differential ramp

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock_supply clock_supply 0 {vdd}
rclock_supply clock_supply vdd_clock 1

* CLOCK
* 100 MHz with rising edges at 5 ns + n * 10 ns, squared up by a kit buffer
.param period=10n
vclock clock_raw 0 pulse(0 {vdd} 5n 50p 50p 4.95n {period})
xclock_buffer clk clock_raw vdd_clock 0 sg13g2_buf_2

* INPUTS
* The difference ramps by one step a cycle over 40 cycles from 20 ns,
* centred on the parameter center, about common_mode. The receiver's outputs sit
* at 0.27 V (ss_cold) to 0.47 V (ff_cold). Each side sees 1 kohm into 0.5 pF, as
* behind a sense gate.
.param center=0 step=0.4m common_mode=0.35
vsource_p source_p 0 pwl(0 {common_mode+(center-20*step)/2} 20n {common_mode+(center-20*step)/2} 420n {common_mode+(center+20*step)/2})
vsource_n source_n 0 pwl(0 {common_mode-(center-20*step)/2} 20n {common_mode-(center-20*step)/2} 420n {common_mode-(center+20*step)/2})
rsource_p source_p inp 1k
rsource_n source_n inn 1k
xhold_p inp 0 cap_cmim w=18.2u l=18.2u
xhold_n inn 0 cap_cmim w=18.2u l=18.2u

* DEVICE UNDER TEST
xdut inp inn clk q vdd 0 comparator
xdecision_load decision q vdd_clock 0 sg13g2_buf_1

.tran 0.2n 430n
.save v(q) v(source_p) v(source_n) v(clk) v(xdut.ln) i(vsupply)

.control

* COARSE RAMP
* -8 mV to +8 mV in 0.4 mV steps. q first rises after the decision at edge n,
* so the trip point lies midway between the inputs sampled at edges n-1 and n.
run
meas tran t_flip when v(q)=0.5 rise=1 td=25n
let edge = floor((t_flip - 5n) / 10n)
let t_mid = 5n + (edge - 0.5) * 10n
meas tran v_mid_p find v(source_p) at=$&t_mid
meas tran v_mid_n find v(source_n) at=$&t_mid
let coarse = v_mid_p - v_mid_n
set coarse = "$&coarse"
if edge < 3
  echo "Error: the trip point lies below the coarse ramp"
end

* FINE RAMP
* 25 uV steps over +/-0.5 mV about the coarse trip point
alterparam center=$coarse
alterparam step=25u
reset
run
meas tran t_flip when v(q)=0.5 rise=1 td=25n
let edge = floor((t_flip - 5n) / 10n)
let t_mid = 5n + (edge - 0.5) * 10n
meas tran v_mid_p find v(source_p) at=$&t_mid
meas tran v_mid_n find v(source_n) at=$&t_mid
let offset_mv = (v_mid_p - v_mid_n) * 1000
print offset_mv
if edge < 3 | edge > 42
  echo "Error: the trip point lies outside the fine ramp"
end
let above = v_mid_p - v_mid_n + 1m
set above = "$&above"

* DECISION TIME AND IDLE CURRENT
* The input is held 1 mV (half a DAC step) past the trip point for one evaluation at 5 ns,
* timed from the clock edge to the latch output crossing 0.5 V. The clock then
* stays low, and the supply current is averaged over its last 100 ns.
alterparam center=$above
alterparam step=0
alterparam period=1u
reset
tran 0.2n 400n
meas tran t_clock when v(clk)=0.5 rise=1
meas tran t_decide when v(xdut.ln)=0.5 rise=1
let decision_ns = (t_decide - t_clock) * 1e9
print decision_ns
meas tran idle_current avg i(vsupply) from=300n to=400n
let idle_na = abs(idle_current) * 1e9
print idle_na
.endc
.end
