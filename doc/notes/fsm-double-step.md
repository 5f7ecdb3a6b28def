# FSM stepped twice a clock in the receiver

The first trim run at tt (trim bench, receiver with stand-in analog blocks) raised done after seven clock cycles, with sense, strobe_en and the code never seen at the bridges. An event dump of the d_cosim ports showed the clock arriving as 0, x, 1 on each rising edge. The input adc_bridge had separate low and high thresholds, so the clock's real edge spent a few ps between them as unknown. Verilog counts both 0 to x and x to 1 as a posedge, so the FSM stepped twice for every clock edge and every intermediate state lasted only a few ps.

The input bridges now switch at a single threshold of vdd/2, and have 10 ps delays in place of the 1 ns default. The FSM then takes its 13 cycles and the DAC code, sense and strobe_en appear one bridge delay after each clock edge.
