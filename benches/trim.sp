ponrxtia trim: power-up, offset trim through the FSM, dark input
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include receiver_stimulus.spice
iphotodiode photodiode_bias in 0
.include trim_control.spice
.end
