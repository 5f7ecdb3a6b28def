.subckt frontend in out outr vdd vss nb gb

* SIGNAL STAGE: COMMON GATE
xm1 out bst in vss sg13_lv_nmos w=40u l=0.13u ng=8  ; 0.75 mA at 19 uA/um, gm1 7.9 mS (gm/ID 10.5), Cgs1 33 fF
xrd vdd out vss rppd w=2u l=2.4u b=0  ; R_D 347 ohm sets the gain, out near 0.94 V at tt
xm5 in nb vss vss sg13_lv_nmos w=75u l=0.5u ng=15  ; 0.75 mA from nb, 5 um fingers as in the nb diode

* SIGNAL STAGE: BOOSTER
* L = (Cgs1/gm1)(R_B - 1/gm1) = (33 fF / 7.9 mS)(425 - 127 ohm) = 1.2 nH. Against
* C_in = 250 fF + M5 drain 47 fF + Cgs2 17 fF + M1 source 9 fF = 325 fF this gives
* f0 = 7.9 GHz, and with R_in = 47 ohm, Q = R_in w0 C_in = 0.76. Booster Q stays
* near 0.7 rather than 1 because Cgs1 also loads the input through (1 + A).
xm2 bst g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4  ; 0.52 mA mirrored from gb, gm2 5 mS, A = gm2 (R_B || ro2) = 1.9
xm4 vdd bst vss rppd w=2u l=3u b=0  ; R_B 425 ohm, a resistor so that R_B cannot rise to kilohms and peak
xcouple in g2 cap_cmim w=25.8u l=25.8u  ; 1 pF, breaks the DC tie of V_GS1 and V_GS2, booster active above 8 MHz
xrgate gb g2 vss rppd w=0.5u l=38u b=0  ; 20 kohm, 20 ns settling with the 1 pF

* REPLICA STAGE
* Every device matches its signal twin, and a 250 fF cap_cmim stands in for the photodiode.
xm1_replica replica_out replica_bst replica_in vss sg13_lv_nmos w=40u l=0.13u ng=8
xrd_replica vdd replica_out vss rppd w=2u l=2.4u b=0
xm5_replica replica_in nb vss vss sg13_lv_nmos w=75u l=0.5u ng=15
xm2_replica replica_bst replica_g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xm4_replica vdd replica_bst vss rppd w=2u l=3u b=0
xcouple_replica replica_in replica_g2 cap_cmim w=25.8u l=25.8u
xrgate_replica gb replica_g2 vss rppd w=0.5u l=38u b=0
xcdummy replica_in vss cap_cmim w=12.9u l=12.9u  ; 250 fF

* REPLICA LOW-PASS
* Only the replica's DC level is wanted, so its noise is cut above 30 MHz.
xrlow replica_out outr vss rppd w=0.5u l=4.6u b=0  ; 2.5 kohm
xclow outr vdd cap_cmim w=36.5u l=36.5u  ; 2 pF, corner near 32 MHz, returned to vdd like the loads so that supply ripple cancels

.ends frontend
