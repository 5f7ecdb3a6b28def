ponrxtia identical bits: 50 uA pp, one PRBS7 period then runs of 72 ones and 72 zeros, trim code fixed at mid scale
.include ../cells/afe.spice
.include la_input.spice
.include identical_bits_source.spice
.include afe_data.spice

xphotodiode photodiode_bias in identical_bits_source ipp={amplitude} start={data_start} ui={unit_interval} edge=8p
.csparam stop={data_start+321*unit_interval}

.control
save v(outp) v(outn)
tran 5p $&stop 0 5n
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata identical_bits.txt diff
print light_on data_start unit_interval
.endc
.end
