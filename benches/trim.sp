ponrxtia trim: power-up, offset trim through the FSM, dark input
.include ../cells/afe.spice
.include ../cells/receiver.spice
.include la_input.spice
.include receiver_stimulus.spice
* The search at trtol 7 (benches/trim_control.spice). trim_dc and system keep
* trtol 1 throughout: trim_dc stopped on timestep too small at 576 ns with the
* switch, and in system a switch back to trtol 1 before the data left a quarter
* of the time points from 14 ns into the data and a bit error at tt.
.param search_trtol=7
iphotodiode photodiode_bias in 0
.include trim_control.spice
.end
