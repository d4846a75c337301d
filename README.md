# cenboost

cenboost is an on-chip Dickson charge pump for the standby rail of a SKY130 microcontroller.
From the 1.8 V core supply (1.62 to 1.98 V, 0 to 70 C) and one 250 kHz clock it makes a rail
of at least 4.0 V at 50 nA for the gates of 5 V analog switches and the nonvolatile-memory
bias, and a diode-stack clamp keeps that rail under 5.5 V at the typical, slow and fast
corners. It carries the single-clock Dickson
pump of "Design Analysis of Dickson Charge Pump in 90nm Technology" (Singh, Kumar, Kaur) to
SKY130.

```
 clk ---+--------------------------------------> cp_clkgen --phi1, phi2, sample_n--> cp_core --+--> vout
        |                                           ^ pump_en                                  |
        +--> cp_ctrl --pump_en----------------------+                                          | vpump
 en  ------>  (synchronisers, run,  --rdy--> rdy                                               |
 reg ------>   skip on clk's fall,  <--skip-- cp_skip (sense path, latch on clk's rise) <-------+
 rst_n ---->   two skips at most)               ^ clk

 vdd --D0--> n1 --D1--> n2 --D2--> n3 --D3--> n4 --D4--> n5 --Dout--> vpump --Rf--> vout
             |          |          |          |          |             |   |          |
             C1 (phi1)  C2 (phi2)  C3 (phi1)  C4 (phi2)  C5 (phi1)  clamp  Cp (vdd)   Chold (vdd)

 D0 to D2     native 5 V NMOS, gate on the anode, body on the substrate
 D3, D4       5 V PMOS, each in its own n-well switched to its higher terminal
 Dout         5 V PMOS, its n-well sampled from n5 by a pulse of cp_clkgen at each phi1 rise
              and held within two diode drops of vpump when the pump stops
 clamp        five 5 V PMOS diodes and a native leaker driving a shunt 5 V NMOS
```

## Results

cenboost has two modes, chosen by the input reg. In the clamp mode (reg low) the pump runs
every cycle and the clamp burns the surplus, as the specification asks. In the regulated mode
(reg high) cp_skip and cp_ctrl skip whole cycles, two at most in a row, while vpump stands
above a trip point under the clamp's knee. That mode goes beyond the specification and still
misses its ripple and its own efficiency row.

Every figure below comes from `signoff run signoff/cenboost.toml` (the clamp mode) and
`signoff run signoff/cenboost.toml -D mode=regulated` in the clean-clone CI run on commit
11dcadd, the two runs that `make test` starts in CI. They simulate cp_core as extracted from its layout by Magic, with
wiring capacitance, cp_clkgen and cp_skip as their xschem schematics with estimated wire
loads (and, for cp_skip's sense diodes, estimated n-wells), and cp_ctrl as its SystemVerilog
in Icarus, its own supply from the stock flow's layout, extracted, in a run of its own. No
figure is from a model except the
model's own in `model_agreement`. The load testbench runs 1.2 ms at 50 nA, and settled
figures are taken over the last 20 cycles. Corners are typical (tt, 1.8 V, 27 C), slow (ss,
1.62 V, 0 C) and fast (ff, 1.98 V, 70 C). The datasheet, `doc/datasheet.rst`, gives every
figure at every corner.

| Row | Limit | Clamp mode | Where | Regulated mode | Where, status |
|---|---|---|---|---|---|
| boost_typical, output at 50 nA | at least 4.0 V | 5.03 V | typical | 4.65 V | typical, met |
| boost_corners, output at 50 nA | at least 4.0 V | 4.29 V | slow | 4.29 V | slow, met |
| vout_loaded, output at 50 nA and 1.62 V | at least 4.0 V | 4.29 V | slow | 4.29 V | slow, met |
| vout_loaded_mismatch, 10 samples | at least 4.0 V | 4.48 V | typical, 1.62 V, sample 9 | 4.48 V | typical, 1.62 V, sample 9, met |
| vout_unloaded at 1.98 V | at most 5.5 V | 5.34 V | slow | 5.28 V | slow, met |
| efficiency | at least 20 % | 20.5 % | typical | 20.7 % | typical, met |
| input_power | at most 2 uW | 1.23 uW | typical | 1.12 uW | typical, met |
| ripple | at most 30 mV | 14.2 mV | slow | 49.6 mV (44.5 mV at fast) | typical, missed |
| startup, t90 | at most 1000 us | 537 us | slow | 537 us | slow, met |
| junction_forward, transfer devices, output diode and clamp in cp_core | at most 100 mV | 72.9 mV | typical, D4's well | 72.1 mV | typical, D4's well, met |
| device_stress, least margin | at least 0 V | 0.142 V | slow, 1.98 V | 0.162 V | slow, 1.98 V, met |
| clamp_settled, unloaded ripple | at most 30 mV | 4.2 mV | fast, 1.98 V | 13.8 mV | fast, 1.98 V, met |
| model_agreement | at most 5 % | 0.16 % | typical | 0.16 % | typical, met |
| logic_bench, failures | 0 | 0 | | 0 | met |
| flow_violations | 0 | 0 | | 0 | met |
| flow_setup_slack | at least 0 ns | 7.409 ns | slow | 7.409 ns | slow, met |
| flow_hold_slack | at least 0 ns | 0.186 ns | fast | 0.186 ns | fast, met |
| rdy_after_reenable, rail when rdy rises | at least 4.0 V | 4.25 V | slow | 4.25 V | slow, met |
| sample_after_peak, the project's own row | at least 0 ns | 16 ns | fast | 15 ns | fast, met |
| stress_while_disabled, the clamp mode's own | at least 0 V | 0.413 V | typical | | |
| logic_power, the clamp mode's own, cp_ctrl settled | at most 20 nW | 11.0 nW | typical | | |
| efficiency_stretch | at least 35 % | 20.5 % | typical | 20.7 % | typical, missed (stretch) |
| efficiency_regulated, the regulated mode's own | at least 30 % | | | 20.7 % | typical, missed |
| rdy_after_reenable_typical, the regulated mode's own | at least 4.0 V | | | 4.66 V | typical, met |
| loadstep_floor, 50 to 5 nA and back | at least 4.0 V | | | 4.40 V | fast, met |
| loadstep_ceiling | at most 5.5 V | | | 5.07 V | typical, met |
| loadstep_settled | at most 30 mV | | | 5.9 mV | typical, met |
| loadstep_junction | at most 100 mV | | | 72.7 mV | typical, met |
| skip_before_fall, cp_skip's latch | at most 1000 ns | | | 4 ns | typical, met |

The clamp mode meets every row of the specification except the stretch row, and
`signoff run` ends `SIGNOFF PASS` there. The regulated mode misses the rows marked so, which
stand on the pending list with their attempts, and its run ends `SIGNOFF OPEN`. The input power
and efficiency count cp_ctrl as built: it draws 11.0, 6.6 and 40.7 nW at typical, slow and
fast in the clamp mode, where its clock gates stay shut once rdy has risen, and 127, 83 and
240 nW in the regulated mode, where the first gate opens at every period. The
`disabled` testbench holds en low from 600 us to 2.2 ms with the 50 nA load and judges every
device's voltage against its rating (0.413, 1.133 and 0.513 V of margin at typical, slow and
fast).

The load testbench prints the settled forward bias of each well of cp_core beside the worst.

| Well | Typical | Slow | Fast |
|---|---|---|---|
| D3 | 68.3 mV | 53.0 mV | 42.6 mV |
| D4 | 72.9 mV | 43.6 mV | 33.6 mV |
| Dout | 17.4 mV | 10.3 mV | 27.0 mV |

Those are the clamp mode's. The start-up time counts from the start of the supply ramp.
Reset is released at 12 us in the testbenches, and the pump starts at 20 us, when cp_ctrl has
passed en through. The phases are 13 ns apart at the core's inputs at typical, 22 ns at slow
and 8 ns at fast. The sample pulse falls 2, 4 and 2 ns after phi1's mid-swing and lasts 38, 64
and 26 ns. The largest forward bias of those junctions over the whole run, start-up included,
is 349 to 429 mV, in the first cycles after the pump starts.

The drawn core alone, driven by the schematic of cp_clkgen, is judged by `signoff run
signoff/cp_core.toml`: 5.035 V at typical and 4.027 V with slow transistors
and low capacitors (ss, 1.62 V, 0 C), the crossing that sizes the chain. The crossings of the
supply, temperature and passive ranges were run once with `make crossings`, and
`doc/crossings.rst` holds their table.

### Running it

    make sim    # the load testbench at typical in the clamp mode; CORNER=slow, BENCH=noload, MODE=regulated
    make test   # everything from source, the unit tests, and signoff run on each configuration and mode

`make sim` builds the netlists, the layout and cp_ctrl, then runs one whole-circuit
simulation and prints its figures and the rows that it holds, in about two minutes on 8
cores. `make test` is what CI runs: it builds everything, runs the unit tests, and runs
`signoff run` on `signoff/cenboost.toml` in both modes and on `signoff/cp_core.toml`, each
ending with its verdict line, in about 39 minutes on 8 cores (2324 s in the clean-clone CI
run on commit 11dcadd, where the flow also builds cp_ctrl and the load testbench's power run
of cp_ctrl keeps reltol at 1e-4). `.ci/run` installs the
packages that a registry serves before it calls `make test`.

### Not done yet

- cp_clkgen and cp_skip have no layout, and there is no top-level layout or LVS of
  cenboost. Both blocks are simulated as schematics with estimated wire loads, and cp_skip
  with an estimated 5 fF n-well on each node of its sense stack.
- cp_core's DRC runs without the antenna and density rules, as the sign-off run notes.
- The regulated mode misses its ripple (49.6 mV) and its own efficiency row (20.7 %), which
  stand on `signoff/pending` with their attempts. Its clamp takes 12 nA at typical below its
  knee, because the sharp clamp was withdrawn, and cp_skip's stack lags vpump's fall by
  several cycles (design notes).
- cp_ctrl's own power comes from a run of eight periods started in the settled state, not
  from the whole run, because the extracted logic inside the whole circuit ran at a fourteenth
  of the usual pace, and alone over 1.2 ms it took 12 minutes and needed tighter tolerances
  than ngspice's defaults to count correctly at 1.62 V.
- The load testbench does not print the clamp's current, because a deck cannot name the
  extracted core's devices. The model bench prints it from its own transistor runs, with an
  ammeter in the clamp's supply, in both modes.
- After a pause of en the first sample pulses leave the switch's gate above Dout's well, as at
  start-up: with en low for 1 ms under the 50 nA load and raised again, the source junction of
  the long PMOS between that gate and the well (M3 of cp_outdiode) is forward-biased by 680 mV
  at slow and 420 mV at fast, 12 us after en rises (a copy of the `reenable` testbench that
  also saves cp_core's nets, read by `python3 benches/devices.py junction --settled-us 1200`,
  on commit 1e32e06, extracted core). No row judges it (design review finding 39).
- The junction figures are those of the transfer devices, the output diode and the clamp in
  cp_core. The internal nodes of cp_clkgen's dead-time stages and sample-pulse timer pass the
  rails at each edge, forward-biasing their own junctions, and no row judges them: the drains
  of MN1S and MN2S fall up to 600 mV below ground and the drain of MPSR rises up to 330 mV
  above vdd, and the drain of MP2C rises up to 286 mV above vdd as en falls (the `noload`
  runs at 1.98 V and the `disabled` runs of the clean-clone CI on commit 1e32e06, read by
  `python3 benches/devices.py junction --under xdut.xclkgen.`; cp_clkgen as its schematic).
- At the skewed sf corner (slow NMOS, fast PMOS), 1.98 V and no load, the unloaded rail was
  seen to exceed 5.5 V: 5.887 V at 0 C and 5.543 V at 70 C (`signoff sim benches/skewed.toml
  noload --corner sf_cold_1v98,sf_hot_1v98` on commit 77b3b72, extracted core), 0.400 and
  0.068 V over the 5.5 V source-body rating of the clamp's shunt NMOS. The specification
  binds the typical, slow and fast corners, where the rail holds.
- With en low and the rail emptied, the top clamp diode's drain junction conducts by up to
  611 mV (the `disabled` testbench, read by the junction check), which no row judges and
  which stands on the pending list.
- CI meets the project's target of 20 minutes only narrowly or not at all (1242 s for
  `make test` on commit b105b68), because the regulated variant repeats every locked row,
  its ten mismatch samples included, and the three configurations already share the cores.

## Layout

![cp_core layout](doc/cp_core_layout.png)

`layout/cp_core.tcl` draws cp_core in Magic from the kit's device generators, and
`make layout` writes `build/layout/cp_core.gds`. The cell is 209.7 um by 183.3 um
(38,445 um², from `signoff run signoff/cp_core.toml`). Every pump, Cp and Chold capacitor is
the same 20 um unit, in one 7 by 6 array with one orientation and a ring of dummy units on
vss. C1 to C5 fill the row nearest the transistors, five Cp units the next, two Cp and three
Chold units the row below, and three Chold units and two dummies the last. D3 and D4 each have
their own n-well with their two well switches, and Dout's n-well holds Dout with the sampling
switch, its three small devices and the two diodes that hold the well near vpump when the pump
stops. The two 8 um series MIMs sit side by side above Dout, and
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
senses vpump through six 5 V PMOS diodes (W = 0.5, L = 4) over a weak native leaker, whose
drops spread little over the corners, so that its trip point stands under the clamp's knee at
every corner. The diodes are short because each sits in its own n-well, whose capacitance the
leaker alone must move when vpump falls. A strobed latch decides at each rising edge of
clk whether the sense node has passed its threshold, and a set-reset latch holds skip, full
swing, until the next rising edge.

## Control logic

cp_ctrl passes the microcontroller's enable to the clock generator, gates it with cp_skip's
decision in the regulated mode, and tells the microcontroller when the rail is ready. en and
reg are each synchronised to clk by two flops. A registered run signal follows the
synchronised en on the falling edge of clk. pump_en is a flop on the falling edge too, set to
run and not skip, where skip counts only in the regulated mode and for at most two falling
edges in a row (MAX_SKIPS), so pump_en changes only while clk is low and the clock generator
never cuts a phase short. The limit keeps the rail from falling more than two cycles' droop
between two samples of Dout's well. rdy rises at the 256th rising
edge of clk after run rises, and only run and rst_n clear the count and rdy, so a skipped
cycle never clears rdy. rst_n clears every flop at once. The mode input is called regulate
inside the SystemVerilog, because reg is a keyword there, and the net reg of cenboost drives
it.

Every flop runs on a gated clock, so that the settled logic draws almost nothing. The first
gate, the kit's latch-based `sky130_fd_sc_hd__dlclkp_1`, is the only cell on clk. It passes a
high phase of clk when the low phase before it ended with work to do: en or reg differs from
its first synchroniser flop, a synchroniser or run has yet to follow, the regulator may hold the
pump off, the skip count is not zero, or the ready count runs or is to be cleared. Behind it,
the synchronisers with run, and the ready count with rdy, have gates of their own, so that the
regulated mode, which opens the first gate at every period, clocks only pump_en and the skip
count and two gate latches. en and reg reach the first gate's latch with no flop between, so a
change as it closes can leave a short clock pulse. The gate's enable is then low from every
other source, and every flop but the first synchroniser stages already holds its next value,
which the logic bench checks ahead of every rising edge. The clock trees are built of clkbuf_1
without latency balancing.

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
| skip latched high at a rising edge, regulated mode | pump_en falls at the next falling edge (2 us later) and stays low one period for each skipped cycle, two at most, and rdy does not change |
| skip latched high at three rising edges in a row | pump_en rises at the third falling edge for one period whatever skip says, so a skip held high pumps one cycle in three |
| skip latched low again | pump_en rises at the next falling edge (2 us) |
| reg rises or falls | the mode changes at the falling edge after the second rising edge, 1.5 to 2.5 periods, and rdy does not change |
| rst_n falls | pump_en and rdy fall at once |

While pump_en is low, cp_clkgen holds phi1 high and phi2 low. A skipped cycle therefore
stretches a phi1-high half cycle, and pumping resumes with the usual phi1 fall and phi2 rise.

A slow transistor run shows that a count of 256 cycles is long enough. The `reenable`
testbench drops en for 1 ms at slow (ss, 1.62 V, 0 C) with the 50 nA load, which takes the
rail down to 0.86 V, and raises it again. The rail then reaches 4.0 V 644 us after en rises
and stands at 4.25 V when rdy rises 1030 us after en (the sign-off run on commit b105b68,
extracted core). With slow transistors and low capacitors, the weakest crossing, the rail
reaches 4.0 V only in 1106 us and stands at 3.979 V when rdy rises (`signoff sim
benches/crossings.toml reenable --corner slow_passives_low` on the same commit), so rdy comes
76 us early there. The larger Cp and Chold cost that margin, and the case stands on the
pending list. The row `rdy_after_reenable` of `signoff/cenboost.toml` holds the rail at rdy to
4.0 V or more at slow, and the regulated mode adds the same row at typical.

In the whole-circuit testbenches cp_ctrl runs as its SystemVerilog in Icarus, through
ngspice's d_cosim with one input and one output vector (`cells/cp_ctrl_cosim.sv`). The bridges
stand for sky130hd cells: one input threshold at half the supply, 2 fF on each input pin, and
outputs with 30 ps edges through 7 kohm, the output resistance of `sky130_fd_sc_hd__dfrtp_1`
(the slope of its delay against load in the typical Liberty). `make rtl` compiles it into
`build/rtl/cp_ctrl.vvp`. The bridges draw no current, so the load testbench (`benches/load.py`)
adds a second run: cp_ctrl as built, alone, on the same clock source and with skip replayed from
the first run, started from initial conditions that put every flop at its settled value, and
measured over eight periods. Its power, `ctrl_nw`, is added to the input power and the
efficiency. `make ctrl` takes cp_ctrl through the stock flow into `build/ctrl/`, draws its pin
shapes on their metal (`scripts/ctrlpins.py`) so that the extraction finds the ports, and types
the flow's gates out as the SPICE netlist that the layout is matched to (`scripts/ctrlnet.py`).
signoff extracts that layout with the other cells. The self-checking testbench
`benches/logic/cp_ctrl_tb.sv` runs as the `logic` bench and counts every unknown output after
reset as a failure. `flow/run.sh` takes cp_ctrl through the stock OpenROAD flow on sky130hd
with the slow and fast corners and times the routed result at both with a 5 % derate, as the
`flow` bench.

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
| Output, model and transistors | 5.043 and 5.035 V | 4.332 and 4.289 V | 4.791 and 4.783 V |
| Output difference | 0.16 % | 1.01 % | 0.17 % |
| Ripple over one cycle, model and transistors | 1.52 and 1.66 mV | 0.64 and 1.10 mV | 4.45 and 4.59 mV |
| Efficiency, model and transistors | 21.12 and 20.89 % | 27.37 and 26.17 % | 11.24 and 11.14 % |
| Clamp current, model and transistors | 28.4 and 26.7 nA | 0.75 and 0.63 nA | 97.0 and 95.4 nA |
| Regulated mode: output, model and transistors | 4.646 and 4.652 V | 4.332 and 4.286 V | 4.415 and 4.426 V |
| Regulated mode: efficiency, model and transistors | 25.92 and 24.28 % | 26.95 and 25.95 % | 16.15 and 14.88 % |
| Regulated mode: clamp current, model and transistors | 11.9 and 11.9 nA | 0.74 and 0.63 nA | 43.6 and 45.0 nA |

The figures come from `signoff sim signoff/cenboost.toml model --corner typical,slow,fast`
on commit b105b68, with `-D mode=regulated` for the regulated lines, with cp_core extracted
and cp_clkgen and cp_skip as schematics. The bench's own transistor runs tie cp_clkgen's
enable high (clamp mode) or drive it from cp_ctrl with reg held high (regulated mode), so its
transistor figures differ slightly from the sign-off rows (5.035 V against the sign-off run's
5.035 V at typical, 4.783 against 4.793 V at fast). Only typical is held by a row. At slow the
transistors' rail still rises over the settled window, which the model does not follow, and
in the regulated mode at slow cp_skip reports skip for milliseconds after the supply ramp,
which the model does not follow either (datasheet, section "Model"). In the regulated mode
the model holds vpump at cp_skip's trip point and runs the pump at full rate for the share of
cycles that the load, cp_skip's sense path and the clamp's current need, with the clock
generator's power at that share and cp_skip's own supply every cycle. The model once read
0.33 V high at slow, because the extracted netlist holds no capacitance of the transfer
devices and their well switches, and the design notes give the cause and the fix. `make
curves` draws the model beside the transistors against load and supply at every corner.
`tests/test_model.py` checks the model and the measurements
against known answers, among them four stages with 0.5 V drops at 1.8 V and no load, which
give 6.5 V, and six stages from 1.2 V to 7.36 V with alpha = 0.1, which give 55 %.

## Use

    make sim        # the load testbench at typical; CORNER=slow or fast, BENCH=noload, MODE=regulated
    make layout     # cp_core drawn by Magic into build/layout
    make rtl        # cp_ctrl compiled by Icarus for the whole-circuit testbenches
    make ctrl       # cp_ctrl as built by the stock flow, for the load testbench's power run
    make plot       # doc/cp_core_layout.png from that layout, through KLayout's Python module
    make crossings  # every leaf testbench and the whole circuit at the crossings, outside CI
    make curves     # the datasheet's sweeps into doc/curves.csv, doc/curves.rst and its plots, outside CI
    make test       # netlists, layout and cp_ctrl from source, the unit tests, and signoff run on each configuration and mode

The model, logic and flow benches run on their own through signoff, for example
`signoff sim signoff/cenboost.toml model --corner slow`, `signoff sim signoff/cenboost.toml
logic` and `signoff sim signoff/cenboost.toml flow`.

The project needs the `signoff` command, which judges the design and is installed on the
project's machines. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failure is on the pending list. `signoff/cenboost.toml` in the clamp mode and
`signoff/cp_core.toml` end `SIGNOFF PASS`, and the regulated mode ends `SIGNOFF OPEN` with its
missed rows on `signoff/pending`. The other tools are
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
