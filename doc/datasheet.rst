cenboost datasheet
==================

cenboost is a Dickson charge pump for the standby rail of a SKY130 microcontroller. It runs
from the 1.8 V core supply and one 250 kHz clock and makes a rail of at least 4.0 V at 50 nA
for the gates of 5 V analog switches and the bias of the nonvolatile memory. A diode-stack
clamp keeps the rail under 5.5 V, the gate rating of those switches, at the typical, slow and
fast corners. The pump follows the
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
     - boosted rail, 4.0 to 5.5 V at loads up to 50 nA at the typical, slow and fast corners
   * - rdy
     - output
     - rail ready, rises 256 clock cycles after the pump starts and falls 2 to 3 cycles after
       en falls

The pump starts at the falling clock edge that follows the second rising edge after en rises
(6 to 10 us at 250 kHz), and stops in the same way after en falls. rst_n low stops the pump
and clears rdy at once. reg is synchronised like en, so the mode changes 1.5 to 2.5 periods
after reg moves, and rdy does not change with it. In the regulated mode pump_en falls at the
falling edge after a rising edge at which cp_skip found vpump above its trip point, for two
cycles at most in a row, and a skipped cycle never clears rdy. While pump_en is low phi1 stands high and phi2 low. The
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

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 42 12 12 12

   * - Mode
     - reg
     - How the rail is held
     - Output at 50 nA, typical
     - Efficiency, typical
     - Rows
   * - Clamp
     - low
     - The pump runs every cycle, and the clamp on vpump sinks the surplus.
     - 5.035 V
     - 20.5 %
     - every row met
   * - Regulated
     - high
     - cp_skip compares vpump with its trip point at each rising edge of clk, and cp_ctrl
       skips the next cycle while vpump stands above it, two cycles at most in a row, so the
       clamp takes only its current below the knee.
     - 4.648 V
     - 20.7 %
     - ripple and the mode's own efficiency row missed

Use the clamp mode. The regulated mode lowers the input power at typical from 1.230 to
1.121 uW and meets every other row, but its ripple at 50 nA is 49.6 mV at typical and 44.5 mV
at fast against 30 mV, and its own efficiency row of 30 % is missed (20.7 %). Most of the
saving goes to cp_ctrl, whose gated clock opens at every period in this mode (127 nW against
11.0 nW). Both rows stand
on the project's pending list. Below about 35 nA at typical one cycle in three is still
pumped and the clamp takes the surplus, so the rail rises toward the clamp mode's level,
while the input power falls to about a third of the clamp mode's. reg may be changed
at any time, since it is synchronised like en and never clears rdy.

The regulated mode's figures come from ``signoff run signoff/cenboost.toml -D
mode=regulated`` on commit b105b68, with the same views as the table below, except the input
power, the efficiency and cp_ctrl's own power, which come from the same run in the clean-clone
CI run on commit 11dcadd.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 14 14

   * - Parameter, regulated mode
     - Typical
     - Slow
     - Fast
     - Limit
     - Status
   * - Output at 50 nA
     - 4.648 V
     - 4.286 V
     - 4.421 V
     - at least 4.0 V
     - met
   * - Output at 50 nA and 1.62 V
     - 4.502 V
     - 4.286 V
     - 4.354 V
     - at least 4.0 V
     - met
   * - Output without load at 1.98 V
     - 5.208 V
     - 5.278 V
     - 4.627 V
     - at most 5.5 V
     - met
   * - Ripple at 50 nA, peak to peak
     - 49.6 mV
     - 14.2 mV
     - 44.5 mV
     - at most 30 mV
     - missed at typical and fast
   * - Ripple without load at 1.98 V
     - 7.3 mV
     - 5.0 mV
     - 13.8 mV
     - at most 30 mV
     - met
   * - Input power at 50 nA, clock generator and control logic included
     - 1.121 uW
     - 0.909 uW
     - 1.628 uW
     - at most 2 uW at typical
     - met
   * - Efficiency at 50 nA
     - 20.7 %
     - 23.6 %
     - 13.6 %
     - at least 20 % at typical (own row 30 %)
     - met (own row missed)
   * - cp_ctrl's own power, settled
     - 127 nW
     - 83 nW
     - 240 nW
     -
     -
   * - Cycles pumped at 50 nA
     - 70 %
     - 100 %
     - 60 %
     - 
     - 
   * - Start-up, 90 % of the settled output after the supply ramp starts
     - 325 us
     - 537 us
     - 185 us
     - at most 1000 us at slow
     - met
   * - Least margin of any device to its rating, without load at 1.98 V
     - 0.260 V
     - 0.162 V
     - 0.763 V
     - at least 0 V
     - met
   * - Largest settled forward bias of a junction of the transfer devices, the output diode
       and the clamp in cp_core
     - 72.1 mV
     - 53.0 mV
     - 60.8 mV
     - at most 100 mV
     - met
   * - Of which in D3's well
     - 67.8 mV
     - 53.0 mV
     - 45.4 mV
     - 
     - 
   * - Of which in D4's well
     - 72.1 mV
     - 43.6 mV
     - 33.4 mV
     - 
     - 
   * - Of which in Dout's well
     - 33.4 mV
     - 10.3 mV
     - 60.8 mV
     - 
     - 
   * - Dead time between the phases, mid-swing to mid-swing
     - 13 ns
     - 22 ns
     - 10 ns
     - 
     - 
   * - Sample pulse, fall after phi1's mid-swing
     - 2 ns
     - 4 ns
     - 1 ns
     - 
     - 
   * - Sample pulse, width
     - 38 ns
     - 64 ns
     - 26 ns
     - 
     - 
   * - Sample pulse, end after n5's peak
     - 23 ns
     - 43 ns
     - 15 ns
     - above 0 ns (the project's own row)
     - met

cp_skip trips at 4.810 V of vpump rising and 4.739 V falling at typical, 5.084 and 4.637 V at
slow and 4.535 and 4.526 V at fast, on its own testbench (``scripts/cellsim skip`` on commit
b105b68, vpump ramped at 1.4 V/ms through 1 Mohm with 2.5 pF, schematic with estimated wells).
The gap between the two is the lag of its sense stack, whose n-wells only the leaker empties
when vpump falls, and at slow the pump never reaches the trip. There its sense path carries
0.202, 0.038 and 1.807 nA at the trip, and the clamp 12.1, 2.7 and 44.2 nA, its supply is 8.3,
6.9 and 9.2 nA, skip changes 4.6, 199 and 1.5 ns after the rising edge with edges of 0.9, 1.5
and 0.7 ns, and the flip-flop's input stage that it drives draws 0.004, 0.002 and 0.021 nA. In
the whole circuit at 50 nA and typical the pump runs seven to nine cycles and then, while
cp_skip still reports the rail high, skips two and pumps one, three times over. The load step from 50 nA to 5 nA and
back keeps the rail between 4.598 and 5.071 V at typical and 4.398 and 4.583 V at fast,
settles within 5.9 and 0.3 mV of its level before the step, and leaves the junctions at 72.7
and 60.7 mV at most through the first cycles after the light load. At 5 nA the rail rises
toward the clamp mode's level (5.07 V at typical), since one cycle in three is pumped.

Electrical characteristics
--------------------------

Every figure in this section comes from one run of ``signoff run signoff/cenboost.toml`` on
commit b105b68, the run that ``make test`` starts in CI, in the clamp mode (reg low), except the
input power, the efficiency and cp_ctrl's own power, which come from the same run in the
clean-clone CI run on commit 11dcadd. In that
run cp_core is the netlist that Magic extracts from its layout, with wiring capacitance,
cp_clkgen and cp_skip are their xschem schematics with estimated wire loads, and cp_ctrl is
its SystemVerilog, co-simulated by Icarus. cp_ctrl's own power comes from a second run of it
as built (the stock flow's layout, extracted), alone, started with every flop at its settled
value and measured over eight periods, and the input power and efficiency include it. No figure here is from the model. The corners are
typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C). Settled figures
are taken over the last 20 cycles of a 1.2 ms run. The limits are the specification's. The
regulated mode has its own table under "Modes".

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
     - 5.035 V
     - 4.286 V
     - 4.785 V
     - at least 4.0 V
     - met
   * - Output at 50 nA and 1.62 V
     - 4.502 V
     - 4.286 V
     - 4.354 V
     - at least 4.0 V
     - met
   * - Output without load at 1.98 V
     - 5.289 V
     - 5.338 V
     - 5.212 V
     - at most 5.5 V
     - met
   * - Ripple at 50 nA, peak to peak
     - 1.7 mV
     - 14.2 mV
     - 4.6 mV
     - at most 30 mV
     - met
   * - Ripple without load at 1.98 V
     - 2.6 mV
     - 1.7 mV
     - 4.2 mV
     - at most 30 mV
     - met
   * - Input power at 50 nA, clock generator and control logic included
     - 1.230 uW
     - 0.833 uW
     - 2.201 uW
     - at most 2 uW at typical
     - met
   * - Efficiency at 50 nA
     - 20.5 %
     - 25.7 %
     - 10.9 %
     - at least 20 % at typical
     - met
   * - cp_ctrl's own power, settled
     - 11.0 nW
     - 6.6 nW
     - 40.7 nW
     - at most 20 nW at typical (the project's own row)
     - met
   * - Cycles pumped at 50 nA
     - 100 %
     - 100 %
     - 100 %
     - 
     - 
   * - Start-up, 90 % of the settled output after the supply ramp starts
     - 412 us
     - 537 us
     - 225 us
     - at most 1000 us at slow
     - met
   * - Least margin of any device to its rating, without load at 1.98 V
     - 0.182 V
     - 0.142 V
     - 0.254 V
     - at least 0 V
     - met
   * - Largest settled forward bias of a junction of the transfer devices, the output diode
       and the clamp in cp_core
     - 72.9 mV
     - 53.0 mV
     - 42.6 mV
     - at most 100 mV
     - met
   * - Of which in D3's well
     - 68.3 mV
     - 53.0 mV
     - 42.6 mV
     - 
     - 
   * - Of which in D4's well
     - 72.9 mV
     - 43.6 mV
     - 33.6 mV
     - 
     - 
   * - Of which in Dout's well
     - 17.4 mV
     - 10.3 mV
     - 27.0 mV
     - 
     - 
   * - Dead time between the phases, mid-swing to mid-swing
     - 13 ns
     - 22 ns
     - 8 ns
     - 
     - 
   * - Sample pulse, fall after phi1's mid-swing
     - 2 ns
     - 4 ns
     - 2 ns
     - 
     - 
   * - Sample pulse, width
     - 38 ns
     - 64 ns
     - 26 ns
     - 
     - 
   * - Sample pulse, end after n5's peak
     - 19 ns
     - 43 ns
     - 16 ns
     - above 0 ns (the project's own row)
     - met

Each junction figure is the worst of one well of cp_core. In the wells of D3 and D4 it is a
junction on the terminal that has just risen, at a phase's rising edge, and in Dout's well it
is Dout's source junction near n5's peak. The pulse figures are read to the nearest
nanosecond. Ten fixed-seed mismatch samples at typical and 1.62 V give an output at 50 nA of
4.477 to 4.511 V against the limit of at least 4.0 V, and a largest settled forward bias of
at most 64.9 mV in those junctions of cp_core. The efficiency is the power into the load over
the power drawn from the supply and the clock input. The device ratings and their sources are
in ``doc/ratings.rst``. The ripple at slow is mostly the rail still rising over the settled
window, since Cp and Chold hold thirteen units. The largest forward bias of cp_core's
junctions over the whole run, start-up included, is 383, 429 and 349 mV at typical, slow and
fast, in the first cycles after the pump starts, and no row holds it. The input power at fast
(2.201 uW) and the efficiency at fast (10.9 %) lie outside the limits of the input power and
efficiency rows, which the specification sets at typical alone.

The same testbench without load at 1.62 V (``signoff sim signoff/cenboost.toml noload
--corner typical,slow,fast --at vdd=1.62`` on the same commit) gives a least stress margin of
0.310, 0.288 and 0.699 V, so the well MIM and C5 do not see more at the low end of the supply.
The ``disabled`` testbench holds en low from 600 us to the end of a 2.2 ms run with the 50 nA
load, which empties the rail, and checks every device against its rating over the whole run.
The least margin is 0.413, 1.133 and 0.513 V at typical, slow and fast, each within a
microsecond of en's fall (at typical on C5's MIM between n5 and phi1), since the two diodes of
Dout's well hold it within about 2 V of vpump as the rail empties.

The drawn core alone, driven by the schematic of cp_clkgen, gives 5.035 V at typical and
4.026 V with slow transistors and low capacitors at 1.62 V and 0 C, the crossing that
sizes the chain (``signoff run signoff/cp_core.toml`` on the same commit, extracted core).
The other crossings of the supply, temperature and passive ranges are tabled in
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
     - drives C1, C3 and C5, high while clk is low and whenever en is low, rises through a
       2.6 um PMOS
   * - phi2
     - drives C2 and C4, high while clk is high and en is high, rises through a 1.75 um PMOS
   * - sample_n
     - rests high and falls as phi1 rises, for a time set by a current-starved stage, into
       the series pair of cp_outdiode; low means n5 is being sampled into Dout's well

Its own testbench (``benches/cells/clkgen.sp``, run by ``scripts/cellsim`` on the
schematic) loads each phase with its pump units, their far plates grounded, and the wiring
of the extracted core (159 fF on phi1, 118 fF on phi2), and the sample line with its series
pair. Grounded far plates are the heaviest load the phases can see, so the edges there are
slower than in the whole circuit, where the pump nodes follow the phase until their diodes
conduct. The figures are from the tree of commit 7e6833a.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Dead time, mid-swing to mid-swing, narrower side
     - 39.9 ns
     - 75.9 ns
     - 24.8 ns
   * - Dead time, 10 % to 10 %
     - 7.9 ns
     - 20.5 ns
     - 3.2 ns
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
     - 35.8 ns
     - 67.4 ns
     - 24.5 ns
   * - Power of the generator itself, beyond the phase loads
     - 0.131 uW
     - 0.098 uW
     - 0.201 uW

Ready and re-enable
-------------------

rdy is a count of 256 clock cycles, not a measurement of the rail. A re-enable from a
discharged rail is the longest wait, because there is no supply ramp to lift the rail.
The ``reenable`` testbench at slow drops en for 1 ms with the 50 nA load, which takes the
rail down to 0.86 V, and raises it again. The rail reaches 4.0 V 644 us after en rises and
stands at 4.255 V when rdy rises 1030 us after en (same run as above, extracted core). In the
regulated mode the same testbench at typical gives 4.664 V at rdy, 310 us after the rail
reached 4.0 V. With
slow transistors and low capacitors the rail reaches 4.0 V only after 1106 us and stands at
3.979 V when rdy rises (``signoff sim benches/crossings.toml reenable --corner
slow_passives_low`` on commit b105b68, extracted core), so at that crossing rdy comes 76 us
early. The larger Cp and Chold of the regulated mode's filter cost that margin, and the case
stands on the project's pending list.

Curves
------

The curves come from one run of ``make curves`` on commit a410cdd. Every point is the whole
circuit in ngspice with cp_core extracted and cp_clkgen and cp_skip as schematics, and with
cp_ctrl's own power from its run as built, alone, in the settled state. Every dashed line is
the model in the clamp mode, with its parameters taken from its own block runs at the same
corner, supply and load, as the model bench takes them, and the model leaves cp_ctrl out.
``doc/curves.rst`` tables both. In that run cp_ctrl's run kept ngspice's default tolerances,
which reltol of 1e-4 has since replaced, and four points of the regulated sweep failed its
check that rdy stays high (0 nA at typical, and 25, 100 and 200 nA at fast). At 50 nA the
figures of that run match the sign-off run's within 0.01 points of efficiency in the clamp
mode and 0.13 points in the regulated mode.

.. image:: vout_vs_load.png

.. image:: efficiency_vs_load.png

In the clamp mode the output stays at or above 4.286 V up to 50 nA at every corner. Beyond
that the clamp lets go, and at typical the output falls to 4.287 V at 100 nA and 2.179 V at
200 nA. Efficiency peaks near 100 nA at typical (28.0 %), because the clamp takes the surplus
current at lighter loads. The regulated mode (squares) raises the efficiency at light loads,
to 8.4 % at 10 nA, 16.7 % at 25 nA and 20.6 % at 50 nA at typical (4.4, 10.8 and 20.5 % in
the clamp mode), though less than before cp_ctrl was counted, since its gated clock opens at
every period in that mode. At light loads one cycle in three is still pumped and the clamp
takes what the load leaves, so the rail rises toward the clamp mode's level (5.08 V at 10 nA),
but the input power falls by half (0.603 against 1.188 uW at 10 nA).

.. image:: vout_vs_supply.png

At 50 nA the output rises from 4.502 V at 1.62 V to 5.122 V at 1.98 V at typical, from
4.286 to 5.162 V at slow and from 4.354 to 4.785 V at fast. At 1.98 V the clamp holds it.

.. image:: startup_slow.png

The start-up at slow, 1.62 V and 50 nA. The supply ramps in 10 us, reset is released at
12 us and the pump starts at 20 us. The rail reaches 90 % of its settled 4.286 V at 537 us.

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
the bench prints beside the model's own figure. The model and the model bench's own transistor runs leave
cp_ctrl out, so their efficiency stands above the load testbench's by cp_ctrl's share, 0.18
points at typical in the clamp mode.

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
typical,slow,fast`` on commit b105b68, with cp_core extracted and cp_clkgen as its schematic.
The row ``model_agreement`` holds the difference in output to 5 % at typical. Slow and fast are
printed only.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at 50 nA, clamp mode
     - Typical
     - Slow
     - Fast
   * - Output, model and transistors
     - 5.043 and 5.035 V
     - 4.332 and 4.289 V
     - 4.791 and 4.783 V
   * - Output difference
     - 0.16 %
     - 1.01 %
     - 0.17 %
   * - Ripple over one cycle, model and transistors
     - 1.52 and 1.66 mV
     - 0.64 and 1.10 mV
     - 4.45 and 4.59 mV
   * - Efficiency, model and transistors
     - 21.12 and 20.89 %
     - 27.37 and 26.17 %
     - 11.24 and 11.14 %
   * - Input power, model and transistors
     - 1.194 and 1.204 uW
     - 0.792 and 0.820 uW
     - 2.132 and 2.146 uW
   * - Clamp current, model and transistors
     - 28.4 and 26.7 nA
     - 0.75 and 0.63 nA
     - 97.0 and 95.4 nA
   * - Efficiency formula, alpha
     - 45.4 %, 0.021
     - 43.5 %, 0.019
     - 39.2 %, 0.024

At slow the transistors' rail still rises over the settled window (13.4 mV over the last 20
cycles), since Cp and Chold now hold thirteen units, and the model gives the settled level, so
the difference there is the largest. Every node's level and every drop agree as closely as
before. The clamp's current is the difference that is largest in proportion at typical,
because the clamp's curve is steep. The efficiency formula ignores the drops, the clamp's
current, the node strays and the clock generator, so it reads about four times the circuit's
loss less, and it is printed for reference only. The bench's own transistor run ties the
enable of cp_clkgen high through 10 kohm instead of driving it from cp_ctrl, so its figures
differ slightly from the sign-off rows.

In the regulated mode (``-D mode=regulated``) the bench also runs cp_skip's testbench for its
trip point, sense current and supply, and a second transistor run of the whole circuit with
cp_skip and cp_ctrl. The model holds vpump at the trip point, runs the pump at full rate there
for the share of cycles that the load, the sense path and the clamp's current need, and adds
cp_skip's supply every cycle. The same command with ``-D mode=regulated`` on commit b105b68
gives:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at 50 nA, regulated mode
     - Typical
     - Slow
     - Fast
   * - Output, model and transistors
     - 4.646 and 4.652 V
     - 4.332 and 4.286 V
     - 4.415 and 4.426 V
   * - Efficiency, model and transistors
     - 25.92 and 24.28 %
     - 26.95 and 25.95 %
     - 16.15 and 14.88 %
   * - Input power, model and transistors
     - 0.896 and 0.958 uW
     - 0.804 and 0.826 uW
     - 1.367 and 1.487 uW
   * - Cycles pumped, model and transistors
     - 63 and 65 %
     - 100 and 100 %
     - 58 and 65 %
   * - Clamp current, model and transistors
     - 11.9 and 11.9 nA
     - 0.74 and 0.63 nA
     - 43.6 and 45.0 nA
   * - cp_skip's trip point, sense current and supply
     - 4.774 V, 0.20 nA, 8.3 nA
     - 4.861 V, 0.04 nA, 6.9 nA
     - 4.531 V, 1.81 nA, 9.3 nA

At slow the pump never reaches the trip point, and both run it at full rate. The model holds
vpump at the trip point, while the transistors run skips of at most two cycles and swing
around it, so the model's input power reads low by the charge of the extra pumped cycles.

Taken with the extracted wiring alone, as the model took it before, the couplings leave the
output at 5.081, 4.592 and 4.889 V, 0.04 to 0.26 V high. The difference is the capacitance of
the transfer devices and their well switches between neighbouring nodes, which extraction of
capacitance alone leaves out, and the design notes give the runs that found it. Two passes of
the coupling measurement, each at the levels of the one before, leave the levels within 9 mV
of the pass before.

The curves of the section above carry the model's output and efficiency as dashed lines
beside the transistor points, at every corner. Over the 33 points of ``make curves`` on
commit b105b68 the model's output lies within 1.42 % of the transistors' (worst at fast and
200 nA, then at slow, where the transistors' rail still rises) and its efficiency within
8.6 % of theirs (worst at slow and 25 nA).

The planted fault ``pump_unit_half_width`` draws C3 at half its width. The model reads it
from the extracted core: ``c_pump_n3_ff`` falls from 849 to 429 fF and ``step_n3_model``
from 1.292 to 0.959 V at typical, and the model's output from 5.069 to 4.970 V (transistors
5.055 to 4.942 V). At slow the model's output falls from 4.362 to 4.117 V (transistors 4.348
to 4.105 V). These come from ``signoff sim signoff/cenboost.toml model --corner typical,slow``
on a copy of commit bb0bfd5, whose array was 6 by 5 units, with the fault's patch applied.
On the present array the patch narrows the unit at column 3 of the pump row, and the core's
output with slow transistors and low capacitors falls under 4.0 V, so
``core_loaded_caps_low`` catches it (``signoff run signoff/cp_core.toml`` on commit 7e6833a).

Control logic
-------------

cp_ctrl is 89 sky130hd cells on a core of 1506 um². It runs through the kit's stock
OpenROAD flow (``flow/run.sh``), which is timed after routing at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate. The figures come from the clean-clone
CI run on commit 11dcadd. Every flop runs behind the kit's latch-based clock gate
(``sky130_fd_sc_hd__dlclkp_1``), whose latch is the only cell on clk, and the synchronisers
with run and the ready count with rdy have gates of their own behind it. The clock trees are
built of clkbuf_1 without latency balancing. The settled logic thus draws 11.0 nW at typical in
the clamp mode, where every gate stays shut once rdy has risen, and 127 nW in the regulated
mode, where the first gate opens at every period for pump_en and the skip count. skip comes from cp_skip's latch, which holds
it from a rising edge to the next, so cp_ctrl reads it on the falling edge without a
synchroniser, and the flow times it as an input valid 1.6 us after the rising edge. A
counter grants at most two skipped cycles in a row (MAX_SKIPS), so a skip held high pumps one
cycle in three and the rail never falls more than two cycles' droop between two samples of
Dout's well.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Result
     - Limit
   * - Failed checks of the self-checking testbench, reset test and skip cases included
     - 0
     - 0
   * - Routing, DRC and antenna violations
     - 0
     - 0
   * - Worst setup slack, slow
     - 7.409 ns
     - at least 0
   * - Worst hold slack, fast
     - 0.186 ns
     - at least 0

Layout
------

.. image:: cp_core_layout.png

cp_core is 209.7 um by 183.3 um (38,445 um²). Every pump, Cp and Chold capacitor is the same
20 um MIM unit, in one 7 by 6 array with one orientation and a ring of dummy units on vss.
C1 to C5 fill the row nearest the transistors, five Cp units the next, two Cp and three Chold
units the row below and three Chold units the last, beside two inner dummies. The PMOS stages
D3 and D4 each have their own n-well with their well switches. Dout's n-well holds Dout, the
sampling switch, its three small devices and the two diodes that hold the well near vpump
when the pump stops, with the two 8 um series MIMs side by side above it and the 14 um well
MIM beside it. Every well has a substrate tap ring. vpump leaves the
cell as a pin on met4 at its north edge for cp_skip. The layout is drawn by
``layout/cp_core.tcl``, passes DRC and LVS in ``signoff run signoff/cp_core.toml`` and is
plotted by ``make plot``. cp_clkgen and cp_skip are not drawn yet.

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
   diode-connected PMOS from vpump define the well and the gate at start-up. Two more
   (W = 0.42, L = 4) in series from the well down to vpump stay off while the well stands
   about 1 V above vpump in pumping, and hold it within two of their drops of vpump when the
   pump stops and the load empties vpump, which would otherwise leave 5.8 V on Dout's gate.
   Nothing else can empty the well. The switch conducts both ways, so the well ends at n5's level when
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
   every surplus volt at typical is burnt in the clamp mode. It gives 4.027 V there.
   The wiring of the drawn core adds 55 to 85 fF to each pump node, which cost 0.29 V at slow
   against the schematic's 0.68 pF units. Cp (seven units) and Chold (six units) are returned
   to vdd, and Rf is 2.5 Mohm, which costs 0.125 V at 50 nA. The three were sized together for
   the bursts of the regulated mode, bounded by the settling at slow and the core's output
   with low capacitors.

Voltage stress
   Returning Cp and Chold to vdd keeps every MIM within its 5.0 V rating, and vout follows
   the supply ramp so that no node is pulled below ground at start-up. The well MIM of Dout
   is returned to vdd too and sees at most 4.6 V. Every device terminal pair is checked
   against its rating over the whole unloaded run at 1.98 V, at the typical, slow and fast
   corners, and the least margin is 0.142 V at slow. The same check over 1.6 ms with en low
   and the 50 nA load leaves at least 0.413 V.

Limitations
-----------

During start-up the largest forward bias of a junction of cp_core is 349 to 429 mV in the
clamp mode, in the first cycles after the pump starts, while the gate of the sampling switch
and the well are charged. The specification's limit applies to the settled cycle, and that
figure is printed without a row.

The stretch goal of 35 % efficiency is missed, at 20.5 % in the clamp mode and 20.7 % in
the regulated mode.

The regulated mode misses the rows listed under "Modes", and stands on the pending list.
cp_clkgen and cp_skip are not drawn, so the whole circuit has no top-level layout and no LVS,
and cp_core's DRC runs without the antenna and density rules. cp_skip's sense stack carries
an estimated n-well of 5 fF on each node, which its drawing must confirm.

After a pause of en the first sample pulses leave the gate of Dout's sampling switch above the
well, as at start-up. With en low for 1 ms under the 50 nA load and raised again, the source
junction of the long PMOS between that gate and Dout's well (M3 of cp_outdiode) is
forward-biased by 680 mV at slow and 420 mV at fast, 12 us after en rises (a copy of the
``reenable`` testbench that also saves cp_core's nets, read by ``python3 benches/devices.py
junction --settled-us 1200``, on commit 1e32e06, extracted core). No row judges it (design
review finding 39).

The junction figures of this datasheet are those of the transfer devices, the output diode
and the clamp in cp_core. The internal nodes of cp_clkgen's dead-time stages and sample-pulse
timer pass the rails at each edge, forward-biasing their own junctions, and no row judges
them: the drains of MN1S and MN2S fall up to 600 mV below ground and the drain of MPSR rises
up to 330 mV above vdd, and the drain of MP2C rises up to 286 mV above vdd as en falls (the
``noload`` runs at 1.98 V and the ``disabled`` runs of the clean-clone CI on commit 1e32e06,
read by ``python3 benches/devices.py junction --under xdut.xclkgen.``; cp_clkgen as its
schematic).

The clamp keeps the rail under 5.5 V at the typical, slow and fast corners, which the
specification binds. At the skewed sf corner (slow NMOS, fast PMOS), 1.98 V and no load, the
unloaded rail was seen to exceed 5.5 V: 5.887 V at 0 C and 5.543 V at 70 C (``signoff sim
benches/skewed.toml noload --corner sf_cold_1v98,sf_hot_1v98`` on commit 77b3b72, extracted
core), 0.400 and 0.068 V over the 5.5 V source-body rating of the clamp's shunt NMOS. The
clamp's knee follows its NMOS devices (design notes, the clamp at the skewed sf corner).

The standard cells of cp_ctrl, and the input stage of its flip-flop that the testbenches draw
as transistors, are rated 1.95 V and run from the same supply of up to 1.98 V. This is an
accepted exception, written down in ``doc/ratings.rst``.
