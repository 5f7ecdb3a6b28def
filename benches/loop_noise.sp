ponrxtia loop noise: input-referred noise from 1 MHz to 3 GHz with the loop slow, against sink held on 1 F
.include ../cells/frontend.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k
vpd pd 0 0
xbias iref nb pb gb vdd 0 pd bias

* PHOTODIODE AND MODE
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 250f
vfast fast 0 0

* BLOCKS
* The 1 F capacitor on sink, when it is switched in, removes the loop's noise and
* leaves the operating point alone.
xfront in out1 out1r vdd 0 nb gb sink pd frontend
xdut out1 out1r sink fast vdd 0 nb loop
csink sink 0 1e-18

.control
let total = vector(2)
let index = 0
foreach capacitance 1e-18 1
  alter csink capacitance=$capacitance
  noise v(out1,out1r) iphotodiode dec 20 1meg 3g 1
  setplot noise2
  let total[index] = inoise_total
  setplot const
  destroy all
  let index = index + 1
end
let noise_loop_na = total[0] * 1e9
let noise_held_na = total[1] * 1e9
let noise_added_pct = (total[0] / total[1] - 1) * 100
print noise_loop_na noise_held_na noise_added_pct
.endc
.end
