* Bench model of the limiting amplifier's input pair. A PMOS pair, because the
* receiver's output common mode of 0.25 to 0.40 V would turn an NMOS pair off.
* Its supply vla comes from its own source, so it is not counted as receiver power.
.subckt la_input inp inn vla vss

* TAIL
xrtail vla tail vss rppd w=2u l=2u b=0

* PAIR
xpa drain_a inp tail vla sg13_lv_pmos w=35u l=0.3u ng=7  ; about 100 fF at each gate
xpb drain_b inn tail vla sg13_lv_pmos w=35u l=0.3u ng=7

* LOADS
xra drain_a vss vss rppd w=2u l=1.4u b=0
xrb drain_b vss vss rppd w=2u l=1.4u b=0
.ends la_input
