.subckt frontend in out outr vdd vss nb gb sink pd

* SIGNAL STAGE: COMMON GATE
xm1 out g1 in vss sg13_lv_nmos w=15u l=0.13u ng=3  ; 0.35 mA at 23 uA/um, narrow so that out carries little drain capacitance
xrd vdd out vss rppd w=2u l=2.35u b=0  ; R_D 340 ohm sets the gain, out near 1.06 V at tt
xm5 in sink vss vss sg13_lv_nmos w=35u l=0.5u ng=7  ; 0.35 mA, gate held near nb by the photocurrent loop
* M1's gate is coupled to bst and biased from vdd, so in sits at vdd minus V_GS1
* whatever the drop on R_B. R_B can then be large without taking M5 out of
* saturation.
xcouple1 bst g1 cap_cmim w=20u l=20u  ; 0.6 pF against Cgs1 of 32 fF
xrbias1 g1_supply g1 vss rppd w=0.5u l=38u b=0  ; 20 kohm

* SIGNAL STAGE: POWER-DOWN
* The bias resistor's supply end is switched instead of g1 itself, so that no
* junction lands on g1 (every fF there costs about 21 MHz). In power-down g1
* discharges through the 20 kohm in about 12 ns, and the resistor carries no current.
xsupply1 g1_supply pd vdd vdd sg13_lv_pmos w=2u l=0.13u  ; 1.0 kohm at tt and 1.3 kohm at ss_hot in series with 20 kohm, which carries no DC current
xrelease1 g1_supply pd vss vss sg13_lv_nmos w=1u l=0.13u
xclamp in pd vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; 1 mA of light at 0.12 V at ss_hot, shared drain for the least junction on in

* SIGNAL STAGE: BOOSTER
* The booster sets the input pair near 5.5 GHz with Q near 1 at tt (booster bench,
* de-embedded from out), so the pair's rise holds up the response near the out pole.
xm2 bst g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4  ; 0.27 mA mirrored from gb, narrow so that Cgs2 adds little to the input through xcouple
xm4 vdd bst vss rppd w=2u l=21u b=0  ; R_B 2.8 kohm, a resistor so that it moves only with the resistor corner
xcouple in g2 cap_cmim w=25.8u l=25.8u  ; 1 pF
xrgate gb g2 vss rppd w=0.5u l=9.5u b=0  ; 5 kohm
* Both gates are AC coupled inside the booster loop, which stretches their settling
* by about 1 + A. With 1 pF and 20 kohm on each the slowest mode was near 120 ns and
* start-up took 215 ns at ss_cold. The couplings are now 12 ns (M1's gate, whose
* bias resistor must stay large because it loads R_B) and 5 ns (M2's gate).

* REPLICA STAGE
* Every device matches its signal twin, and a 250 fF cap_cmim stands in for the photodiode.
xm1_replica replica_out replica_g1 replica_in vss sg13_lv_nmos w=15u l=0.13u ng=3
xrd_replica vdd replica_out vss rppd w=2u l=2.35u b=0
xm5_replica replica_in nb vss vss sg13_lv_nmos w=35u l=0.5u ng=7
xcouple1_replica replica_bst replica_g1 cap_cmim w=20u l=20u
xrbias1_replica replica_g1_supply replica_g1 vss rppd w=0.5u l=38u b=0
xsupply1_replica replica_g1_supply pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xrelease1_replica replica_g1_supply pd vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_replica replica_in pd vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; keeps the two inputs' capacitance equal
xm2_replica replica_bst replica_g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xm4_replica vdd replica_bst vss rppd w=2u l=21u b=0
xcouple_replica replica_in replica_g2 cap_cmim w=25.8u l=25.8u
xrgate_replica gb replica_g2 vss rppd w=0.5u l=9.5u b=0
xcdummy replica_in vss cap_cmim w=12.9u l=12.9u  ; 250 fF

* REPLICA LOW-PASS
* Only the replica's DC level is wanted, so its noise is cut above 30 MHz. Above
* that corner outr must still carry the supply ripple that out does, which is
* 0.93 of vdd lagged about 12 ps by out's own node. The capacitor is therefore
* split 0.93 to 0.07 between a copy of vdd and vss, and the copy lags vdd by the
* same 12 ps through a low resistance, so outr stays a firm AC ground for the pair.
xrlow replica_out outr vss rppd w=0.5u l=4.6u b=0  ; 2.5 kohm
xclow outr ripple cap_cmim w=35.2u l=35.2u  ; 1.86 pF, corner near 32 MHz with xcground
xcground outr vss cap_cmim w=9.65u l=9.65u  ; 0.14 pF
xrripple vdd ripple vss rppd w=6u l=0.65u b=0  ; 40 ohm
xcripple ripple vss cap_cmim w=14u l=14u  ; 0.3 pF, with xrripple a 12 ps lag
.ends frontend
