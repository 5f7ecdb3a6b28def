ponrxtia trim: power-up, offset trim through the FSM, dark input
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include receiver_stimulus.spice
* The search at trtol 7 (benches/trim_control.spice). trim_dc keeps trtol 1
* throughout: with the switch it stopped on timestep too small at 576 ns.
.param search_trtol=7
iphotodiode photodiode_bias in 0
.include trim_control.spice
.end
