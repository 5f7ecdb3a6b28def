ponrxtia system: power-up, trim, then 50 uA pp PRBS7 at 5 Gb/s
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include prbs7_source.spice
.include receiver_stimulus.spice

* DATA
* The data start after done (near 676 ns), with the trim held.
.param data_start=720n unit_interval=200p
xphotodiode photodiode_bias in prbs7_source ipp=50u start={data_start} ui={unit_interval} edge=8p
.csparam data_start={data_start}
.csparam unit_interval={unit_interval}

.control
save v(outp) v(outn) v(done)
* The data set their own steps near 17 ps, so the 2 ns limit binds only in the
* power-up and the trim. Against 50 ps throughout, tt took 37 % less time with the
* same bit errors and eye, and a dark offset 13 nV away.
tran 50p 775n 0 2n
let half_supply = supply / 2
meas tran done_at when v(done)=$&half_supply rise=1
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
let done = v(done)
wrdata system.txt diff done
print data_start unit_interval supply
.endc
.end
