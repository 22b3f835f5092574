.subckt mustra_top VDD VSS CLK RST_N HIT IREF VSTART READY CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* the channel's analogue part, fed from the pins
xchannel VDD VSS IREF VSTART CHG DIS RSTC_B COMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 mustra_channel

* wire estimates
Ccomp COMP VSS 5f ; comparator output route to the logic

* logic from its rtl
* every bridge decides at vdd/2 exactly, because an unknown band clocks the rtl twice on one edge
* adc_bridge and d_cosim have no load parameter, so their analogue load is the net's own capacitance
aadc [CLK RST_N HIT COMP] [d_clk d_rst_n d_hit d_comp] mustra_adc
actrl [d_clk d_rst_n d_hit d_comp] [d_chg d_dis d_rstc_b d_ready d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] null mustra_logic
adac [d_chg d_dis d_rstc_b d_ready d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [CHG DIS RSTC_B READY CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] mustra_dac

.model mustra_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model mustra_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/mustra_ctrl_cosim.vvp"] delay=1e-12)
.model mustra_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2e-15 t_rise=50e-12 t_fall=50e-12)

.ends
