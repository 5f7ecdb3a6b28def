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
rsense code_low sense_on 100
rswap code_low swap 100
rstrobe code_low strobe 100
* Awake, with the loop slow as while data flow
rpd code_low pd 100
rfast code_low fast 100

* PHOTODIODE
.param photodiode=250f
iphotodiode 0 in dc 0 ac 1
cphotodiode in 0 {photodiode}

* DEVICE UNDER TEST AND ITS LOAD
xdut in outp outn vdd 0 iref b0 b1 b2 b3 b4 b5 half sense_on swap strobe decision pd fast afe
vlimiter limiter_supply 0 {vdd}
xlimiter outp outn limiter_supply 0 la_input

* NODE PROBES
* Test currents into out1 and the post-amplifier outputs, off during the main
* sweep. Each pole is read where the node's own driving-point impedance lags 45
* degrees, so it holds every capacitance that is really attached there.
iprobe_out1 0 xdut.out1 dc 0 ac 0
iprobe_pap 0 xdut.pa_p dc 0 ac 0
iprobe_pan xdut.pa_n 0 dc 0 ac 0

* PROBE TWINS
* Copies of M1 and of one pair device, each terminal driven from the real node, so
* that their operating point reads the same on the schematic and on an extracted
* core, whose devices are renamed. Sizes as in frontend and postamp.
em1_drain m1_drain 0 xdut.out1 0 1
em1_gate m1_gate 0 xdut.xfront.g1 0 1
em1_source m1_source 0 in 0 1
xm1_twin m1_drain m1_gate m1_source 0 sg13_lv_nmos w=15u l=0.13u ng=3
epair_drain pair_drain 0 xdut.pa_n 0 1
epair_gate pair_gate 0 xdut.out1 0 1
epair_source pair_source 0 xdut.xpost.tail 0 1
xpair_twin pair_drain pair_gate pair_source 0 sg13_lv_nmos w=40u l=0.13u ng=8

* LIMITING-AMPLIFIER INPUT CHECK
* A second copy of the load, driven differentially at the outputs' level, to show
* the capacitance that each of its inputs presents.
vcheck_supply check_supply 0 {vdd}
vcheck_p check_p 0 dc 0.35 ac 0.5
vcheck_n check_n 0 dc 0.35 ac -0.5
xcheck check_p check_n check_supply 0 la_input

* START STATES
.include afe_start.spice

.control
save i(vsupply) v(supply) v(outp) v(outn) v(xdut.out1) v(xdut.pa_p) v(xdut.pa_n) i(vcheck_p) @n.xm1_twin.nsg13_lv_nmos[gm] @n.xm1_twin.nsg13_lv_nmos[ids] @n.xm1_twin.nsg13_lv_nmos[cgg] @n.xm1_twin.nsg13_lv_nmos[cgsol] @n.xm1_twin.nsg13_lv_nmos[cgdol] @n.xm1_twin.nsg13_lv_nmos[cgd] @n.xpair_twin.nsg13_lv_nmos[gm] @n.xpair_twin.nsg13_lv_nmos[ids] @n.xpair_twin.nsg13_lv_nmos[cgg] @n.xpair_twin.nsg13_lv_nmos[cgsol] @n.xpair_twin.nsg13_lv_nmos[cgdol] @n.xpair_twin.nsg13_lv_nmos[cgd]
op

* OPERATING POINT OF M1 AND THE PAIR
let m1_gm = @n.xm1_twin.nsg13_lv_nmos[gm]
let m1_gm_id = m1_gm / @n.xm1_twin.nsg13_lv_nmos[ids]
let m1_cgg_ff = 1e15 * (@n.xm1_twin.nsg13_lv_nmos[cgg] + @n.xm1_twin.nsg13_lv_nmos[cgsol] + @n.xm1_twin.nsg13_lv_nmos[cgdol])
let m1_cgd_ff = 1e15 * (@n.xm1_twin.nsg13_lv_nmos[cgd] + @n.xm1_twin.nsg13_lv_nmos[cgdol])
let pair_gm_id = @n.xpair_twin.nsg13_lv_nmos[gm] / @n.xpair_twin.nsg13_lv_nmos[ids]
let pair_cgg_ff = 1e15 * (@n.xpair_twin.nsg13_lv_nmos[cgg] + @n.xpair_twin.nsg13_lv_nmos[cgsol] + @n.xpair_twin.nsg13_lv_nmos[cgdol])
let pair_cgd_ff = 1e15 * (@n.xpair_twin.nsg13_lv_nmos[cgd] + @n.xpair_twin.nsg13_lv_nmos[cgdol])
print m1_gm_id m1_cgg_ff m1_cgd_ff pair_gm_id pair_cgg_ff pair_cgd_ff

* SUPPLY POWER, DARK
let supply_mw = -1e3 * v(supply) * i(vsupply)
set supply_mw_value = $&supply_mw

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

* FIGURE OF MERIT
* Transimpedance in ohm times bandwidth in GHz over supply power in mW
let supply_mw = $supply_mw_value
let fom1 = 10^(zt_dbohm / 20) * bw_ghz / supply_mw
print supply_mw fom1
let zt_ohm = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.txt zt_ohm

* SHELF AND HIGH-FREQUENCY PEAK
* The shelf is the highest point below 200 MHz and the peak the highest above it,
* each against the midband. The shelf is signal on nb, whose filter corner is near
* 13 MHz, and the replica filter's feedthrough near its 32 MHz corner.
let shelf_db = -100
let shelf_mhz = 0
let hf_peak_db = -100
let hf_peak_ghz = 0
let index = 0
while index < length(zt)
  let point_hz = real(frequency[index])
  let rise = zt[index] - zt_dbohm
  if point_hz < 200e6
    if rise > shelf_db
      let shelf_db = rise
      let shelf_mhz = point_hz / 1e6
    end
  else
    if rise > hf_peak_db
      let hf_peak_db = rise
      let hf_peak_ghz = point_hz / 1e9
    end
  end
  let index = index + 1
end
let peak_mhz = shelf_mhz
if hf_peak_db > shelf_db
  let peak_mhz = hf_peak_ghz * 1e3
end
let hf_peaking_db = hf_peak_db
if hf_peaking_db < 0
  let hf_peaking_db = 0
end
print peak_mhz shelf_db shelf_mhz hf_peak_db hf_peak_ghz hf_peaking_db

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
