* cenboost: clock generator and pump core

.subckt cenboost vdd vss clk en vout
xclkgen clk en phi1 phi2 vdd vss cp_clkgen
xcore vdd phi1 phi2 vout vss cp_core
.ends cenboost
