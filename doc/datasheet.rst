cenboost datasheet
==================

cenboost is a Dickson charge pump for the standby rail of a SKY130 microcontroller. It runs
from the 1.8 V core supply and one 250 kHz clock and makes a rail of at least 4.0 V at 50 nA
for the gates of 5 V analog switches and the bias of the nonvolatile memory. A diode-stack
clamp keeps the rail under 5.5 V, the gate rating of those switches. The pump follows the
single-clock Dickson pump of "Design Analysis of Dickson Charge Pump in 90nm Technology"
(Singh, Kumar, Kaur), carried to SKY130 with the changes listed under "Changes for this
kit".

The IP contains five blocks. cp_ctrl synchronises the enable and the mode input and reports
when the rail is ready. cp_clkgen makes two non-overlapping phases from the clock, and a pulse
at each rise of the first that samples the output diode's anode into its n-well. cp_core
holds five pump stages, the output diode, the clamp, the filter resistor Rf and the hold
capacitor. cp_skip compares vpump, ahead of Rf, with a trip point under the clamp's knee once
a cycle, and in the regulated mode cp_ctrl skips the next cycle while vpump stands above it.

::

    clk   --+-------------------------> cp_clkgen --phi1, phi2, sample_n--> cp_core --+--> vout
            |                             ^ pump_en                                   | vpump
            +--> cp_ctrl --pump_en--------+                                           |
    en    ----->         <--skip-- cp_skip (sense stack, latch on clk's rise) <-------+
    reg   ----->         +--> rdy
    rst_n ----->

    vdd --D0--> n1 --D1--> n2 --D2--> n3 --D3--> n4 --D4--> n5 --Dout--> vpump --Rf--> vout
                |          |          |          |          |             |   |          |
                C1 (phi1)  C2 (phi2)  C3 (phi1)  C4 (phi2)  C5 (phi1)  clamp  Cp (vdd)   Chold (vdd)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - core supply, 1.62 to 1.98 V
   * - vss
     - ground
     - ground and substrate
   * - clk
     - input
     - 250 kHz clock, full swing on vdd
   * - en
     - input
     - pump request, active high, asynchronous to clk
   * - rst_n
     - input
     - reset, active low, asynchronous
   * - reg
     - input
     - mode, high for the regulated mode and low for the clamp mode, asynchronous to clk
   * - vout
     - output
     - boosted rail, 4.0 to 5.5 V at loads up to 50 nA
   * - rdy
     - output
     - rail ready, rises 256 clock cycles after the pump starts and falls 2 to 3 cycles after
       en falls

The pump starts at the falling clock edge that follows the second rising edge after en rises
(6 to 10 us at 250 kHz), and stops in the same way after en falls. rst_n low stops the pump
and clears rdy at once. reg is synchronised like en, so the mode changes 1.5 to 2.5 periods
after reg moves, and rdy does not change with it. In the regulated mode pump_en falls at the
falling edge after a rising edge at which cp_skip found vpump above its trip point, and a
skipped cycle never clears rdy. While pump_en is low phi1 stands high and phi2 low. The
README, section "Control logic", gives the full timing of cp_ctrl.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Nominal
     - Maximum
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Supply ramp from 0 V
     -
     - 10 us
     -
   * - Ambient temperature
     - 0 C
     - 27 C
     - 70 C
   * - Clock frequency
     -
     - 250 kHz
     -
   * - Load current on vout
     - 0
     -
     - 50 nA

The testbenches drive clk through 1 kohm with 5 ns edges, and en and rst_n through 10 kohm.
rdy is loaded with 2 fF.

Electrical characteristics
--------------------------

Every figure in this section comes from one run of ``signoff run signoff/cenboost.toml`` on
commit 1e91e56, the run that ``make test`` starts in CI. In that run cp_core is the netlist
that Magic extracts from its layout, with wiring capacitance, cp_clkgen is its xschem
schematic with estimated wire loads, and cp_ctrl is its SystemVerilog, co-simulated by
Icarus. No figure here is from the model. The corners are typical (tt, 1.8 V, 27 C), slow
(ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C). Settled figures are taken over the last 20
cycles of a 1.2 ms run. The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 14 14

   * - Parameter
     - Typical
     - Slow
     - Fast
     - Limit
     - Status
   * - Output at 50 nA
     - 5.056 V
     - 4.348 V
     - 4.816 V
     - at least 4.0 V
     - met
   * - Output at 50 nA and 1.62 V
     - 4.533 V
     - 4.348 V
     - 4.383 V
     - at least 4.0 V
     - met
   * - Output without load at 1.98 V
     - 5.283 V
     - 5.338 V
     - 5.205 V
     - at most 5.5 V
     - met
   * - Ripple at 50 nA, peak to peak
     - 6.6 mV
     - 4.4 mV
     - 17.9 mV
     - at most 30 mV
     - met
   * - Ripple without load at 1.98 V
     - 9.4 mV
     - 7.0 mV
     - 15.7 mV
     - at most 30 mV
     - met
   * - Input power at 50 nA, clock generator included
     - 1.197 uW
     - 0.801 uW
     - 2.122 uW
     - at most 2 uW at typical
     - met
   * - Efficiency at 50 nA
     - 21.1 %
     - 27.1 %
     - 11.4 %
     - at least 20 % at typical
     - met
   * - Efficiency at 50 nA, stretch goal
     - 21.1 %
     -
     -
     - at least 35 % at typical
     - missed
   * - Start-up, 90 % of the settled output after the supply ramp starts
     - 262 us
     - 354 us
     - 146 us
     - at most 1000 us at slow
     - met
   * - Least margin of any device to its rating, without load at 1.98 V
     - 0.146 V
     - 0.115 V
     - 0.215 V
     - at least 0 V
     - met
   * - Largest settled forward bias of a well or body junction
     - 72.7 mV
     - 53.7 mV
     - 42.3 mV
     - at most 100 mV
     - met
   * - Of which in D3's well
     - 68.5 mV
     - 53.7 mV
     - 42.3 mV
     -
     -
   * - Of which in D4's well
     - 72.7 mV
     - 43.1 mV
     - 34.7 mV
     -
     -
   * - Of which in Dout's well
     - 14.9 mV
     - 9.8 mV
     - 20.4 mV
     -
     -
   * - Dead time between the phases, mid-swing to mid-swing
     - 13 ns
     - 22 ns
     - 9 ns
     -
     -
   * - Sample pulse, fall after phi1's mid-swing
     - 3 ns
     - 5 ns
     - 2 ns
     -
     -
   * - Sample pulse, width
     - 37 ns
     - 62 ns
     - 26 ns
     -
     -
   * - Sample pulse, end after n5's peak
     - 19 ns
     - 34 ns
     - 13 ns
     - above 0 ns (the project's own row)
     - met

Each junction figure is the worst of one well. In the wells of D3 and D4 it is a junction
on the terminal that has just risen, at a phase's rising edge, and in Dout's well it is Dout's
source junction near n5's peak. The pulse figures are read to the nearest
nanosecond. Ten fixed-seed mismatch samples at typical and 1.62 V give an output at 50 nA of
4.523 to 4.545 V against the limit of at least 4.0 V, and a largest settled forward bias of
at most 66.4 mV. The efficiency is the power into the load over the power drawn from the
supply and the clock input. The device ratings and their sources are in
``doc/ratings.rst``.

The drawn core alone, driven by the schematic of cp_clkgen, gives 5.056 V at typical and
4.070 V with slow transistors and low capacitors at 1.62 V and 0 C, the crossing that sizes
the chain (``signoff run signoff/cp_core.toml`` on the same commit, extracted core). The
other crossings of the supply, temperature and passive ranges are tabled in
``doc/crossings.rst``.

Clock generator
---------------

cp_clkgen makes the two phases and the sample pulse that holds Dout's well.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Output
     - Function
   * - phi1
     - drives C1, C3 and C5, high while clk is low, rises through a 2.6 um PMOS
   * - phi2
     - drives C2 and C4, high while clk is high, rises through a 1.75 um PMOS
   * - sample_n
     - rests high and falls as phi1 rises, for a time set by a current-starved stage, into
       the series pair of cp_outdiode; low means n5 is being sampled into Dout's well

Its own testbench (``benches/cells/clkgen.sp``, run by ``scripts/cellsim`` on the
schematic) loads each phase with its pump units, their far plates grounded, and the wiring
of the extracted core (159 fF on phi1, 118 fF on phi2), and the sample line with its series
pair. Grounded far plates are the heaviest load the phases can see, so the edges there are
slower than in the whole circuit, where the pump nodes follow the phase until their diodes
conduct. The figures are from the tree of commit 1e91e56.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Dead time, mid-swing to mid-swing, narrower side
     - 40.0 ns
     - 76.1 ns
     - 24.8 ns
   * - Dead time, 10 % to 10 %
     - 8.2 ns
     - 21.4 ns
     - 3.3 ns
   * - Slowest phase rise, 10 to 90 %
     - 58.5 ns
     - 102.4 ns
     - 39.1 ns
   * - Slowest phase fall, 90 to 10 %
     - 15.6 ns
     - 23.1 ns
     - 12.0 ns
   * - Sample pulse, fall after phi1's mid-swing
     - 2.2 ns
     - 11.7 ns
     - 0.8 ns
   * - Sample pulse, width
     - 35.9 ns
     - 67.2 ns
     - 24.5 ns
   * - Power of the generator itself, beyond the phase loads
     - 0.131 uW
     - 0.099 uW
     - 0.203 uW

Ready and re-enable
-------------------

rdy is a count of 256 clock cycles, not a measurement of the rail. A re-enable from a
discharged rail is the longest wait, because there is no supply ramp to lift the rail.
The ``reenable`` testbench at slow drops en for 1 ms with the 50 nA load, which takes the
rail down to 1.3 mV, and raises it again. The rail reaches 4.0 V 411 us after en rises and
stands at 4.345 V when rdy rises 1030 us after en (same run as above, extracted core). With
slow transistors and low capacitors the rail reaches 4.0 V after 638 us and stands at
4.068 V when rdy rises (``signoff sim benches/crossings.toml reenable --corner
slow_passives_low`` on commit e524cc8, whose circuit is that of 1e91e56, extracted core).

Curves
------

The curves come from one run of ``make curves`` on commit bb0bfd5. Every point is the whole
circuit in ngspice with cp_core extracted and cp_clkgen as its schematic. Every dashed line
is the model, with its parameters taken from its own block runs at the same corner, supply
and load, as the model bench takes them. ``doc/curves.rst`` tables both.

.. image:: vout_vs_load.png

.. image:: efficiency_vs_load.png

The output stays at or above 4.348 V up to 50 nA at every corner. Beyond that the clamp
lets go, and at typical the output falls to 4.34 V at 100 nA and 2.27 V at 200 nA.
Efficiency peaks near 100 nA at typical (28.9 %), because the clamp takes the surplus
current at lighter loads.

.. image:: vout_vs_supply.png

At 50 nA the output rises from 4.533 V at 1.62 V to 5.139 V at 1.98 V at typical, from
4.348 to 5.190 V at slow and from 4.383 to 4.816 V at fast. At 1.98 V the clamp holds it.

.. image:: startup_slow.png

The start-up at slow, 1.62 V and 50 nA. The supply ramps in 10 us, reset is released at
12 us and the pump starts at 20 us. The rail reaches 90 % of its settled 4.348 V at 354 us.

Model
-----

The Python model in ``model/`` gives the loaded output, ripple and efficiency of a Dickson
pump from its stage count, supply, clock frequency, the capacitance of its nodes, its device
drops and its load. Each node's step comes from the charge balance of all the nodes over a
half cycle, so that the capacitance between two nodes of opposite phases counts against the
steps of both. Each drop is read from a DC sweep of its device at its own cathode bias, at the
current that ends its transfer. The output diode's current has a floor set by the load that
drains vpump while it conducts, and its well stands where the sample pulse left it, above n5
by the droop that the rest of the transfer brings. vpump's average lies under its level at
the end of the transfer by the sag of its waveform, and the ripple is that waveform through
the clamp's conductance, Rf and Chold. The input power is the current from vdd into the first
diode, the charge that each phase draws from its supply while it is up, and the clock
generator's own power. For ideal diodes and bottom plates of alpha C this reduces to the
efficiency formula eta = M / (N + 1 + alpha N^2 / (N + 1 - M)), with M = Vout / Vdd, which
the bench prints beside the model's own figure.

The ``model`` bench takes every parameter from block simulations at the same corner: the MIM
unit and Rf, the drop of each transfer device (cp_stage_n, cp_stage_p, and Dout's own device
with its well 0 to 1.5 V above its anode), the clamp's I-V, and cp_clkgen's switch
resistance, own power and sample pulse on the charge that its phases draw. The capacitance
between every pair of pump nodes and to each phase is measured on the transistors of the
extracted core, by AC analysis with the nodes held at the start, middle and end of the
model's own swing. It runs the whole circuit as transistors in the same bench, with an
ammeter in the clamp's supply, and prints the model's and the transistors' figures side by
side, down to the level and step of each node.

The figures below come from ``signoff sim signoff/cenboost.toml model --corner
typical,slow,fast`` on commit 8fb8ef2, with cp_core extracted and cp_clkgen as its schematic.
The row ``model_agreement`` holds the difference in output to 5 % at typical, and the sign-off
run gives the same figure. Slow and fast are printed only.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at 50 nA
     - Typical
     - Slow
     - Fast
   * - Output, model and transistors
     - 5.069 and 5.055 V
     - 4.362 and 4.348 V
     - 4.811 and 4.804 V
   * - Output difference
     - 0.27 %
     - 0.33 %
     - 0.13 %
   * - Ripple, model and transistors
     - 6.41 and 6.57 mV
     - 2.78 and 3.04 mV
     - 17.94 and 17.95 mV
   * - Efficiency, model and transistors
     - 21.37 and 21.13 %
     - 27.80 and 27.18 %
     - 11.35 and 11.26 %
   * - Efficiency difference
     - 1.1 %
     - 2.3 %
     - 0.8 %
   * - Input power, model and transistors
     - 1.186 and 1.196 uW
     - 0.784 and 0.800 uW
     - 2.119 and 2.133 uW
   * - Clamp current, model and transistors
     - 28.5 and 26.4 nA
     - 0.82 and 0.76 nA
     - 96.7 and 94.4 nA
   * - Efficiency formula, alpha
     - 45.8 %, 0.019
     - 43.9 %, 0.017
     - 39.5 %, 0.022

The transistors' ripple is taken over the last cycle of the run. Over the last 20 cycles it
is 4.33 mV at slow, where the rail is still settling, and the same as over one cycle at
typical and fast. Every node's level agrees within 11 mV at every corner, and the output
diode's drop within 14 mV. The clamp's current is the difference that is largest in
proportion (8 % at typical), because the clamp's curve is steep: the model's vpump stands
13 mV above the transistors'. The efficiency formula ignores the drops, the clamp's current,
the node strays and the clock generator, so it reads about four times the circuit's loss
less, and it is printed for reference only. The bench's own transistor run ties the enable of
cp_clkgen high through 10 kohm instead of driving it from cp_ctrl, so its output at fast is
11 mV under that of the sign-off run (4.816 V).

Taken with the extracted wiring alone, as the model took it before, the couplings leave the
output at 5.106, 4.623 and 4.905 V, 0.05 to 0.27 V high. The difference is the capacitance of
the transfer devices and their well switches between neighbouring nodes, which extraction of
capacitance alone leaves out, and the design notes give the runs that found it. Two passes of
the coupling measurement, each at the levels of the one before, leave the levels within 9 mV
of the pass before.

The curves of the section above carry the model's output and efficiency as dashed lines
beside the transistor points, at every corner. Over the 33 points of ``make curves`` on
commit bb0bfd5 the model's output lies within 1.1 % of the transistors' (worst at fast and
200 nA) and its efficiency within 4.4 % of theirs (worst at slow and 10 nA).

The planted fault ``pump_unit_half_width`` draws C3 at half its width. The model reads it
from the extracted core: ``c_pump_n3_ff`` falls from 849 to 429 fF and ``step_n3_model``
from 1.292 to 0.959 V at typical, and the model's output from 5.069 to 4.970 V (transistors
5.055 to 4.942 V). At slow the model's output falls from 4.362 to 4.117 V (transistors 4.348
to 4.105 V). These come from ``signoff sim signoff/cenboost.toml model --corner typical,slow``
on a copy of commit bb0bfd5 with the fault's patch applied.

Control logic
-------------

cp_ctrl is 56 sky130hd cells on a core of 1506 um². It runs through the kit's stock
OpenROAD flow (``flow/run.sh``), which is timed after routing at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate. The figures come from the same
sign-off run as the electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Result
     - Limit
   * - Failed checks of the self-checking testbench, reset test included
     - 0 of 2,211,787
     - 0
   * - Routing, DRC and antenna violations
     - 0
     - 0
   * - Worst setup slack, the 10 ns path from en to its first synchroniser flop, slow
     - 9.337 ns
     - at least 0
   * - Worst hold slack, fast
     - 0.167 ns
     - at least 0

Layout
------

.. image:: cp_core_layout.png

cp_core is 182 um by 158 um (28,823 um²). Every pump, Cp and Chold capacitor is the same
20 um MIM unit, in one 6 by 5 array with one orientation and a ring of dummy units on vss.
The PMOS stages D3 and D4 each have their own n-well with their well switches. Dout's n-well
holds Dout, the sampling switch and its three small devices, with the two 8 um series MIMs
side by side in one orientation above it and the 14 um well MIM beside it. Every well has a
substrate tap ring. The layout is drawn by ``layout/cp_core.tcl``, passes DRC and LVS in
``signoff run signoff/cp_core.toml`` and is plotted by ``make plot``.

Changes for this kit
--------------------

Device types
   The transfer devices are 5 V parts, because each blocks nearly twice the clock swing.
   D0 to D2 are native 5 V NMOS with the gate on the anode. D3, D4 and Dout are 5 V PMOS,
   because the native's body is the substrate and n3 and above would pass its 5.5 V body
   rating at 1.98 V without load. cp_clkgen uses 5 V devices as well, because the kit's
   1.8 V devices are rated to 1.95 V.

Well connections
   Each PMOS transfer device sits in its own n-well. The wells of D3 and D4 are switched to
   the higher of the device's two terminals by two cross-coupled 5 V PMOS of W = 10 um,
   whose gates are the other terminal. Those switches lag the rising node at each edge, by
   more the steeper the edge, so the output stages of cp_clkgen drive the rise of each phase
   through a small PMOS (W = 2.6 um for phi1, 1.75 um for phi2) and keep their falls fast.
   A switch gated by the device's own terminals cannot serve Dout, because it turns on only
   once Dout conducts. Dout's well is held at the peak of n5 instead. A PMOS switch (W = 2,
   L = 0.5) joins n5 to the well while the pulse ``sample_n`` of cp_clkgen is low, 26 to
   62 ns from each phi1 rise. The pulse reaches the switch's gate through two 8 um MIMs in
   series, so that neither sees more than half the gate's 6 V against the pulse line, and a
   long PMOS (W = 0.42, L = 4) with its gate on vpump holds the gate at the well between
   pulses. A 14 um MIM from the well to vdd holds the well over the cycle, and two
   diode-connected PMOS from vpump define the well and the gate at start-up. Nothing else
   can empty the well. The switch conducts both ways, so the well ends at n5's level when
   the pulse ends, and the pulse must outlast n5's peak (by 13 ns at fast). The clamp's five
   diode-connected PMOS each have their own well.

Stage count
   Five stages instead of the reference's four. At slow and 7 to 23 nA the 5 V PMOS drops
   0.81 to 0.87 V where the natives drop 0.26 to 0.49 V (the drops of the model run above).
   Four stages with a PMOS as D2 gave only 4.0 V at slow, with ideal phases and 2 pF a
   stage, in a scratch deck recorded in the design notes.

Capacitor sizing against MIM parasitics
   Each stage has one 0.82 pF MIM unit (20 um). It was sized on the extracted core for
   4.1 V with slow transistors and low capacitors at 1.62 V and 0 C, and no larger, because
   every surplus volt at typical is burnt in the clamp. With Dout's sampled well and the
   slower phase rise it gives 4.07 V there. The wiring of the drawn core
   adds 55 to 85 fF to each pump node, which cost 0.29 V at slow against the schematic's
   0.68 pF units. Cp (three units) and Chold (four units) are returned to vdd, and Rf is
   2 Mohm, which costs 0.1 V at 50 nA and keeps the ripple under 20 mV.

Voltage stress
   Returning Cp and Chold to vdd keeps every MIM within its 5.0 V rating, and vout follows
   the supply ramp so that no node is pulled below ground at start-up. The well MIM of Dout
   is returned to vdd too and sees at most 4.6 V. Every device terminal pair is checked
   against its rating over the whole unloaded run at 1.98 V, at every corner, and the least
   margin is 0.115 V at slow, on the clamp's shunt.

Limitations
-----------

During start-up the largest forward bias of a well junction is 464 to 509 mV, at Dout's
source or D4's drain in the first cycles after the pump starts, while the gate of the
sampling switch and the well are charged. The specification's limit applies to the settled
cycle, and that figure is printed without a row.

The stretch goal of 35 % efficiency is missed, at 21.1 %.

The standard cells of cp_ctrl are rated 1.95 V and run from the same supply of up to
1.98 V. This is an accepted exception, written down in ``doc/ratings.rst``.
