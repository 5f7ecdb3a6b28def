ponrxtia trim_dc: power-up and offset trim with a known DC photocurrent
* 20 uA of DC photocurrent moves the output by about 11 mV, so the kept code is
* checked against the rounding rule away from mid scale.
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include receiver_stimulus.spice
iphotodiode photodiode_bias in 20u
.include trim_control.spice
.end
