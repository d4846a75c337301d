Design notes
============

Each note records a design failure met while building cenboost, with its cause and the fix.
The figures come from exploratory runs on the schematic that were not kept: the ``load`` and
``noload`` testbenches under ``signoff sim`` on copies of the cells under trial, or the same
decks run by hand in ngspice with one cell edited. The notes on the layout come from
``make layout`` and ``signoff run signoff/cp_core.toml`` (DRC in Magic and in the kit's
KLayout deck, LVS), run on drafts of ``layout/cp_core.tcl``, and those on the extracted core
from ``signoff sim`` runs, which simulate the netlist that Magic extracts. A note says so where ideal phase sources
stood in for cp_clkgen. The figures of the current design are in the README.

Four stages too weak at slow once D2 became a PMOS
--------------------------------------------------

In a scratch deck of the chain driven by ideal phase sources, with four stages, natives D0
to D2 and 2 pF a stage, the slow corner gave 4.33 V at 50 nA,
but n3 reached 5.59 V at typical and 5.73 V at slow without load at 1.98 V. That puts the
source of the native D2 beyond its 5.5 V body rating. Making D2 a PMOS dropped the slow
output to 4.0 V, because the 5 V PMOS drops 0.9 to 1.0 V at slow where the native drops
0.7 V. The chain now has five stages with natives up to n3, where n3 stays at 5.3 V at slow
and 1.98 V, and PMOS for D3, D4 and Dout.

Efficiency under 20 % with 0.86 pF a stage
------------------------------------------

The first five-stage chain, with one 0.86 pF unit a stage, gave 19.1 % at typical. The
pump then reached about 6 V unclamped at typical, and the clamp took 39 nA, which costs
0.42 uW at the supply. The unit was reduced to 0.68 pF (W = L = 18.2 um), which raises the
pump's output resistance to about 30 Mohm, keeps the slow corner inside 4.3 to 4.5 V
(4.36 V in the sweep) and brought the clamp current at typical to about 23 nA.

Ripple of 26 mV at fast
-----------------------

With Cp of one unit and Chold of six, vpump moved by 0.2 V a cycle at fast with 1.98 V and
the clamp sinking 77 nA, and Rf of 2 Mohm with Chold left 26.5 mV at vout. Ripple at vout
falls with the product of Cp and Chold, while settling at slow depends on their sum. The
seven units were split into three for Cp and four for Chold, and Rf was raised to 4 Mohm.
Ripple at fast fell to about 12 mV.

Clamp oscillation at slow
-------------------------

The first clamp had six PMOS diodes and a native leaker of W = 1, L = 12, which passes only
tens of pA at slow. Without load at slow and 1.98 V the rail oscillated with a period of
about 200 us and 0.4 V peak to peak, and a pump capacitor went 0.15 V past its 5.0 V rating
on the overshoot. By estimate, the node g between stack and shunt had a time constant of about 20 us, close
to that of vpump with Cp, and the loop gain through the shunt was near 90. A capacitor from
vpump to g (a lead zero) made it worse: it coupled the start-up ramp onto g, and the shunt
held the rail near 2 V. The leaker was widened to W = 2, L = 1 (a few nA at slow), which
makes g fast enough, and the stack was cut to five devices to bring the knee back down. The
project's row ``clamp_settled`` now holds the unloaded ripple at every corner.

Well junctions of the PMOS transfer devices
-------------------------------------------

These are the attempts made before Dout's well was sampled (see the notes that follow).
With well switches of W = 1 the source junction of Dout was forward-biased by 470 to
680 mV in the settled cycles. The switch that ties Dout's well to its anode is gated by
vpump, so it turns on only when the anode is a threshold above vpump, which is when Dout
itself conducts. Widening the switches to W = 10 brought D3 and D4 to 90 to 180 mV and Dout
to 300 to 390 mV. Gating Dout's anode switch from n4 made it strong, but in the dead time n4
falls before n5 rises, so the switch pulled the well down to the low n5 and forward-biased
the drain junction instead (about 400 mV). A well that holds the peak of n5 (switch gated
from n4, a diode from vpump, and a unit capacitor from the well to vpump) stayed at the
settled level of n5, but n5 overshoots that level by 0.2 to 0.3 V on each phi1 edge.
With ideal phase sources, overlapping the high phases helped Dout and harmed D4 by the same
mechanism. Coupling Dout's
well to its anode with a 7 um MIM, with only the switch to vpump left (W = 40), brought Dout
to 131 mV at typical, 170 mV at slow and 253 mV at fast. The well then floats between
junctions, and its level settles where the drain junction conducts for a few ns at each
phi1 fall. It also cost 60 mV of output at slow, so it was not taken over.

The settled waveform of the ``load`` testbench at typical, on the schematic before the core
was drawn, shows the mechanism. At the phi1 rise near 1192.014 us, n5
goes from 4.58 V to 6.07 V in about 1.5 ns while Dout's well waits near 5.41 V, and the
source junction is forward-biased by 0.33 V for about 3 ns until the switch gated by vpump
catches up. That switch sees exactly Dout's own gate-source voltage, so it is weakest when
it must be strongest. A gate on n4 is already low in the dead time before phi1 rises. A
slower phi1 edge cannot help either, because the switch stays off until n5 is a threshold
above vpump while the well sits near vpump. The fix needs a gate drive beyond Dout's own
terminals, for example a switch whose gate is bootstrapped on the well rail from a pulse
that cp_clkgen makes strictly inside phi1's high phase. The layout of cp_core keeps room
beside Dout's well for a few devices and one unit capacitor.

On the extracted core the settled figure was 164 to 274 mV in ``signoff run
signoff/cenboost.toml`` on commit 58ea121. Once cp_ctrl drove the enable of cp_clkgen
through its co-simulation bridges, the same run gave 181.6 to 363.7 mV on commit 6b7a98c,
still at Dout's source junction at every corner. The cause of that change has not been
isolated, and no fix was made for it, because the well drive above would replace the
switch that sets the figure.

Power of the clock generator read wrong at the default tolerance
----------------------------------------------------------------

The overhead of the clock generator is a few percent of the power that the phases deliver
to the pump capacitors. At ngspice's default ``reltol`` of 1e-3 the overhead was wrong by
up to 0.08 uW. Its testbench sets ``reltol=1e-4``, where tighter settings agree within
0.1 nW.

Starved delay shorter with a longer limiter
-------------------------------------------

In the first dead-time stage the limiter sat on the supply side of the switch. The channel
charge stored between them dumped into the starved node when the switch opened, so a longer
limiter gave less delay. The limiter now sits between the switch and the starved node.

Comparisons read as redirection in ngspice control lines
--------------------------------------------------------

A ``let`` line with ``<`` in a ``.control`` block was taken as a redirection to a file, and
the dead time vanished from the output. The testbench uses ``lt`` and ``ge`` instead.

Layout: a met3 riser too close to a MIM it did not belong to
------------------------------------------------------------

The first risers from the pump nodes to their tracks ran on met3 past the neighbouring
units, and Magic flagged capm.11 (met3 too close to an unrelated capm). The risers now go up
on met5 from a via4 on their own top plate, and met3 stays under the tracks above the array.

Layout: thin hvi on top of a tap ring
-------------------------------------

The substrate tap ring that the kit's guard generator draws around a 5 V device left hvi
narrower than its minimum width along the ring's top and bottom (hvi.1). The ring's
diffusion is widened there by the script, beside the contacts.

Layout: widened ring sides between the clamp devices
----------------------------------------------------

Widening all four sides of each clamp device's ring brought neighbouring rings at the 10 um
clamp pitch under the diffusion spacing (difftap.3). Only the top and bottom are widened now,
which is all that the hvi width needs.

Layout: via boxes off the manufacturing grid left nets open
-----------------------------------------------------------

Vias placed at centres such as a device's edge plus 0.065 um landed off the 5 nm grid, and
Magic rounded their boxes so that the top end of Rf and one tap ring were not joined. LVS
reported vpump in two pieces. Every box is now snapped to 0.005 um before it is painted.

Layout: a generated device copied onto another
----------------------------------------------

The kit's generator places a new cell at the box, which sat at the origin, and a later
device landed on the array's corner unit before it was moved. Each device is now generated
at a point far from the drawing and then moved to its place.

Extracted core: 3.99 V at slow
------------------------------

The first extracted core, with 0.68 pF units and Rf of 4 Mohm, gave 3.99 V at slow and
3.67 V at the crossing of ss, 1.62 V and 0 C with low capacitors (``signoff sim`` of the
``load`` testbench, and the first ``make crossings``). The same extracted netlist with its
wiring capacitance deleted gave 4.28 V at slow, as the schematic does, so the loss is the
wiring. Each pump node carried 55 to 80 fF beside its unit, of which 12 to 16 fF went to
the substrate and up to 10 fF to a node of the other phase. The estimated wire loads of the
schematic had been far smaller. Moving the risers into the gaps between the columns and
ordering the tracks by phase removed the coupling from vpump to n2 but left the substrate
share, which comes from the risers and tracks over bare substrate. The coupling between the
terminals of each PMOS stage (about 7.5 fF) comes from their closely spaced drops.

The chain was then sized on the extracted netlist, in runs on copies of the signoff run
folders with the unit and Rf edited. Rf of 2 Mohm gave 0.1 V at every corner at the cost of
ripple, which stays under 10 mV. A unit of 20 um (0.82 pF) gave 4.05 V at the low-capacitor
crossing, and efficiency at typical fell from 24.7 to 22.5 %. Both were taken into the
schematic and the layout. The drawn result is in the README and in ``doc/crossings.rst``.

Extracted core: inner nets saved under the schematic's names only
-----------------------------------------------------------------

The first run of the ``load`` testbench on the extracted core stopped in its junction check
with no voltage of ``xdut.xcore.xd3_well``. The deck saved the wells and clamp nets under the
schematic's hierarchical names (``xd3.well``), which the flat extracted netlist does not
have, and ngspice dropped those names without a word. The deck now saves each of those nets
under both names, and the check still fails on any device net left unsaved.

Core testbench: the output named like its measure
-------------------------------------------------

The first run of ``benches/core_load.sp`` under ``signoff run signoff/cp_core.toml`` gave
no value, because ``vout_pp`` was exactly 0. The deck named the core's output node ``vout``,
and once ``meas tran vout`` had made a vector of that name, ``v(vout)`` in the next measure
read that constant instead of the node. The output node is now ``rail``, as in the
whole-circuit testbench.

Planted circuit fault no longer reached the simulation
------------------------------------------------------

Once cp_core had a layout, the fault that puts each native's gate on its cathode patched the
schematic of cp_stage_n alone. The whole-circuit run simulates the extracted core, which the
patch did not touch, so ``boost_typical`` did not move; the unmatched extraction also left a
net that the junction check had not saved, and the run gave no value. The patch now makes the
same slip in the drawn core as well, LVS matches, and ``boost_typical`` fails as intended.


Co-simulated control logic: time reversal in the Icarus shim
------------------------------------------------------------

The first ``load`` run with cp_ctrl in Icarus passed at 1.62 V but gave no value at typical.
ngspice printed "time reversal in Icarus Shim VPI" four times at 20.0 us, where pump_en rose
and the phases started. ngspice had rejected a step at that edge and stepped back 0.94 ns,
while Icarus had already advanced past that time, and the shim reports any step back of more
than one tick. The time unit was 1 ps. The co-simulation wrapper now sets a timescale of 1 us
with a 100 ns precision, which cp_ctrl takes since it carries none of its own and holds no
delays. The outputs still change at the time of the clock edge that ngspice hands over,
because the shim never reports an output earlier than the step that caused it.


Dout's sampled well: scratch runs
---------------------------------

Dout's well is now sampled from n5 during a pulse at each phi1 rise. The scheme was first
tried on the extracted core of commit a2a85f4, with the new devices added by hand to its
netlist (so without wiring of their own) and the pulse generator added to cp_clkgen's
schematic netlist, in copies of the ``load`` and ``noload`` run folders of ``signoff sim``
run by hand in ngspice at typical, slow and fast. Each failure below was met in those runs.

The first pulse was about 1 ns wide at typical instead of the intended 5 ns. The starved
stage had its limiter (NMOS, L = 8 and later 20) on the ground side of the switch, and the
limiter's channel charge took the delay node from 1.8 V to 0.46 V within 1 ns as the switch
closed. The limiter now sits next to the delay node, as in the dead-time stages.

With the NAND of phi1 and the delayed signal driving the series MIMs directly, the gate of
the sampling switch rose with phi1 by up to 90 mV before the pulse began, because the
series pair leaves the pulse line only a few fF to ground. The gate then stood above the
well, and the drain junction of the hold device was forward-biased by 72 mV at slow and
65 mV at fast. A separate driver inverter and 27 fF of gate capacitance on the line brought
that junction to 20 to 27 mV. Without the line capacitor the efficiency was 0.35 % higher.

A 10 um MIM from the well to vdd let the well drop by 57 mV at each phi1 fall, through
Dout's source junction, while the gate stayed, which forward-biased the hold device's drain
by 40 to 56 mV. A 14 um MIM brought it under 21 mV.

Widening the switches of D3 and D4 from W = 10 to 20 took their junctions at typical from
121 to 104 mV but cost 0.11 V of output at slow (4.24 V), and W = 40 cost 0.33 V. Both
switches of a stage conduct together for a moment at each edge, and the wider pair passes
more charge back. The rise of both phases was slowed instead: the output PMOS of phi1 went
from W = 10.5 to 2.6 and that of phi2 from 7 to 1.75. D3 and D4 fell to 66 to 74 mV at
typical, with no loss of output.

The slower phi1 rise moved n5's peak later, to 14 ns after phi1's mid-swing at fast, and a
pulse 5 ns wide ended before it, leaving Dout at 121 mV at fast. A gate capacitor of
W = L = 2.5 um on the delay node made the pulse 36 ns wide at typical, 61 ns at slow and
25 ns at fast, and Dout fell to 16, 9 and 23 mV.

Without load at 1.98 V the hold device alone took about 420 us to charge the gate from 0 V at
slow. Until then the sampling switch stayed on, the well followed n5 down, vpump leaked back
into n5 through Dout's drain junction, and n5's low level rose until C5 saw 5.16 V against its
5.0 V rating (stress margin -0.156 V at slow, -0.095 V at typical). A diode-connected PMOS
from vpump into the gate (W = 0.42, L = 4) charges it to within a threshold of vpump at
once. The least margin returned to 0.105 V at slow, on the clamp's shunt as before.

The middle node of the series pair touches only the two MIMs, so the operating point found no
dc path: ngspice's gmin and source stepping failed and it fell back to a transient operating
point. Every configuration now sets ``rshunt=1e12``, which leaks 6 pA from a 6 V node.

On the schematic, which has no capacitance from the n-wells to the substrate, D4's drain
junction reached 116 mV at fast as phi2 falls in under 1 ns and couples D4's well below n5.
The extracted core, whose wells carry 12 fF each to the substrate, gave 36 mV at the same
place. The row is judged on the extracted core.

Junction figure against the time step
-------------------------------------

The junction events of the sampled design last a few nanoseconds, so the ``load`` testbench's
largest step of 20 ns was checked once at typical, the corner with the worst figure. A copy of
the run folder of ``signoff sim signoff/cenboost.toml load --corner typical`` on the tree of
commit 1e91e56 (extracted core), run by hand in ngspice with the largest step at 2 ns, gave
74.91 mV against 72.73 mV with 20 ns, both at D4's drain junction. D3's well gave 68.40
against 68.53 mV and Dout's 14.81 against 14.86 mV. The difference is under 10 mV, so the
step control was left as it is. The 2 ns run took 8.3 minutes against about 1.5.

Layout: ring contacts merged into a slot
----------------------------------------

Dout's sampling switch shares a side of its guard ring with Dout. Placed on the same row, its
ring contacts fell half a pitch from Dout's and merged with them into a 0.17 by 3.4 um slot,
which neither Magic's rules nor the kit's KLayout deck flagged. The switch is placed 0.17 um
lower, so that the contacts of the shared side coincide.

Model: 0.33 V high at slow
--------------------------

The model read 4.680 V at slow against the transistors' 4.348 V (7.6 %), 5.115 against
5.055 V at typical and 4.962 against 4.805 V at fast (``signoff sim signoff/cenboost.toml
model --corner typical,slow,fast`` on commit f25482f). The cause was found node by node in
scratch runs on copies of that run folder, with the extracted core's pump nodes saved and an
ammeter in every transfer device, run by hand in ngspice. At slow each diode passed the same
51.3 nA (205 fC a cycle) and the well switches carried under 1 nA, so no charge leaked back
down the chain. The drops of D0 to D4 agreed with the model's within 8 mV. The steps did
not. From n1 to n5 the transistors' nodes rose by 1.345, 1.337, 1.283, 1.226 and 1.285 V,
the model's by 1.368, 1.363, 1.340, 1.321 and 1.344 V, 261 mV in all. Dout dropped 876 mV
against the model's 821 mV.

The steps were short by the capacitance of the transfer devices and their well switches,
which an extraction of capacitance alone leaves out. An AC analysis of the extracted core
with its nodes held at their settled levels found 28 to 37 fF between n3 and n4 and between
n4 and n5, where the wiring gives 0.8 to 5 fF. Each of those nodes carries a PMOS stage with
two W = 10 um well switches, whose gates and junctions couple it to its neighbours, which
swing the other way. The model now solves the charge balance of every node at once, with the
capacitance between each pair of nodes, and the bench measures that capacitance on the
transistors of the extracted core at the model's own levels. Simpson's rule over the start,
middle and end of the swing stands for the charge along it. Taken at the two ends alone,
the capacitance left the steps of n3 to n5 22 to 41 mV short, because the junction and gate
capacitances are larger at the ends of the swing than along it.

Dout's drop was short twice over. Its current at the end of the transfer was taken as
2 f C S, as if vpump were not drained meanwhile, while the load sets a floor on it (23.4 nA
at slow, where the old model took 16.0 nA). And its well is held at n5's level when the
sample pulse ends, which stands above n5 at the end of the transfer by 0.12 V at slow in the
transistors (0.117 V in the model) and by 0.22 V at fast in the model, so Dout conducts with
its body above its source. The bench now sweeps Dout's own device with its
well held 0 to 1.5 V above its anode, and the model takes the drop at the droop that the
charge passed after the sample gives. Dout's drop is then 872 mV at slow against 876 mV.

The same runs showed the model's input power 8 % high at slow. A phase drew the charge for
the whole rise of its nodes, while part of that rise happens as the other phase falls, when
the rising phase is still held at ground and its nodes dip by their coupling to the falling
ones. That part comes through the buffer's NMOS and costs the supply nothing. The phases drew
885 and 622 fC a cycle in the transistors, where the model gave 979 and 719 fC. Running the
clock generator on the charge that its phases really draw, instead of grounded pump
capacitors, left its own power at 0.096 uW, so that was not the cause.

Two of the bench's own measurements were wrong at first. Node levels taken as a phase passed
90 % of its fall read every node 0.13 V low, because a node follows its phase at once, so the
level is now taken 20 ns before the fall's mid-swing. The walk that finds the clamp's
transistors treated every body of the chain as a net to avoid, and the natives' bodies are on
vss, so it found the shunt alone and read 13 nA of the clamp's 26 nA at typical. Ground is
now left open to the walk.

Clamp: a sharp knee that settled too slowly at slow
---------------------------------------------------

With a native leaker of W = 2, L = 1 the clamp's node g stood at 0.45 V at typical with 50 nA,
under the shunt's threshold, so the 26 nA that the clamp took ran through the diode stack and
the saturated leaker. A skip of the pump saves nothing while that current flows. DC sweeps of
the clamp alone (scratch decks run by hand in ngspice, not kept) put the 1 nA point of that
clamp at 4.03 V at typical and 3.5 V at fast, 1.1 to 1.5 V under its knee. A leaker of
W = 0.42, L = 8 carries 10 pA at ss and 0 C and about 1 nA at ff and 70 C, and six narrow
diodes (W = 0.5, L = 20) above it gave 5.26 V at 100 nA at typical, 5.26 V at ss and 0 C and
5.22 V at ff and 70 C, with under 1 nA below the knee.

That clamp was drawn and extracted (commit f336d39), and without load at slow and 1.98 V its
rail was still rising by 0.55 mV/us at the end of the run, 43.8 mV over the settled window
against the 30 mV of ``clamp_settled``. The shunt takes the surplus from vpump directly, so
the stack carries only the leaker's 10 pA at slow, and each node of the stack carries its
diode's n-well, 12 to 60 fF to the substrate in the extraction. With 10 pA the stack follows
vpump with a time constant of milliseconds. The schematic has no well capacitance and gave
3.0 mV. A leaker of L = 4 raised the knee to 5.51 V at typical and 5.54 V at fast, over the
5.5 V of ``vout_unloaded``. A capacitor from vpump to g coupled the start-up ramp into g at
slow, where the leaker cannot hold it, and the shunt held the rail at 1.94 V. The clamp of
five diodes (W = 1, L = 4) over the native of W = 2, L = 1 is built again. It settles within
1.7 mV at slow, and the regulated mode's saving is limited by its current below the knee.

Skipped bursts through the output filter
----------------------------------------

Scratch runs on the schematic (a comparator built from an XSPICE flip-flop sampled vpump at
each clk rise and drove the clock generator's enable, not kept) gave 80 mV of ripple at fast
with Rf of 2 Mohm, Cp of three units and Chold of four. At fast the pump delivers about three
times the load, so each burst carries three cycles of load charge. The ripple falls roughly
with Rf Cp Chold. Ten units with 3 Mohm gave 38 mV, and twelve or thirteen units with 3 Mohm
gave 18 to 25 mV. More output capacitance slows the start-up at slow, and with thirteen units
the rail still rose by about 18 mV over the settled window there. Cp is seven units and Chold
six. With 3 Mohm the core's output at slow transistors and low capacitors read 3.998 V on the
extracted core, so Rf is 2.5 Mohm, which gives 4.019 V.

Wells of D3 and D4 after a skipped cycle
----------------------------------------

With both phases held low through a skip, the regulated load testbench at typical
(extracted core) gave 265 mV at D3's source junction and 187 mV at D4's drain junction, at the
first phi1 rise after a skip. During the skip n3 sat at 3.13 V and D3's well followed n4 down
to 3.85 V through the switch that ties it to n4. phi1 then took n3 to 4.79 V in a few ns while
the other switch, gated by n4 at 3.97 V, had under a threshold of drive. In continuous pumping
phi1 rises 13 ns after phi2 falls, and the well has no time to follow n4 down. Phase 1 of
cp_clkgen is now an and-or-invert gate that holds phi1 high while the enable is low, so a
skip stretches a phi1-high half cycle and ends with the usual phi1 fall and phi2 rise. The
same run then gave 72.6 mV.

cp_skip: a leaker weaker than the clamp's
-----------------------------------------

cp_skip was designed beside the sharp clamp of the note above, with a copy of its six narrow
diodes, so that its trip point follows that clamp's knee over process and temperature. With
that clamp's leaker its sense node equals the clamp's g, 0.2 to 0.45 V at the knee, where the
sense transistor cannot pass enough current to trip under the knee. A leaker of W = 0.42, L = 20 carries 0.37 to 0.40 times the clamp's, and the
trip then stands 0.07 to 0.25 V under the clamp's 2 nA point (cp_skip's testbench at the three
corners and four crossings). The sense node is restored only by that leaker, so it follows
vpump with a time constant of about 3 us at fast, 28 us at typical and 250 us at ss and 0 C.
The clamp built in the end is the soft one, whose current at cp_skip's trip point is 10 to
20 nA at typical, so the regulated mode saves only the surplus above it.
With ngspice's default step control the testbench stepped across latch decisions and settled
some the wrong way, so it sets reltol = 1e-4 and trtol = 1.

Regulated ripple at fast
------------------------

The regulated load testbench at fast (extracted core of commit f336d39, with the sharp
clamp, cp_skip and cp_clkgen as schematics) gave 71 mV of ripple against the specification's
30 mV, with 30 % of cycles pumped in bursts
of two or three deliveries and four or five skips. Two delays make each burst longer than the
one cycle that the filter was sized for. cp_skip decides at a clk rise, cp_ctrl moves pump_en
at the next fall, and by then the rise has already started the refill for one more delivery.
And the sense node lags vpump by about one cycle at fast, so the decision that stops a burst
comes a cycle late again. At typical, where the pump delivers less surplus, the same bench
gave 24 mV. With the soft clamp back (commit 7e6833a) the ripple at fast is 46 mV, since the
clamp takes part of each burst. The row stays on the pending list with its attempts. Two remedies are open. The
skip decision can be taken inside the clk-low half, after the delivery, and gate the clock
generator's enable before the next rise, which the and-or-invert gate allows at any time while
clk is low. And the sense path can carry more current at its trip point, up to the 2 nA that
its budget allows, with wider diodes to keep the trip under the clamp's knee. A first try of
the second (diodes of W = 1 to 2.5 with leakers of L = 4 to 8) moved the trip to 5.08 V at
typical, where the clamp already takes 4.9 nA, or out of the testbench's range.

Load testbench: phase edges after a skip
----------------------------------------

The load testbench measured the dead time and the sample pulse at the phase edges after
1.192 ms. In the regulated mode at fast the pump skipped those cycles and the measures found
no edge, which voided the run. The testbench now takes the last fall of each phase and the
rise of the other after it.

A shunt on every node moved the clamp's knee
--------------------------------------------

The configurations set ngspice's ``rshunt=1e12``, a 1 Tohm resistor from every node to ground,
so that the middle of cp_outdiode's series pair had a DC path for the operating point. With
the narrow clamp diodes and their 10 pA leaker at slow, the sign-off run on commit f336d39
gave 5.609 V without load at slow and 1.98 V, against 5.5 V, and a stress margin of -0.148 V.
The clamp's own testbench with the sign-off run's header put its 100 nA point at 5.640 V with
the option and 5.257 V without it at slow, 5.353 and 5.260 V at typical, and 5.229 and
5.217 V at fast. cp_skip's trip point moved the same way, from 4.81 to 4.99 V at typical.
The whole-circuit testbenches now start every node at 0 V with ``uic``, as the supply does, so
that no operating point is needed, and only the model's AC decks, which hold the core at one
point of its cycle, keep the option.

cp_skip at slow: the supply ramp holds skip high
------------------------------------------------

Without the 1 Tohm shunts, the regulated load testbench at slow (commit 7e6833a, extracted
core) pumps only 80 % of the cycles and leaves the rail at 3.33 V, far under the trip point.
cp_skip's own testbench started from 0 V shows why: the rise of vpump couples through the
diode stack into the sense node, which stood at 1.7 to 2.0 V in the first tens of us, and the
leaker, 3.6 pA at ss and 0 C, empties it at about 1 mV/us, so the latch reports skip for
milliseconds. In the whole circuit vpump follows the supply ramp through Cp and Chold, 1.8 V
in 10 us, and then the start-up. The shunts had emptied the node about twice as fast, which
hid the fault. The sense node needs a discharge while the pump starts, or a leaker that does
not spread a hundredfold over the corners. The next note found the cause elsewhere.

cp_skip: the n-wells of the sense diodes
----------------------------------------

Each of cp_skip's six sense diodes sits in its own n-well tied to its source, so every node of
the stack carries a well junction to the substrate, which the kit's transistor model leaves out
and the schematic did not have. The extraction of cp_core puts 4.5 fF on each well of the
clamp's W = 1, L = 4 diodes and 12 to 60 fF on the W = 0.5, L = 20 diodes of the withdrawn
sharp clamp. Scratch runs with 12 and 36 fF on each node of cp_skip as built on commit
7e6833a (not kept) showed what the drawn cell would do. The cell's testbench, with vpump ramped
at 2 V/ms, tripped at 5.04 V instead of 4.85 V at typical and never at slow, and the regulated
load testbench (extracted core) ended at 3.19 V with 332 mV of ripple at typical and at 4.55 V
with 285 mV at fast. A leaker of 10 pA to 0.4 nA takes tens of microseconds to move those wells.
The wells also hide the start-up fault of the note above, which came from the stack's gate
capacitance coupling the supply ramp into the sense node. With them the sense node stays under
30 mV through the ramp at slow.

Two other stacks were tried in the same way and dropped. Six diodes in one well tied to vpump
follow vpump fast, but their body effect spread the trip from 4.52 V at fast to over 5.4 V at
slow, and the coupling to vpump held the sense node at its trip through the start-up ramp, so
the rail stuck at 3.08 V at typical. Four 5 V NMOS diodes in the substrate have no wells, but
tripped at 4.13 V at fast and 4.92 V at slow.

The diodes are now W = 0.5, L = 4, whose wells are estimated at 5 fF each and drawn into the
schematic as loads, over a leaker of W = 0.42, L = 5. The trip points stay near the old ones
(4.81, 5.08 and 4.54 V rising at typical, slow and fast) with 0.20, 0.04 and 1.81 nA through
the sense path (cp_skip's testbench on commit b105b68). The regulated rail at slow now follows
the clamp mode, but the leaker alone empties the wells when vpump falls, so the stack lags
vpump's fall by several cycles at typical and the pump skipped in runs of up to seven cycles.
Before the skip limit of the note below, the regulated ripple was 101 mV at typical and 81 mV
at fast (``signoff sim`` of the load testbench on the uncommitted tree).
A faster fall needs more leaker current, and the leaker's tenfold spread from typical to fast
puts the fast corner over the 2 nA of the sense path's budget first. A capacitor from vpump to
the sense node would carry the fall at once but also the start-up ramp, which the leaker of
38 pA at slow cannot hold back.

Regulated mode without load
---------------------------

Without load at 1.98 V the regulated mode lets vpump fall by a whole burst's droop before
cp_skip releases the pump, and the rail swings by 65 mV at typical and fast, against the
30 mV of ``clamp_settled`` (regulated variant on commit 7e6833a). The clamp mode holds the
same row within 4.1 mV. The causes are those of the ripple at fast above.

Dout's well while the pump is disabled
--------------------------------------

The testbench with en low from 600 us and the 50 nA load (``disabled``, clamp mode) found that
Dout's well keeps n5's last peak while the load empties vpump. phi1 stands high, so no sample
pulse comes, and leakage moves the well by only 0.04 to 0.07 V per ms. vpump falls to about
0 V and the well stays at 5.0 to 5.8 V, so Dout's gate, the hold device's gate and the
diodes beside them see up to 5.82 V against their 5.5 V rating. The least stress margins on
the extracted core of commit 1a0dd35 were -0.320 V at typical, -0.098 V at fast and
+0.504 V at slow.

A sample pulse at every clk fall while pump_en is low was tried first (schematic of cp_clkgen,
extracted core, scratch runs not kept). It also sampled during the skips of the regulated
mode, where the well then followed n5's slowly falling high level, and n5's next peak stood
147 mV above the well at the first phi1 rise after a skip. The review of the change found the
same. Two diode-connected PMOS (W = 0.42, L = 4) in series from the well down to vpump, inside
Dout's own well, were built instead. They stay off while the well stands about 1 V above vpump
in normal pumping and hold it within two of their drops of vpump once the pump stops, without
a clock or a control signal.

The same testbench, read by the junction check (``benches/devices.py junction`` over the last
1.6 ms of its runs in the clean-clone CI on commit 42ca263), shows a forward bias that no row
judges. The load empties vpump faster than the clamp's leaker empties the clamp's diode stack,
so k1 stands above vpump, and the top diode's drain junction to its well (on vpump) conducts by
531, 611 and 394 mV at typical, slow and fast. Only the stack's own node charge flows through
it. It stands on the pending list, with no attempt yet.

Dout's well after a run of skips
--------------------------------

With cp_skip's slower stack the regulated mode skips in runs of up to seven cycles at 50 nA
and over twenty at 5 nA, and vpump falls by 150 to 200 mV during a run. The first sample pulse
after the run lets the well fall to n5's new peak while the two series MIMs hold the switch's
gate gs, so gs lands above the well when the pulse ends and the hold device brings it down
only over a few hundred ns. That junction was forward-biased by 114 mV at typical and 112 mV
at fast in the regulated load testbench, and by 159 mV after the load step. A MIM of 40 fF
from gs to the well cured it in scratch runs (43.7 mV), but the review showed that it takes
the pulse's drive at gs to 0.91 V at 1.62 V, under the switch's threshold at slow, so it was
not built. cp_ctrl now grants at most two skips in a row, so the well never has to fall more
than two cycles of droop in one pulse. Scratch runs with cp_ctrl recompiled gave 72.2 mV at
typical (D4's drain, as in the clamp mode) and 62.6 mV at fast, and 72.7 mV through the load
step. The ripple also fell from 101 to 57 mV at typical and from 81 to 41 mV at fast, and the
rail without load at 1.98 V settles within 7.3 mV at typical and 13.9 mV at fast. With one
cycle in three pumped at least, the rail rises toward the clamp mode's level below about
35 nA at typical (5.06 V at 5 nA), though the input power still falls to about a third of the
clamp mode's, and the efficiency at 50 nA fell from 25.0 to 24.3 %. A limit of one skip gave 49 and 41 mV of ripple and 24.8 %. The
regulated variant of the sign-off run on commit b105b68 gives junctions of 72.1, 53.0 and
60.8 mV at typical, slow and fast (72.7 and 60.7 mV through the load step), 49.6 and 44.5 mV
of ripple at typical and fast, 7.3, 5.0 and 13.8 mV without load at 1.98 V, and 23.4 %.

Regulated efficiency
--------------------

The regulated mode misses its own row of 30 % at typical (23.4 % in the regulated variant of
the sign-off run on commit b105b68, 24.3 % in the model bench's own transistor run on the same
commit). The model bench's transistor runs put the input power at 1.204 uW for 76.9 nA pumped
in the clamp mode and at 0.958 uW for 62.1 nA in the regulated mode, 15.6 and 15.4 uW for each
uA that the pump delivers, against the 10.8 uW of (N+1) Vdd alone. The rest is the clock
generator and the charge that each stage's strays take, which the mode saves only in
proportion. Even with no clamp current the pump would deliver 50.2 nA (the load and cp_skip's
sense path) for about 0.78 uW, which gives 29.9 % at the regulated rail of 4.65 V. The row
needs a clamp that takes nothing at the trip point and a trip closer to 5 V, and the sharp
clamp that did that settled too slowly at slow (note above). Lowering the trip from 4.88 to
4.81 V with the leaker of L = 5 raised the efficiency from 24.4 to 25.0 % in scratch runs, and
the limit of two skips in a row took it to 23.4 % in the sign-off run.

The control logic's own supply
------------------------------

The whole-circuit testbenches ran cp_ctrl through d_cosim, whose bridges draw nothing, so the
efficiency row left the logic out. cp_ctrl as the stock flow built it had all 18 flip-flops on
clk and three clkbuf_8 in its clock tree. Simulated alone from the flow's layout, extracted,
it drew 365 nW at typical, and the load testbench counting it gave 15.9 % and 1.584 uW in the
clamp mode (``signoff sim`` with the load testbench as it now stands and cp_ctrl as it was on
commit b0e7a24). The same cells from the kit's SPICE library without the layout drew 158 nW,
so the cells' own wiring and junctions weigh more than half. A first full-length run of the
extracted logic took 12 minutes and, at ngspice's default tolerances, let a flip-flop of the
ready count flip at 1.62 V within one long step, which tight tolerances mend at ten times the
cost. The testbench therefore starts the logic in its settled state from initial conditions on
each flip-flop and measures eight periods.

Clock gating is the fix, in three steps, all at typical in the clamp mode on the extracted
logic (``signoff sim`` of the load testbench, and its logic run repeated by hand):

- a gate on every flop but the two first synchroniser stages, with the flow's default clock
  tree, which balanced latency with five delay buffers and three more on the ungated clock:
  not measured, since the ungated tree alone switched eight buffers at every edge;
- the same with the tree built of clkbuf_1 without delay buffers or dummy loads: 33.7 nW,
  20.1 %, too thin a margin;
- the first synchroniser stages behind the gate as well, which leaves its latch the only cell
  on clk, with the synchronisers and the ready count on gates of their own behind it:
  10.6 nW and 20.47 % in the clamp mode. In the regulated mode, where the first gate opens
  at every period for pump_en and the skip count, the logic draws 134 nW and the efficiency is
  20.6 %; with the synchronisers and the count still on the first gate it drew 193 nW, 19.6 %.

These runs kept ngspice's default tolerances. The curves' regulated sweep then showed a flop of
the extracted logic flipping within one long step at fast, so the logic's run now keeps reltol
at 1e-4, which costs about twice the time. The sign-off run in the clean-clone CI on commit
11dcadd gives 11.0 nW and 20.5 % in the clamp mode, and 127 nW and 20.7 % in the regulated
mode.

The clamp at the skewed sf corner
---------------------------------

With slow NMOS and fast PMOS (the sf corner), 1.98 V and no load, the unloaded rail settles
at 5.887 V at 0 C and 5.543 V at 70 C, over 5.5 V (``signoff sim benches/skewed.toml noload
--corner sf_cold_1v98,sf_hot_1v98`` on commit 77b3b72, extracted core). The cause is that the
clamp's knee follows its NMOS devices, the shunt and the native leaker, more than its PMOS
diode stack. Its cell testbench (``scripts/cellsim clamp typical --process sf --vdd 1.98
--temp 0``, schematic) takes 10 nA at 5.28 V and stays under 30 nA up to 5.8 V, against
4.67 V and 5.18 V at typical. At 70 C it takes 10 nA at 4.62 V and 100 nA at 5.48 V. At the
opposite skew, fs at 1.98 V and 0 C, 10 nA flows already at 4.50 V. No fix was made. The
specification binds the typical, slow and fast corners, where the rail holds, and the
datasheet's Limitations state the sf figures. ``scripts/cellsim`` now accepts the sf and fs
processes for this.
