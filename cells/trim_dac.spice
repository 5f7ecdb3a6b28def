* UNIT SINK AND BINARY GROUPS
.subckt trim_dac_sink1 tail vss gate
xsink tail gate vss vss sg13_lv_nmos w=2.4u l=2u ng=1  ; 4.8 um2 at gm/ID near 10, about 2 % current mismatch
.ends trim_dac_sink1

.subckt trim_dac_sink2 tail vss gate
xa tail vss gate trim_dac_sink1
xb tail vss gate trim_dac_sink1
.ends trim_dac_sink2

.subckt trim_dac_sink4 tail vss gate
xa tail vss gate trim_dac_sink2
xb tail vss gate trim_dac_sink2
.ends trim_dac_sink4

.subckt trim_dac_sink8 tail vss gate
xa tail vss gate trim_dac_sink4
xb tail vss gate trim_dac_sink4
.ends trim_dac_sink8

.subckt trim_dac_sink16 tail vss gate
xa tail vss gate trim_dac_sink8
xb tail vss gate trim_dac_sink8
.ends trim_dac_sink16

.subckt trim_dac_sink32 tail vss gate
xa tail vss gate trim_dac_sink16
xb tail vss gate trim_dac_sink16
.ends trim_dac_sink32

.subckt trim_dac b0 b1 b2 b3 b4 b5 half ip in vdd vss nb

* COMPLEMENTS
xinv0 b0n b0 vdd vss sg13g2_inv_1
xinv1 b1n b1 vdd vss sg13g2_inv_1
xinv2 b2n b2 vdd vss sg13g2_inv_1
xinv3 b3n b3 vdd vss sg13g2_inv_1
xinv4 b4n b4 vdd vss sg13g2_inv_1
xinv5 b5n b5 vdd vss sg13g2_inv_1
xinvh halfn half vdd vss sg13g2_inv_1

* LOCAL MIRROR
* nb sits in weak inversion at L = 0.5 um, where a narrow unit would carry well
* under 10 uA/um and match poorly. The units are therefore mirrored from a local
* diode built of nine of themselves, fed through a PMOS mirror from one nb sink.
xref pref nb vss vss sg13_lv_nmos w=6.5u l=0.5u ng=1  ; about 70 uA, one finger near the nb diode's 5 um
xpdiode pref pref vdd vdd sg13_lv_pmos w=11u l=0.5u ng=2  ; pref 0.45 to 0.65 V keeps the nb sink saturated
xpout ugate pref vdd vdd sg13_lv_pmos w=11u l=0.5u ng=2  ; 1:1 copy of the reference
xdiode8 ugate vss ugate trim_dac_sink8  ; nine units in the diode, so a unit carries 8.1 uA at tt
xdiode1 ugate vss ugate trim_dac_sink1

* SINKS
* Each weight is built from repeated unit devices, so every unit keeps its own
* mismatch draw and the binary ratios hold at mid-code.
xsink0 tail0 vss ugate trim_dac_sink1  ; 1 unit
xsink1 tail1 vss ugate trim_dac_sink2  ; 2 units
xsink2 tail2 vss ugate trim_dac_sink4  ; 4 units
xsink3 tail3 vss ugate trim_dac_sink8  ; 8 units
xsink4 tail4 vss ugate trim_dac_sink16  ; 16 units
xsink5 tail5 vss ugate trim_dac_sink32  ; 32 units
* The half unit is two unit devices in series. A half-width device would lose
* 6 to 12 % of its current to the narrow-width effect, varying with corner.
xsinkh_top tailh ugate halfmid vss sg13_lv_nmos w=2.4u l=2u ng=1  ; unit geometry, stack gives 0.48 unit
xsinkh_bottom halfmid ugate vss vss sg13_lv_nmos w=2.4u l=2u ng=1  ; unit geometry

* SWITCH PAIRS
* Switch width scales with weight (0.3 um per unit, L at minimum) to keep every
* tail near the same voltage and the pair's drain load small.
xon0 ip b0 tail0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; 20 uA/um, saturated down to pa at 0.85 V
xoff0 in b0n tail0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; mirror of xon0
xon1 ip b1 tail1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; 2 units
xoff1 in b1n tail1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; 2 units
xon2 ip b2 tail2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; 4 units
xoff2 in b2n tail2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; 4 units
xon3 ip b3 tail3 vss sg13_lv_nmos w=2.4u l=0.13u ng=2  ; 8 units
xoff3 in b3n tail3 vss sg13_lv_nmos w=2.4u l=0.13u ng=2  ; 8 units
xon4 ip b4 tail4 vss sg13_lv_nmos w=4.8u l=0.13u ng=4  ; 16 units
xoff4 in b4n tail4 vss sg13_lv_nmos w=4.8u l=0.13u ng=4  ; 16 units
xon5 ip b5 tail5 vss sg13_lv_nmos w=9.6u l=0.13u ng=8  ; 32 units
xoff5 in b5n tail5 vss sg13_lv_nmos w=9.6u l=0.13u ng=8  ; 32 units
xonh ip half tailh vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; half unit at minimum width
xoffh in halfn tailh vss sg13_lv_nmos w=0.15u l=0.13u ng=1  ; mirror of xonh

.ends trim_dac
