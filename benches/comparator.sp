comparator offset by a halving search, decision time on q

* Every operating point here ends in gmin stepping, because plain Newton fails on
* the latch. Going straight to it cuts a run by about 10 % at the same solution.
.option noopiter

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclock_supply clock_supply 0 {vdd}
rclock_supply clock_supply vdd_clock 1

* CLOCK
* One rising edge at 1 ns, squared up by a kit buffer. The decision run
* replaces it by five cycles at 100 MHz.
vclock clock_raw 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
xclock_buffer clk clock_raw vdd_clock 0 sg13g2_buf_2

* INPUTS
* The common mode from one source, and the difference from two PWL sources that
* the control section sets for each run. The receiver's outputs sit at 0.27 V
* (ss_cold) to 0.47 V (ff_cold). Each side sees 1 kohm into 0.5 pF, as behind a
* sense gate.
.param common_mode=0.35 timing=0
.csparam timing={timing}
vcommon common 0 {common_mode}
vdiff_p source_p common pwl(0 0 1u 0)
vdiff_n source_n common pwl(0 0 1u 0)
rsource_p source_p inp 1k
rsource_n source_n inn 1k
xhold_p inp 0 cap_cmim w=18.2u l=18.2u
xhold_n inn 0 cap_cmim w=18.2u l=18.2u

* DEVICE UNDER TEST
xdut inp inn clk q vdd 0 comparator
xdecision_load decision q vdd_clock 0 sg13g2_buf_1

* Every run starts with q low, as after a decision below the trip point, so a
* decision that has not resolved by the end of the high phase reads as below.
.ic v(q)=0 v(xdut.qb)={vdd}

.save v(q) v(clk) v(vdd) i(vsupply)

.control

* OFFSET
* Each step starts from the operating point with clk low and decides once at
* 1 ns. q above vdd/2 at the end of the high phase means the difference lies
* above the trip point.
* Ten halvings of -8 mV to +8 mV leave 16 uV, finer than the 25 uV steps of a
* ramp. alter keeps the circuit and its mismatch, so no step reloads the models.
* Values that outlive a run are kept in variables, because each run starts a
* plot of its own.
set low = -8m
set high = 8m
repeat 10
  let middle = ($low + $high) / 2
  let side = middle / 2
  set side_p = "$&side"
  let side = -middle / 2
  set side_n = "$&side"
  alter @vdiff_p[pwl] = [ 0 $side_p 1u $side_p ]
  alter @vdiff_n[pwl] = [ 0 $side_n 1u $side_n ]
  tran 10p 6n 0 0.1n
  meas tran q_end find v(q) at=6n
  meas tran vdd_end find v(vdd) at=6n
  if q_end gt vdd_end / 2
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
if $low lt -7.9m | $high gt 7.9m
  echo "Error: the trip point lies outside the search's -8 mV to +8 mV"
end
let trip = ($low + $high) / 2
let offset_mv = trip * 1000
print offset_mv
set trip = "$&trip"
set supply = "$&vdd_end"

* TIMING RUNS
* The offset rows stop here. The decision rows set timing, so that a decision
* too slow for the high phase voids only their own runs.
if timing gt 0.5

* IDLE CURRENT
* One decision 1 mV above the trip point, then the clock stays low and the
* supply current is averaged over 300 ns to 400 ns.
let side = ($trip + 1m) / 2
set p2 = "$&side"
let side = -side
set n2 = "$&side"
alter @vdiff_p[pwl] = [ 0 $p2 1u $p2 ]
alter @vdiff_n[pwl] = [ 0 $n2 1u $n2 ]
tran 10p 400n 0 2n
meas tran idle_current avg i(vsupply) from=300n to=400n
let idle_na = abs(idle_current) * 1e9
print idle_na

* DECISION TIME
* Five cycles at 100 MHz, the difference changing at each falling clock edge:
* 1 mV (half a DAC step) below the trip point, above, below, then 0.25 mV above
* and below. The last four decisions each flip q. Each is timed on q at vdd/2
* from clk at vdd/2, and the later of rise and fall is printed. A decision that
* leaves q on the wrong side fails the run. The step limit of 50 ps keeps the
* times within 0.02 ns of a 10 ps limit.
let side = ($trip - 1m) / 2
set p1 = "$&side"
let side = -side
set n1 = "$&side"
let side = ($trip + 0.25m) / 2
set p4 = "$&side"
let side = -side
set n4 = "$&side"
let side = ($trip - 0.25m) / 2
set p5 = "$&side"
let side = -side
set n5 = "$&side"
alter @vclock[pwl] = [ 0 0 1n 0 1.05n $supply 6n $supply 6.05n 0 11n 0 11.05n $supply 16n $supply 16.05n 0 21n 0 21.05n $supply 26n $supply 26.05n 0 31n 0 31.05n $supply 36n $supply 36.05n 0 41n 0 41.05n $supply 46n $supply 46.05n 0 ]
alter @vdiff_p[pwl] = [ 0 $p1 6n $p1 6.1n $p2 16n $p2 16.1n $p1 26n $p1 26.1n $p4 36n $p4 36.1n $p5 ]
alter @vdiff_n[pwl] = [ 0 $n1 6n $n1 6.1n $n2 16n $n2 16.1n $n1 26n $n1 26.1n $n4 36n $n4 36.1n $n5 ]
tran 10p 51n 0 50p
meas tran vdd_level find v(vdd) at=10n
let half = vdd_level / 2
set half = "$&half"
meas tran t_clock_1 when v(clk)=$half rise=2
meas tran t_clock_2 when v(clk)=$half rise=3
meas tran t_clock_3 when v(clk)=$half rise=4
meas tran t_clock_4 when v(clk)=$half rise=5
meas tran q_1 find v(q) at=20n
meas tran q_2 find v(q) at=30n
meas tran q_3 find v(q) at=40n
meas tran q_4 find v(q) at=50n
if q_1 lt $half | q_2 gt $half | q_3 lt $half | q_4 gt $half
  echo "Error: a decision 1 mV or 0.25 mV from the trip point left q on the wrong side"
else
  meas tran t_q_1 when v(q)=$half rise=1 td=11n
  meas tran t_q_2 when v(q)=$half fall=1 td=21n
  meas tran t_q_3 when v(q)=$half rise=1 td=31n
  meas tran t_q_4 when v(q)=$half fall=1 td=41n
  let decision_rise_ns = (t_q_1 - t_clock_1) * 1e9
  let decision_fall_ns = (t_q_2 - t_clock_2) * 1e9
  let quarter_rise_ns = (t_q_3 - t_clock_3) * 1e9
  let quarter_fall_ns = (t_q_4 - t_clock_4) * 1e9
  let decision_ns = decision_rise_ns
  if decision_fall_ns gt decision_ns
    let decision_ns = decision_fall_ns
  end
  let decision_quarter_ns = quarter_rise_ns
  if quarter_fall_ns gt decision_quarter_ns
    let decision_quarter_ns = quarter_fall_ns
  end
  print decision_rise_ns
  print decision_fall_ns
  print decision_ns
  print quarter_rise_ns
  print quarter_fall_ns
  print decision_quarter_ns
end
end
.endc
.end
