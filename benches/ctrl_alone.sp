cp_ctrl as built, alone, in the state that a load testbench run settles in

* benches/load.py puts the run's clock source above this, replays the run's skip from its last
* 60 us as vskip, and sets every flop to its settled value with .ic lines: en, run and rdy
* high, the count at its end, regulate as the mode has it, pump_en and the skip count as the run
* left them. The operating point has clk low.
vsup vdd 0 {vdd}
vrst rst_n 0 {vdd}
ven en 0 {vdd}
vreg reg 0 {regulated*vdd}
xctrl clk rst_n en reg skip pump_en rdy vdd 0 cp_ctrl
* pump_en drives four gates of cp_clkgen (5 V devices, W 0.42 L 0.5, about 3 fF) and their wiring
cpump_en pump_en 0 4f
* rdy drives the integrator's pin, as in the load testbench
crdy rdy 0 2f

.save v(vdd) v(clk_source) i(vsup) i(vclk) v(rdy) v(pump_en)

* at ngspice's default tolerance a flop of this extracted logic can flip within one long step
.option reltol=1e-4

.control
* eight periods measured, after the first skips have settled
tran 2n 60u 0 1u
* the window, printed for benches/load.py, which compares the whole run's last periods of that length
let alone_from = 28u
let alone_to = time[length(time)-1]
print alone_from alone_to
let p_ctrl = -v(vdd)*i(vsup) - v(clk_source)*i(vclk)
meas tran pctrl avg p_ctrl from=$&alone_from to=$&alone_to
let ctrl_nw = 1e9*pctrl
print ctrl_nw
* the outputs, against the whole run's
meas tran pump_en_avg avg v(pump_en) from=$&alone_from to=$&alone_to
meas tran rdy_low min v(rdy) from=0 to=$&alone_to
.endc
