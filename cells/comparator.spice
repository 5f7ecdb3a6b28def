.subckt comparator inp inn clk q vdd vss

* CLOCK
xclock_inv clkb clk vdd vss sg13g2_inv_4                                  ; drives the four reset gates
xtail_delay tail_gate clkb vdd vss sg13g2_buf_1                           ; turns the tail on only after reset has let go

* INPUT PAIR AND TAIL
xtail tail tail_gate vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1                ; 6 um for regeneration in time at 1.14 V and 85 C, wider costs offset
xin_p fp inp tail vdd sg13_lv_pmos w=64u l=0.5u ng=8                      ; 32 um2 keeps the pair's share of the offset near 0.6 mV
xin_n fn inn tail vdd sg13_lv_pmos w=64u l=0.5u ng=8                      ; matches xin_p

* REGENERATIVE LATCH
xlatch_pp lp ln fp vdd sg13_lv_pmos w=16u l=0.5u ng=4                     ; 8 um2, and wide for gain ahead of the NMOS pair
xlatch_pn ln lp fn vdd sg13_lv_pmos w=16u l=0.5u ng=4                     ; matches xlatch_pp
xlatch_np lp ln vss vss sg13_lv_nmos w=8u l=1u ng=2                       ; long L engages it late, which keeps its share near 0.27 mV
xlatch_nn ln lp vss vss sg13_lv_nmos w=8u l=1u ng=2                       ; matches xlatch_np

* RESET
xreset_fp fp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1                  ; clears the pair's drains within the low phase
xreset_fn fn clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1                  ; matches xreset_fp
xreset_lp lp clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1                  ; clears the latch outputs within the low phase
xreset_ln ln clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1                  ; matches xreset_lp

* OUTPUT INVERTERS
* Each latch output drives one inverter in the same state, so its load stays
* equal whatever q holds. A NOR latch straight on lp and ln gave an offset
* that followed the last decision.
* The inverters switch low, so q moves early in the winner's slow rise near the
* top of its swing at 1.14 V. The kit's sg13g2_inv_1 switches near vdd/2 and
* left q late at ss_hot. The loser of lp and ln peaks near 0.4 V before it
* falls back, which keeps its inverter output above 0.9 V.
xbuffer_p_pull_down lpb lp vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xbuffer_p_pull_up lpb lp vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1        ; long for a lower threshold, the longest the generator draws cleanly
xbuffer_n_pull_down lnb ln vss vss sg13_lv_nmos w=3u l=0.13u ng=2         ; matches xbuffer_p_pull_down
xbuffer_n_pull_up lnb ln vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1        ; matches xbuffer_p_pull_up

* SR LATCH
* Both inverter outputs sit high through reset, which holds the NAND pair.
xnand_q q lnb qb vdd vss sg13g2_nand2_1
xnand_qb qb lpb q vdd vss sg13g2_nand2_1
.ends comparator
