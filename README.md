# cenboost

cenboost is an on-chip Dickson charge pump for the standby rail of a SKY130 microcontroller.
From the 1.8 V core supply (1.62 to 1.98 V, 0 to 70 C) and one 250 kHz clock it makes a rail
of at least 4.0 V at 50 nA for the gates of 5 V analog switches and the nonvolatile-memory
bias, and a diode-stack clamp keeps that rail under 5.5 V. It carries the single-clock Dickson
pump of "Design Analysis of Dickson Charge Pump in 90nm Technology" (Singh, Kumar, Kaur) to
SKY130.

```
 clk --> cp_clkgen --phi1-----------------+-------------------------+
 en  -->  (NOR non-overlap, buffers)      |      phi2 --------------|-----------+
                                          |        |                |           |
 vdd --D0--> n1 --D1--> n2 --D2--> n3 --D3--> n4 --D4--> n5 --Dout--> vpump --Rf--> vout
             |          |          |          |          |             |   |          |
             C1 (phi1)  C2 (phi2)  C3 (phi1)  C4 (phi2)  C5 (phi1)  clamp  Cp (vdd)   Chold (vdd)

 D0 to D2     native 5 V NMOS, gate on the anode, body on the substrate
 D3, D4, Dout 5 V PMOS, each in its own n-well switched to its higher terminal
 clamp        five 5 V PMOS diodes and a native leaker driving a shunt 5 V NMOS
```

## Results

Every figure below is from one run of `signoff run signoff/cenboost.toml` (the CI run, which
`make test` starts) on the schematic view: xschem leaf cells with estimated wire loads,
under hand-written SPICE. No layout exists yet, so no figure is from an extracted netlist,
and no figure is from a model. The load testbench runs 1.2 ms at 50 nA, and settled figures
are taken over the last 20 cycles. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V,
0 C) and fast (ff, 1.98 V, 70 C).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| boost_typical, output at 50 nA | at least 4.0 V | 4.92 V | typical | met |
| boost_corners, output at 50 nA | at least 4.0 V | 4.19 V | slow | met |
| vout_loaded, output at 50 nA and 1.62 V | at least 4.0 V | 4.19 V | slow | met |
| vout_loaded_mismatch, 10 samples | at least 4.0 V | 4.35 V | typical, 1.62 V, sample 5 | met |
| vout_unloaded at 1.98 V | at most 5.5 V | 5.33 V | slow | met |
| efficiency | at least 20 % | 25.1 % | typical | met |
| input_power | at most 2 uW | 0.98 uW | typical | met |
| ripple | at most 30 mV | 12.1 mV | fast | met |
| startup, t90 | at most 1000 us | 337 us | slow | met |
| junction_forward | at most 100 mV | 332 mV | typical | open |
| device_stress, least margin | at least 0 V | 0.19 V | slow, 1.98 V | met |
| clamp_settled, unloaded ripple (the project's own row) | at most 30 mV | 10.8 mV | fast, 1.98 V | met |
| efficiency_stretch | at least 35 % | 25.1 % | typical | missed (stretch) |
| model_agreement, logic_bench, flow rows | | not measured | | not built yet |

The same run prints figures that no row holds. At typical the clamp takes 19 nA and the
phases are 9 ns apart at the core's inputs. At fast with 1.98 V the clamp takes 76 nA. The
largest forward bias over the whole run, start-up included, is 471 mV at slow.

`junction_forward` is not met yet. Every junction over 100 mV is at Dout, whose well switch
is gated by Dout's own terminals and lags its anode at each phi1 edge. D3 and D4 stay at 53
to 96 mV in the same run. It stands in
`signoff/pending` with the reason and the attempts made, beside every part of the
specification that is not built yet.

## Blocks

| Block | Ports | View |
|---|---|---|
| cp_clkgen | clk en phi1 phi2 vdd vss | xschem, typed out by `scripts/typesch.py` from `cells/tables/cp_clkgen.json` |
| cp_stage_n | in out phi vss | xschem |
| cp_stage_p | in out phi vss | xschem |
| cp_outdiode | in vpump out vdd vss | xschem |
| cp_clamp | out vss | xschem, typed out by `scripts/typesch.py` from `cells/tables/cp_clamp.json` |
| cp_core | vdd phi1 phi2 vout vss | hand-written SPICE, `cells/cp_core.spice` |
| cenboost | vdd vss clk en vout | hand-written SPICE, `cells/cenboost.spice` |

cp_outdiode has the port vpump beside those of the plan, because the clamp sits on vpump,
between Dout and Rf.

## Use

    make sim     # the load testbench at typical; CORNER=slow or fast, BENCH=noload
    make test    # netlists from source, the unit tests, and signoff run on each configuration

The project needs the `signoff` command, which judges the design and is installed on the
project's machines. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failure is on the pending list, which is the state now. The other tools are
ngspice 45, xschem, the sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with numpy and
pytest. `.ci/run` installs the packages that a registry serves and stops if a tool of the
machine image is missing.

Leaf cells have testbenches of their own in `benches/cells`, run by
`make cellsim BENCH=clkgen CORNER=slow`.

## Changes for this kit

- Five stages, not four. Natives stop at n3, because n3 and above pass the native's 5.5 V
  body rating at 1.98 V without load, and the 5 V PMOS that replaces them drops 0.9 to 1.0 V
  at slow.
- The pump capacitors are one 0.68 pF MIM unit a stage, sized at slow, 1.62 V and 0 C for
  4.3 to 4.5 V and no stronger, because every surplus volt at typical is burnt in the clamp.
- Cp and Chold are returned to vdd, so no MIM sees more than its 5.0 V rating and vout
  follows the supply ramp.
- The clock generator uses 5 V devices, because the kit's 1.8 V devices are rated to 1.95 V.

## Documents

- `doc/ratings.rst`: the voltage ratings that the stress check applies, with their sources.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: design failures met, with cause and fix.
