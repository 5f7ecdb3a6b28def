.subckt bias iref nb pb gb vdd vss pd

* POWER-DOWN INVERTER
xinvert_p pd_n pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvert_n pd_n pd vss vss sg13_lv_nmos w=1u l=0.13u

* REFERENCE DIODE
* The switch stands in series with the reference current, so its drop lands on
* the iref pin and never between the diode and its mirrors. Off, it leaves iref to
* rise to vdd through the reference's own source resistance with no current.
xcut reference pd iref vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; gate at vss while awake, so no supply ripple reaches the diode through it
xdiode reference reference vss vss sg13_lv_nmos w=10u l=0.5u ng=2  ; 100 uA at 10 uA/um, 5 um fingers
* Every mirror hangs its gate on nb behind this filter. Without it the diode's
* own noise reaches each input sink multiplied by the mirror ratio.
xrfilter reference nb vss rppd w=0.5u l=3.8u b=0  ; 2 kohm, carries no DC current
xcfilter nb vss cap_cmim w=25.8u l=25.8u  ; 1 pF, with the mirrors' 5 pF of gate the corner is near 13 MHz

* PMOS MIRROR
* pb is the gate of a diode-connected PMOS carrying 100 uA, for blocks that need
* a sourced current.
xsink pb nb vss vss sg13_lv_nmos w=10u l=0.5u ng=2  ; 100 uA into the PMOS diode
xpdiode pb pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; 5 uA/um

* BOOSTER GATE BIAS
xpsource gb pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4  ; 100 uA into the gb diode
xgbdiode gb gb vss vss sg13_lv_nmos w=7.5u l=0.13u ng=2  ; M2 is 2.7 times wider, so it carries 0.27 mA
xcgb gb vss cap_cmim w=36.5u l=36.5u  ; 2 pF keeps the two boosters from coupling through gb and their 5 kohm gate resistors

* POWER-DOWN PULLS
xnb_off nb pd vss vss sg13_lv_nmos w=1u l=0.13u
xgb_off gb pd vss vss sg13_lv_nmos w=1u l=0.13u
xpb_off pb pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bias
