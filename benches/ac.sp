ponrxtia ac: differential transimpedance of the receiver, trim code at mid scale
.include ../cells/afe.spice
.include la_input.spice

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
ireference vdd iref 100u
rreference vdd iref 200k

* FIXED CODE
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rbit0 code_low b0 100
rbit1 code_low b1 100
rbit2 code_low b2 100
rbit3 code_low b3 100
rbit4 code_low b4 100
rbit5 code_high b5 100
rhalf code_low half 100
rsense code_low sense 100
rstrobe code_low strobe 100

* PHOTODIODE
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 250f

* DEVICE UNDER TEST AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense strobe decision afe
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

* NODE PROBES
* Test currents into out1 and the post-amplifier outputs, off during the main
* sweep. Each pole is read where the node's own driving-point impedance lags 45
* degrees, so it holds every capacitance that is really attached there.
iprobe_out1 0 xdut.out1 dc 0 ac 0
iprobe_pap 0 xdut.pa_p dc 0 ac 0
iprobe_pan xdut.pa_n 0 dc 0 ac 0

* LIMITING-AMPLIFIER INPUT CHECK
* A second copy of the load, driven differentially at the outputs' level, to show
* the capacitance that each of its inputs presents.
vcheck_supply check_supply 0 {vdd}
vcheck_p check_p 0 dc 0.35 ac 0.5
vcheck_n check_n 0 dc 0.35 ac -0.5
xcheck check_p check_n check_supply 0 la_input

.control
save v(outp) v(outn) v(xdut.out1) v(xdut.pa_p) v(xdut.pa_n) i(vcheck_p)
op

* OPERATING POINT OF M1 AND THE PAIR
* These probes name schematic devices, so they read only in a schematic run.
let m1_gm = @n.xdut.xfront.xm1.nsg13_lv_nmos[gm]
let m1_gm_id = m1_gm / @n.xdut.xfront.xm1.nsg13_lv_nmos[ids]
let m1_cgg_ff = 1e15 * (@n.xdut.xfront.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xfront.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xfront.xm1.nsg13_lv_nmos[cgdol])
let m1_cgd_ff = 1e15 * (@n.xdut.xfront.xm1.nsg13_lv_nmos[cgd] + @n.xdut.xfront.xm1.nsg13_lv_nmos[cgdol])
let pair_gm_id = @n.xdut.xpost.xma.nsg13_lv_nmos[gm] / @n.xdut.xpost.xma.nsg13_lv_nmos[ids]
let pair_cgg_ff = 1e15 * (@n.xdut.xpost.xma.nsg13_lv_nmos[cgg] + @n.xdut.xpost.xma.nsg13_lv_nmos[cgsol] + @n.xdut.xpost.xma.nsg13_lv_nmos[cgdol])
let pair_cgd_ff = 1e15 * (@n.xdut.xpost.xma.nsg13_lv_nmos[cgd] + @n.xdut.xpost.xma.nsg13_lv_nmos[cgdol])
print m1_gm_id m1_cgg_ff m1_cgd_ff pair_gm_id pair_cgg_ff pair_cgd_ff

* TRANSIMPEDANCE
ac dec 50 1meg 20g
let zt = db(mag(v(outp) - v(outn)))
meas ac zt_dbohm find zt at=100meg
let threshold = zt_dbohm - 3
meas ac bw_hz when zt = threshold fall=1 from=100meg
meas ac zt_max max zt
let bw_ghz = bw_hz / 1e9
let peaking_db = zt_max - zt_dbohm
if peaking_db < 0
  let peaking_db = 0
end
print zt_dbohm bw_ghz peaking_db

* LOAD CAPACITANCE
let la_input_ff = 1e15 * imag(-i(vcheck_p)) / (2 * pi * frequency * 0.5)
meas ac la_input_cin_ff find la_input_ff at=1g

* NODE POLES
alter iphotodiode acmag = 0
alter iprobe_out1 acmag = 1
ac dec 50 100meg 50g
let out1_phase = 180 / pi * cph(v(xdut.out1))
meas ac out1_pole_hz when out1_phase = -45
let out1_pole_ghz = out1_pole_hz / 1e9
print out1_pole_ghz
alter iprobe_out1 acmag = 0
alter iprobe_pap acmag = 0.5
alter iprobe_pan acmag = 0.5
ac dec 50 100meg 50g
let pa_phase = 180 / pi * cph(v(xdut.pa_p) - v(xdut.pa_n))
meas ac postamp_pole_hz when pa_phase = -45
let postamp_pole_ghz = postamp_pole_hz / 1e9
print postamp_pole_ghz
.endc
.end
