* cenboost: control logic, clock generator, pump core and skip comparator

.subckt cenboost vdd vss clk en rst_n vout rdy reg
xclkgen clk pump_en phi1 phi2 sample_n vdd vss cp_clkgen
xcore vdd phi1 phi2 sample_n vout vss vpump cp_core
xskip vpump clk skip vdd vss cp_skip

* skip drives a flip-flop's input stage, whose crowbar current the bridge below would hide
xskip_load skip vdd vss cp_flop_input

* cp_ctrl, simulated by Icarus
actrl_in [clk rst_n en reg skip] [clk_d rst_n_d en_d reg_d skip_d] ctrl_in
actrl [clk_d rst_n_d en_d reg_d skip_d] [pump_en_d rdy_d] cp_ctrl_logic
actrl_out [pump_en_d rdy_d] [pump_en_q rdy_q] ctrl_out
rpump_en pump_en_q pump_en 7k
rrdy rdy_q rdy 7k

* pin loads and drive of a sky130hd flip-flop (dfrtp_1, typical Liberty): 2 fF a clock or
* data pin, 30 ps output edges and about 7 kohm, the slope of its delay against load
cclk_pin clk vss 2f
cen_pin en vss 2f
crst_pin rst_n vss 2f
creg_pin reg vss 2f

* one threshold at half the supply, since a band between two would hand Icarus
* an unknown clock whose edges count twice
.model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)
.model cp_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cp_ctrl.vvp"]
.ends cenboost
