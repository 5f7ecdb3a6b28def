ponrxtia eye: PRBS7 at 5 Gb/s, 50 uA pp unless amplitude is set, trim code fixed at mid scale
.include ../cells/afe.spice
.include la_input.spice
.include prbs7_source.spice
.include afe_data.spice

xphotodiode photodiode_bias in prbs7_source ipp={amplitude} start={data_start} ui={unit_interval} edge=8p
.csparam stop={data_start+256*unit_interval}
.csparam read_from={data_start+127*unit_interval}
.csparam read_to={data_start+254*unit_interval}

.control
save v(outp) v(outn) i(vsupply)
tran 5p $&stop 0 5n
meas tran supply_current avg i(vsupply) from=$&read_from to=$&read_to
let power_mw = abs(supply_current) * supply * 1e3
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.txt diff
print power_mw light_on data_start unit_interval
.endc
.end
