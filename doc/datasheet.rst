cenboost datasheet
==================

cenboost is a Dickson charge pump for the standby rail of a SKY130 microcontroller. It runs
from the 1.8 V core supply and one 250 kHz clock and makes a rail of at least 4.0 V at 50 nA
for the gates of 5 V analog switches and the bias of the nonvolatile memory. A diode-stack
clamp keeps the rail under 5.5 V, the gate rating of those switches. The pump follows the
single-clock Dickson pump of "Design Analysis of Dickson Charge Pump in 90nm Technology"
(Singh, Kumar, Kaur), carried to SKY130 with the changes listed under "Changes for this
kit".

The IP contains four blocks. cp_ctrl synchronises the enable and reports when the rail is
ready. cp_clkgen makes two non-overlapping phases from the clock. cp_core holds five pump
stages, the output diode, the clamp, the filter resistor Rf and the hold capacitor.

::

    clk   --+----------------------> cp_clkgen --phi1, phi2--> cp_core ---> vout
            |                          ^
            +--> cp_ctrl --pump_en-----+
    en    ----->         |
    rst_n ----->         +--> rdy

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
   * - vout
     - output
     - boosted rail, 4.0 to 5.5 V at loads up to 50 nA
   * - rdy
     - output
     - rail ready, rises 256 clock cycles after the pump starts and falls 2 to 3 cycles after
       en falls

The pump starts at the falling clock edge that follows the second rising edge after en rises
(6 to 10 us at 250 kHz), and stops in the same way after en falls. rst_n low stops the pump
and clears rdy at once. The README, section "Control logic", gives the full timing of
cp_ctrl.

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
commit 6b7a98c, the run that ``make test`` starts in CI. In that run cp_core is the netlist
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
     - 5.065 V
     - 4.382 V
     - 4.838 V
     - at least 4.0 V
     - met
   * - Output at 50 nA and 1.62 V
     - 4.562 V
     - 4.382 V
     - 4.401 V
     - at least 4.0 V
     - met
   * - Output without load at 1.98 V
     - 5.284 V
     - 5.336 V
     - 5.214 V
     - at most 5.5 V
     - met
   * - Ripple at 50 nA, peak to peak
     - 7.0 mV
     - 4.3 mV
     - 18.1 mV
     - at most 30 mV
     - met
   * - Ripple without load at 1.98 V
     - 9.7 mV
     - 7.4 mV
     - 16.0 mV
     - at most 30 mV
     - met
   * - Input power at 50 nA, clock generator included
     - 1.142 uW
     - 0.745 uW
     - 2.040 uW
     - at most 2 uW at typical
     - met
   * - Efficiency at 50 nA
     - 22.2 %
     - 29.4 %
     - 11.9 %
     - at least 20 % at typical
     - met
   * - Efficiency at 50 nA, stretch goal
     - 22.2 %
     -
     -
     - at least 35 % at typical
     - missed
   * - Start-up, 90 % of the settled output after the supply ramp starts
     - 242 us
     - 332 us
     - 137 us
     - at most 1000 us at slow
     - met
   * - Least margin of any device to its rating, without load at 1.98 V
     - 0.146 V
     - 0.118 V
     - 0.208 V
     - at least 0 V
     - met
   * - Largest settled forward bias of a well or body junction
     - 321.5 mV
     - 181.6 mV
     - 363.7 mV
     - at most 100 mV
     - not met
   * - Dead time between the phases
     - 8 ns
     - 16 ns
     - 6 ns
     -
     -

Ten fixed-seed mismatch samples at typical and 1.62 V give an output at 50 nA of 4.547 to
4.568 V against the limit of at least 4.0 V. The efficiency is the power into the load over
the power drawn from the supply and the clock input. The device ratings and their sources
are in ``doc/ratings.rst``.

The drawn core alone, driven by ideal phases, gives 5.065 V at typical and 4.109 V with slow
transistors and low capacitors at 1.62 V and 0 C, the crossing that sizes the chain (``signoff
run signoff/cp_core.toml`` on the same commit, extracted core). The other crossings of the
supply, temperature and passive ranges are tabled in ``doc/crossings.rst``.

Ready and re-enable
-------------------

rdy is a count of 256 clock cycles, not a measurement of the rail. A re-enable from a
discharged rail is the longest wait, because there is no supply ramp to lift the rail.
The ``reenable`` testbench at slow drops en for 1 ms with the 50 nA load, which takes the
rail down to 2 mV, and raises it again. The rail reaches 4.0 V 378 us after en rises and
stands at 4.380 V when rdy rises 1030 us after en (same run as above, extracted core). With
slow transistors and low capacitors the rail reaches 4.0 V after 545 us and stands at 4.11 V
when rdy rises (``signoff sim benches/crossings.toml reenable --corner slow_passives_low`` on
commit c37a9e5, extracted core).

Curves
------

The curves come from one run of ``make curves`` on commit c37a9e5, whose circuits are those
of commit 6b7a98c. Every point is the whole circuit in ngspice with cp_core extracted and
cp_clkgen as its schematic, and ``doc/curves.rst`` tables the figures.

.. image:: vout_vs_load.png

.. image:: efficiency_vs_load.png

The output stays at or above 4.38 V up to 50 nA at every corner. Beyond that the clamp
lets go, and at typical the output falls to 4.38 V at 100 nA and 2.34 V at 200 nA.
Efficiency peaks near 100 nA at typical (30.5 %), because the clamp takes the surplus
current at lighter loads.

.. image:: vout_vs_supply.png

At typical and 50 nA the output rises from 4.562 V at 1.62 V to 5.142 V at 1.98 V, where
the clamp holds it.

.. image:: startup_slow.png

The start-up at slow, 1.62 V and 50 nA. The supply ramps in 10 us, reset is released at
12 us and the pump starts at 20 us. The rail reaches 90 % of its settled 4.382 V at 332 us.

Model
-----

The Python model in ``model/`` gives the loaded output, ripple and efficiency of any Dickson
pump from its stage count, supply, clock frequency, pump and stray capacitances, device
drops and load. The ``model`` bench takes its parameters from block simulations at the same
corner: each transfer device's drop at its own bias, the capacitance of each pump node from
the extracted core, the switch resistance of cp_clkgen, the clamp's I-V and Rf. It compares
the model with a transistor run of the whole circuit made in the same bench.

The figures below come from ``signoff sim signoff/cenboost.toml model --corner
typical,slow,fast`` on commit 6b7a98c. The row ``model_agreement`` holds the difference in
output to 5 % at typical. Slow and fast are printed only.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure at 50 nA
     - Typical
     - Slow
     - Fast
   * - Output, model
     - 5.114 V
     - 4.679 V
     - 4.962 V
   * - Output, transistors
     - 5.065 V
     - 4.382 V
     - 4.827 V
   * - Difference
     - 0.97 %
     - 6.79 %
     - 2.81 %
   * - Ripple, model
     - 10.5 mV
     - 4.2 mV
     - 24.8 mV
   * - Ripple, transistors
     - 7.0 mV
     - 4.2 mV
     - 18.2 mV
   * - Efficiency, model
     - 19.6 %
     - 31.9 %
     - 11.0 %
   * - Efficiency, transistors
     - 22.2 %
     - 29.5 %
     - 11.8 %

The model reads 0.30 V high at slow, and the cause of that difference has not been
isolated. The bench's own transistor run ties the enable of cp_clkgen high through 10 kohm
instead of driving it from cp_ctrl, and its output at fast is 11 mV under that of the
sign-off run.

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

cp_core is 182 um by 158 um (28,823 um²). Every MIM is the same 20 um unit, in one 6 by 5
array with one orientation and a ring of dummy units on vss. Each switched PMOS stage has its
own n-well with its well switches, and every well has a substrate tap ring. The layout is
drawn by ``layout/cp_core.tcl``, passes DRC and LVS in ``signoff run signoff/cp_core.toml``
and is plotted by ``make plot``.

Changes for this kit
--------------------

Device types
   The transfer devices are 5 V parts, because each blocks nearly twice the clock swing.
   D0 to D2 are native 5 V NMOS with the gate on the anode. D3, D4 and Dout are 5 V PMOS,
   because the native's body is the substrate and n3 and above would pass its 5.5 V body
   rating at 1.98 V without load. cp_clkgen uses 5 V devices as well, because the kit's
   1.8 V devices are rated to 1.95 V.

Well connections
   Each PMOS transfer device sits in its own n-well, switched to the higher of its two
   terminals by two cross-coupled 5 V PMOS of W = 10 um.
   The switch of Dout lags its anode at each phi1 edge, and that junction is not met (see
   below). The clamp's five diode-connected PMOS each have their own well.

Stage count
   Five stages instead of the reference's four. At slow and 7 to 16 nA the 5 V PMOS drops
   0.80 to 0.82 V where the natives drop 0.26 to 0.49 V (the drops of the model run above).
   Four stages with a PMOS as D2 gave only 4.0 V at slow, with ideal phases and 2 pF a
   stage, in a scratch deck recorded in the design notes.

Capacitor sizing against MIM parasitics
   Each stage has one 0.82 pF MIM unit (20 um). It was sized on the extracted core for
   4.1 V with slow transistors and low capacitors at 1.62 V and 0 C, and no larger, because
   every surplus volt at typical is burnt in the clamp. The wiring of the drawn core
   adds 55 to 85 fF to each pump node, which cost 0.29 V at slow against the schematic's
   0.68 pF units. Cp (three units) and Chold (four units) are returned to vdd, and Rf is
   2 Mohm, which costs 0.1 V at 50 nA and keeps the ripple under 20 mV.

Voltage stress
   Returning Cp and Chold to vdd keeps every MIM within its 5.0 V rating, and vout follows
   the supply ramp so that no node is pulled below ground at start-up. Every device
   terminal pair is checked against its rating over the whole unloaded run at 1.98 V, at
   every corner, and the least margin is 0.118 V at slow.

Limitations
-----------

The well junctions are not met. The largest settled forward bias is 181.6 to 363.7 mV
against the specification's limit of 100 mV, at the source junction of Dout at every corner
(same run as the electrical characteristics). Dout's well switch is gated by Dout's own
terminals, so it turns on only when Dout conducts, and n5 rises 1.5 V in about 1.5 ns at
each phi1 edge while the well waits. The fix needs a gate drive from outside Dout's
terminals, and the layout keeps room beside Dout's well for it. During start-up the largest
forward bias is 496 mV, at the drain junction of D4 as the pump starts at slow.

The stretch goal of 35 % efficiency is missed, at 22.2 %.

The standard cells of cp_ctrl are rated 1.95 V and run from the same supply of up to
1.98 V. This is an accepted exception, written down in ``doc/ratings.rst``.
