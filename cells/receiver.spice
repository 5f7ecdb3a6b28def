.subckt receiver in outp outn vdd vss iref clk rst_n done

* ANALOG FRONT END
xafe in outp outn vdd vss iref code0 code1 code2 code3 code4 code5 half sense swap strobe decision afe

* STROBE CLOCK GATE
xstrobe strobe clk strobe_en vdd vss sg13g2_lgcp_1
xdone done done_d vdd vss sg13g2_buf_1

* TRIM FSM
* The FSM runs in Icarus through d_cosim. Each bridge has its own edges and delays,
* because the XSPICE default of 1 ns would eat a tenth of the 100 MHz cycle. The
* input bridges switch at one threshold: an unknown between two thresholds reads
* as a second posedge in Verilog, and the FSM would step twice a clock.
* pd is held at vss and fast left open, because the front end has neither pin yet.
atrim_in [clk rst_n decision vss] [clk_l rst_n_l decision_l pd_l] trim_to_logic
atrim [clk_l rst_n_l decision_l pd_l] [c5 c4 c3 c2 c1 c0 half_l sense_l swap_l strobe_en_l done_l fast_l]
+ sar_fsm_cosim
atrim_out [c5 c4 c3 c2 c1 c0 half_l sense_l swap_l strobe_en_l done_l]
+ [code5 code4 code3 code2 code1 code0 half sense swap strobe_en done_d] trim_to_analog
.ends receiver

.model sar_fsm_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_fsm.vvp"]
.model trim_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
