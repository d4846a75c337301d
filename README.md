# cenboost

cenboost is an on-chip Dickson charge pump for the standby rail of a SKY130 microcontroller.
From the 1.8 V core supply (1.62 to 1.98 V, 0 to 70 C) and one 250 kHz clock it makes a rail
of at least 4.0 V at 50 nA for the gates of 5 V analog switches and the nonvolatile-memory
bias, and a diode-stack clamp keeps that rail under 5.5 V. It carries the single-clock Dickson
pump of "Design Analysis of Dickson Charge Pump in 90nm Technology" (Singh, Kumar, Kaur) to
SKY130.

```
 clk ---+--------------------------------------> cp_clkgen --phi1, phi2, sample_n--> cp_core --+--> vout
        |                                           ^ pump_en                                  |
        +--> cp_ctrl --pump_en----------------------+                                          | vpump
 en  ------>  (synchronisers, run,  --rdy--> rdy                                               |
 reg ------>   skip on clk's fall)  <--skip-- cp_skip (sense path, latch on clk's rise) <-------+
 rst_n ---->                                    ^ clk

 vdd --D0--> n1 --D1--> n2 --D2--> n3 --D3--> n4 --D4--> n5 --Dout--> vpump --Rf--> vout
             |          |          |          |          |             |   |          |
             C1 (phi1)  C2 (phi2)  C3 (phi1)  C4 (phi2)  C5 (phi1)  clamp  Cp (vdd)   Chold (vdd)

 D0 to D2     native 5 V NMOS, gate on the anode, body on the substrate
 D3, D4       5 V PMOS, each in its own n-well switched to its higher terminal
 Dout         5 V PMOS, its n-well sampled from n5 by a pulse of cp_clkgen at each phi1 rise
 clamp        five 5 V PMOS diodes and a native leaker driving a shunt 5 V NMOS
```

## Results

Every figure below is from one run of `signoff run signoff/cenboost.toml` (the run that
`make test` starts in CI) on commit 1e91e56. That run simulates cp_core as extracted from its
layout by Magic, with wiring capacitance, cp_clkgen as its xschem schematic with estimated
wire loads, and cp_ctrl as its SystemVerilog in Icarus. No figure is from a model except the
model's own in `model_agreement`, which comes from the CI run of the same command on commit
3d56191, after the model changed. That run matched every other figure of the table, since
the circuit did not change. The schematic column comes from `signoff sim
signoff/cenboost.toml load noload --corner typical,slow,fast --schematic --samples 10` on
commit 1e91e56, at the same place, and is given only where it differs from the extracted figure
by more than 2 %. The leaves of cp_core carry no estimated wire loads there, since the
extracted core holds the drawn ones. The load testbench runs 1.2 ms at 50 nA, and settled
figures are taken over the last 20 cycles. Corners are typical (tt, 1.8 V, 27 C), slow (ss,
1.62 V, 0 C) and fast (ff, 1.98 V, 70 C). The datasheet, `doc/datasheet.rst`, gives every
figure at every corner.

| Row | Limit | Extracted core | Where | Schematic | Status |
|---|---|---|---|---|---|
| boost_typical, output at 50 nA | at least 4.0 V | 5.06 V | typical | | met |
| boost_corners, output at 50 nA | at least 4.0 V | 4.35 V | slow | 4.57 V | met |
| vout_loaded, output at 50 nA and 1.62 V | at least 4.0 V | 4.35 V | slow | 4.57 V | met |
| vout_loaded_mismatch, 10 samples | at least 4.0 V | 4.52 V | typical, 1.62 V, sample 9 | 4.68 V (sample 8) | met |
| vout_unloaded at 1.98 V | at most 5.5 V | 5.34 V | slow | | met |
| efficiency | at least 20 % | 21.1 % | typical | 22.8 % | met |
| input_power | at most 2 uW | 1.20 uW | typical | 1.12 uW | met |
| ripple | at most 30 mV | 17.9 mV | fast | 21.0 mV | met |
| startup, t90 | at most 1000 us | 354 us | slow | | met |
| junction_forward | at most 100 mV | 72.7 mV | typical, D4's well | 46.2 mV (112.9 mV at fast) | met |
| device_stress, least margin | at least 0 V | 0.115 V | slow, 1.98 V | 0.174 V | met |
| clamp_settled, unloaded ripple | at most 30 mV | 15.7 mV | fast, 1.98 V | 18.5 mV | met |
| model_agreement | at most 5 % | 0.27 % | typical | | met |
| logic_bench, failures | 0 | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| flow_setup_slack | at least 0 ns | 9.337 ns | slow | | met |
| flow_hold_slack | at least 0 ns | 0.167 ns | fast | | met |
| rdy_after_reenable, rail when rdy rises | at least 4.0 V | 4.34 V | slow | | met |
| sample_after_peak, the project's own row | at least 0 ns | 13 ns | fast | | met |
| efficiency_stretch | at least 35 % | 21.1 % | typical | 22.8 % | missed (stretch) |

The load testbench prints the settled forward bias of each well beside the worst.

| Well | Typical | Slow | Fast |
|---|---|---|---|
| D3 | 68.5 mV | 53.7 mV | 42.3 mV |
| D4 | 72.7 mV | 43.1 mV | 34.7 mV |
| Dout | 14.9 mV | 9.8 mV | 20.4 mV |

The start-up time counts from the start of the supply ramp. Reset is released at 12 us in
the testbenches, and the pump starts at 20 us, when cp_ctrl has passed en through. The same
run prints figures that no row holds. The phases are 13 ns apart at the core's inputs at
typical, 22 ns at slow and 9 ns at fast. The sample pulse falls 3, 5 and 2 ns after phi1's
mid-swing and lasts 37, 62 and 26 ns. The largest forward bias over the whole run, start-up
included, is 464 to 509 mV, at Dout's source or D4's drain in the first cycles after the pump
starts.

The schematic has no capacitance from the n-wells to the substrate. There the fast fall of
phi2 couples D4's well below n5 by 112.9 mV at fast, where the extracted core, whose wells
carry about 12 fF each to the substrate, gives 34.7 mV. The rows are judged on the extracted
core.

The drawn core alone, driven by the schematic of cp_clkgen, is judged by `signoff run
signoff/cp_core.toml`: 5.06 V at typical and 4.07 V with slow transistors and low capacitors
(ss, 1.62 V, 0 C), the crossing that sizes the chain. The crossings of the supply,
temperature and passive ranges were run once with `make crossings`, and `doc/crossings.rst`
holds their table.

## Layout

![cp_core layout](doc/cp_core_layout.png)

`layout/cp_core.tcl` draws cp_core in Magic from the kit's device generators, and
`make layout` writes `build/layout/cp_core.gds`. The cell is 211 um by 183 um
(38,445 um², from `signoff run signoff/cp_core.toml`). Every pump, Cp and Chold capacitor is
the same 20 um unit, in one 7 by 6 array with one orientation and a ring of dummy units on
vss. C1 to C5 fill the row nearest the transistors, five Cp units the next, two Cp and three
Chold units the row below, and three Chold units and two dummies the last. D3 and D4 each have
their own n-well with their two well switches, and Dout's n-well holds Dout with the sampling
switch and its three small devices. The two 8 um series MIMs sit side by side above Dout, and
the 14 um well MIM beside them. The five clamp diodes stand in the transistor row, each in its
own well, with the leaker and the shunt at the end of the chain, and every well has a
substrate tap ring. Rf is 21 high_po bars of 119.05 um east of the
array. vpump leaves the cell as a pin on met4 at its north edge, beside the clamp, for
cp_skip. The plot above is made by `make plot`.

## Blocks

| Block | Ports | View |
|---|---|---|
| cp_clkgen | clk en phi1 phi2 sample_n vdd vss | xschem, typed out by `scripts/typesch.py` from `cells/tables/cp_clkgen.json` |
| cp_stage_n | in out phi vss | xschem |
| cp_stage_p | in out phi vss | xschem |
| cp_outdiode | in vpump out sample_n vdd vss | xschem |
| cp_clamp | out vss | xschem, typed out by `scripts/typesch.py` from `cells/tables/cp_clamp.json` |
| cp_skip | vpump clk skip vdd vss | xschem, typed out by `scripts/typesch.py` from `cells/tables/cp_skip.json`, not drawn yet |
| cp_core | vdd phi1 phi2 sample_n vout vss vpump | hand-written SPICE, `cells/cp_core.spice`, drawn by `layout/cp_core.tcl` |
| cp_ctrl | clk rst_n en reg skip pump_en rdy | SystemVerilog, `rtl/cp_ctrl.sv` |
| cenboost | vdd vss clk en rst_n vout rdy reg | hand-written SPICE, `cells/cenboost.spice` |

`cells/cp_flop_input.spice` is the input stage of the sky130hd flip-flop that reads skip in
cp_ctrl, drawn as transistors in the testbenches so that its supply current counts. cp_skip
senses vpump through six narrow 5 V PMOS diodes (W = 0.5, L = 20) over a weak native leaker,
which hold their drop nearly flat from the cold slow corner to typical, so that its trip point
stands under the clamp's knee at every corner. A strobed latch decides at each rising edge of
clk whether the sense node has passed its threshold, and a set-reset latch holds skip, full
swing, until the next rising edge.

## Control logic

cp_ctrl passes the microcontroller's enable to the clock generator, gates it with cp_skip's
decision in the regulated mode, and tells the microcontroller when the rail is ready. en and
reg are each synchronised to clk by two flops. A registered run signal follows the
synchronised en on the falling edge of clk. pump_en is a flop on the falling edge too, set to
run and not skip, where skip counts only in the regulated mode, so pump_en changes only while
clk is low and the clock generator never cuts a phase short. rdy rises at the 256th rising
edge of clk after run rises, and only run and rst_n clear the count and rdy, so a skipped
cycle never clears rdy. rst_n clears every flop at once. The mode input is called regulate
inside the SystemVerilog, because reg is a keyword there, and the net reg of cenboost drives
it.

| Port | Direction | Function |
|---|---|---|
| clk | in | 250 kHz clock, the same that drives cp_clkgen and cp_skip |
| rst_n | in | asynchronous reset, active low |
| en | in | pump request, asynchronous to clk |
| reg (regulate) | in | mode, high for the regulated mode, asynchronous to clk |
| skip | in | cp_skip's decision, latched on the rising edge of clk and read on the falling edge |
| pump_en | out | enable of cp_clkgen, changes on the falling edge of clk |
| rdy | out | rail ready, changes on the rising edge of clk |

| Event | Response |
|---|---|
| en rises or falls | run follows at the falling edge after the second rising edge, 1.5 to 2.5 periods (6 to 10 us), and pump_en with it unless a skip holds it low |
| run rises | rdy rises 255.5 periods later (1.022 ms), whatever skip does |
| run falls | pump_en falls with it, and rdy falls at the next rising edge (2 us) |
| skip latched high at a rising edge, regulated mode | pump_en falls at the next falling edge (2 us later) and stays low one period for each skipped cycle, and rdy does not change |
| skip latched low again | pump_en rises at the next falling edge (2 us) |
| reg rises or falls | the mode changes at the falling edge after the second rising edge, 1.5 to 2.5 periods, and rdy does not change |
| rst_n falls | pump_en and rdy fall at once |

While pump_en is low, cp_clkgen holds phi1 high and phi2 low. A skipped cycle therefore
stretches a phi1-high half cycle, and pumping resumes with the usual phi1 fall and phi2 rise.

A slow transistor run shows that a count of 256 cycles is long enough. The `reenable`
testbench drops en for 1 ms at slow (ss, 1.62 V, 0 C) with the 50 nA load, which takes the
rail down to 1.3 mV, and raises it again. The rail then reaches 4.0 V 411 us after en rises
and stands at 4.34 V when rdy rises 1030 us after en, so the count has 2.5 times the time it
needs (the sign-off run on commit 1e91e56, extracted core). With slow transistors and low
capacitors, the weakest crossing, the rail reaches 4.0 V in 638 us and stands at 4.07 V when
rdy rises (`signoff sim benches/crossings.toml reenable --corner slow_passives_low` on commit
e524cc8, whose circuit is that of 1e91e56). The row `rdy_after_reenable` of
`signoff/cenboost.toml` holds the rail at rdy to 4.0 V or more at slow.

In the whole-circuit testbenches cp_ctrl runs as its SystemVerilog in Icarus, through
ngspice's d_cosim with one input and one output vector (`cells/cp_ctrl_cosim.sv`). The bridges
stand for sky130hd cells: one input threshold at half the supply, 2 fF on each input pin, and
outputs with 30 ps edges through 7 kohm, the output resistance of `sky130_fd_sc_hd__dfrtp_1`
(the slope of its delay against load in the typical Liberty). `make rtl` compiles it into
`build/rtl/cp_ctrl.vvp`. The self-checking testbench `benches/logic/cp_ctrl_tb.sv` runs as
the `logic` bench and counts every unknown output after reset as a failure. `flow/run.sh`
takes cp_ctrl through the stock OpenROAD flow on sky130hd with the slow and fast corners and
times the routed result at both with a 5 % derate, as the `flow` bench.

## Model

`model/` is a Python model of a Dickson pump. `model/dickson.py` gives the loaded output from
the Dickson load equation with N+1 drops, each at its own bias, and the load term I/(f C). The
steps of all the nodes come from one charge balance, so that the capacitance between nodes
of opposite phases counts against both. The output diode's drop is taken at the floor that
the load sets on its current and with its well where the sample pulse left it. The ripple
follows from the same half-period transfer through the output filter, and the efficiency from
the charge that each phase draws while it is up. `efficiency_formula` gives the textbook
efficiency with the stray-capacitance factor, eta = M / (N + 1 + alpha N^2 / (N + 1 - M)),
to which the power breakdown reduces for ideal diodes. The functions take the stage count,
supply, clock frequency, capacitances, drops and load as arguments, so they serve any Dickson
pump.

The `model` bench (`python3 -m model.bench`) takes the parameters from block simulations at
the corner that signoff runs: each transfer device's drop swept over current and cathode bias
(and Dout's over the height of its well), the clamp's I-V, Rf and the MIM unit, cp_clkgen's
switch resistance and own power on the charge that its phases draw, and the capacitance
between the pump nodes, measured by AC analysis on the extracted core's transistors at the
model's own levels. It runs the whole circuit as transistors in the same bench and prints the
difference in output as `err_pct`, which the row `model_agreement` holds to 5 % at typical.

| Figure at 50 nA | Typical | Slow | Fast |
|---|---|---|---|
| Output, model and transistors | 5.069 and 5.055 V | 4.362 and 4.348 V | 4.811 and 4.804 V |
| Output difference | 0.27 % | 0.33 % | 0.13 % |
| Ripple over one cycle, model and transistors | 6.41 and 6.57 mV | 2.78 and 3.04 mV | 17.94 and 17.95 mV |
| Efficiency, model and transistors | 21.37 and 21.13 % | 27.80 and 27.18 % | 11.35 and 11.26 % |
| Clamp current, model and transistors | 28.5 and 26.4 nA | 0.82 and 0.76 nA | 96.7 and 94.4 nA |

The figures come from `signoff sim signoff/cenboost.toml model --corner typical,slow,fast` on
commit 8fb8ef2, with cp_core extracted and cp_clkgen as its schematic. The bench's own
transistor run ties cp_clkgen's enable high instead of driving it from cp_ctrl, so its
transistor figures differ slightly from the sign-off rows (4.804 against 4.816 V at fast, for
example). Only typical is held by a row. The model once read 0.33 V high at slow, because the
extracted netlist holds no capacitance of the transfer devices and their well switches, and
the design notes give the cause and the fix. `make curves` draws the model beside the
transistors against load and supply at every corner, and over those 33 points its output
lies within 1.1 % of theirs. `tests/test_model.py` checks the model and the measurements
against known answers, among them four stages with 0.5 V drops at 1.8 V and no load, which
give 6.5 V, and six stages from 1.2 V to 7.36 V with alpha = 0.1, which give 55 %.

## Use

    make sim        # the load testbench at typical; CORNER=slow or fast, BENCH=noload
    make layout     # cp_core drawn by Magic into build/layout
    make rtl        # cp_ctrl compiled by Icarus for the whole-circuit testbenches
    make plot       # doc/cp_core_layout.png from that layout, through KLayout's Python module
    make crossings  # every leaf testbench and the whole circuit at the crossings, outside CI
    make curves     # the datasheet's sweeps into doc/curves.csv, doc/curves.rst and its plots, outside CI
    make test       # netlists, layout and cp_ctrl from source, the unit tests, and signoff run on each configuration

The model, logic and flow benches run on their own through signoff, for example
`signoff sim signoff/cenboost.toml model --corner slow`, `signoff sim signoff/cenboost.toml
logic` and `signoff sim signoff/cenboost.toml flow`.

The project needs the `signoff` command, which judges the design and is installed on the
project's machines. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failure is on the pending list. Both configurations end `SIGNOFF PASS` now, and
the pending list is empty. The other tools are
ngspice 45, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with numpy and
pytest. `make plot` also needs the klayout Python module, found through `$PYTHON_EXE`, and
`make curves` needs matplotlib. `.ci/run` installs the packages that a registry serves and stops if a tool of the
machine image is missing.

Leaf cells have testbenches of their own in `benches/cells`, run by
`make cellsim BENCH=clkgen CORNER=slow`.

## Changes for this kit

- Five stages, not four. Natives stop at n3, because n3 and above pass the native's 5.5 V
  body rating at 1.98 V without load, and the 5 V PMOS that replaces them drops 0.9 to 1.0 V
  at slow.
- The pump capacitors are one 0.82 pF MIM unit a stage (20 um), sized on the extracted core
  for 4.1 V with slow transistors and low capacitors at 1.62 V and 0 C, and no stronger,
  because every surplus volt at typical is burnt in the clamp mode. The wiring of the drawn
  core adds 55 to 85 fF to each pump node, which cost 0.29 V at slow against the schematic
  with 0.68 pF units (runs named in the design notes).
- Cp is seven units and Chold six, and Rf is 2.5 Mohm, which leaves 0.125 V at 50 nA. The
  three together set the ripple of the regulated mode's bursts, and the slow corner's
  settling and the core's output with low capacitors bound them.
- Cp and Chold are returned to vdd, so no MIM sees more than its 5.0 V rating and vout
  follows the supply ramp.
- The clock generator uses 5 V devices, because the kit's 1.8 V devices are rated to 1.95 V.
- Dout's well is held at the peak of its anode n5 by a PMOS switch that a pulse of cp_clkgen
  turns on after each phi1 rise, through two series MIMs, with a 14 um MIM from the well to
  vdd. Well switches gated by Dout's own terminals turn on only once Dout conducts, and left
  its source junction 0.18 to 0.36 V forward at each phi1 edge.
- The phases rise through small output PMOS (W = 2.6 um for phi1, 1.75 um for phi2), so that
  the cross-coupled well switches of D3 and D4 keep up with each rising edge. Their falls stay
  fast.
- While the pump waits (en low or a skipped cycle) phi1 stands high and phi2 low, so the
  wells of D3 and D4 stay at their higher terminals and pumping resumes with the same edges
  as in continuous pumping.

## Documents

- `doc/datasheet.rst`: the datasheet, with pins, operating conditions, electrical
  characteristics, curves and the changes made for this kit.
- `doc/curves.rst`: the figures behind the datasheet's curves, from one run of `make curves`.
- `doc/ratings.rst`: the voltage ratings that the stress check applies, with their sources.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: every block at the crossings of the ranges, from one run of `make crossings`.
