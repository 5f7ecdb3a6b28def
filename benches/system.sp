ponrxtia system: power-up, trim, 10 uA pp PRBS7, power-down in 1 mA of light, wake, then 50 uA pp PRBS7
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include prbs7_source.spice
.include receiver_stimulus.spice

* SEQUENCE
* done rises near 676 ns and the loop goes slow 80 ns later, after which the
* clock stops while the loop settles. The trimmed level is read dark before the
* first data. The clock runs again for the power-down, which has 1 mA of light,
* and the unit wakes dark and slow. The dark offset is read again 500 ns after
* pd falls, just before the second data. No trim runs after the wake.
.param trimmed_from=4.0u low_start=4.05u low_amplitude=10u
+ clock_restart=4.111u pd_rise=4.13u pd_fall=4.23u clock_stop2=4.292u light=1m
+ data_start=4.73u unit_interval=200p

* LIGHT
xlow photodiode_bias in prbs7_source ipp={low_amplitude} start={low_start} ui={unit_interval} edge=8p
isleep photodiode_bias in pwl(0 0 {pd_rise} 0 {pd_rise+1n} {light} {pd_fall-1n} {light} {pd_fall} 0)
xphotodiode photodiode_bias in prbs7_source ipp=50u start={data_start} ui={unit_interval} edge=8p
.csparam trimmed_from={trimmed_from}
.csparam low_start={low_start}
.csparam data_start={data_start}
.csparam unit_interval={unit_interval}
.csparam stop={data_start+256*unit_interval}

.control
save v(outp) v(outn) v(done) v(xdut.fast) i(vsupply)
* The data set their own steps near 17 ps, so the 5 ns limit binds only where
* nothing moves.
* TOLERANCE BY PHASE
* As in benches/trim_control.spice: ngspice's trtol of 1 for the FSM's XSPICE
* devices through start-up, and 7 from the reset's release on, as every bench
* without XSPICE devices runs. Against trtol 1 throughout, the bit errors stayed
* 0, the wake moved by at most 1.7 ns and the dark offset by at most 2.4 uV,
* and the eye heights read up to 5 % lower, in about 40 % less time. A switch
* back to trtol 1 before the data lost three quarters of the data's time points
* and read a bit error at tt (doc/notes/trim-tolerance-timestep.md). From
* search_end, before the loop goes slow and its mirror changes topology, to
* trimmed_from, trtol is 1, as in the trim.
stop when time > $&reset_release
tran 50p $&stop 0 5n
set xtrtol=7
delete all
stop when time > $&search_end
resume
set xtrtol=1
delete all
stop when time > $&trimmed_from
resume
set xtrtol=7
delete all
resume
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
let done = v(done)
let fast = v(xdut.fast)
wrdata system.txt diff done fast
print trimmed_from low_start pd_rise pd_fall data_start unit_interval supply
.endc
.end
