Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read
only the specification and the plan. They worked concrete cases by hand and simulated
nothing. The table keeps each finding with the fix taken and the test or run that covers
it. A second reading of the plan added finding 11, and the settled waveforms of the whole
circuit added finding 12. Findings 13 to 18 come from the review of the plan's sections for
Dout's well and the regulated mode, before either was built, findings 19 to 23 from a
review of the change as built, findings 24 to 27 from a second reading of the regulated mode
against the circuit as built, findings 28 and 29 from the review of the phase hold, and findings 30 to 43 from the
reviews of three changes made for the disabled state and the regulated mode. Runs named here are ``signoff run signoff/cenboost.toml``, which
simulates cp_core as extracted from its layout and cp_clkgen as a schematic, the crossings
run ``make crossings`` (tabled in ``doc/crossings.rst``), and leaf testbenches run with
``scripts/cellsim`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The output equation counted the output diode twice, so a model built on it reads
       5 to 15 % low (4 stages, 0.5 V drops, no load: 6.5 V, not 6.0 V).
     - blocks model_agreement
     - N+1 drops, each at its own bias, and the load term I/(f C) without the paper's 2 pi.
     - The known-answer tests in ``tests/test_model.py``: four stages without load or
       strays (6.5 V), the load term without 2 pi, the coupling between nodes of opposite
       phases counted against both steps, the output diode's end current with the load's
       floor against a stepped transfer, vpump's end level above its mean, the ripple of the
       half-period transfer against a stepped filter, the phase charge drawn while each
       phase is up, and the efficiency formula (55 % for six stages from 1.2 to 7.36 V with
       alpha = 0.1, and the power breakdown reducing to it). The ``model_agreement`` row,
       met at typical with the model's output 0.27 % from the transistors', and the model
       printed at slow and fast (0.33 and 0.13 %) by ``signoff sim signoff/cenboost.toml
       model --corner typical,slow,fast`` on commit 8fb8ef2.
   * - 2
     - A pump sized at typical is about 0.8 V too strong, and the clamp burns the surplus at
       typical (efficiency 12 to 16 %).
     - blocks efficiency, input_power
     - The chain is sized at its weakest, ss at 1.62 V and 0 C with low capacitors, and
       no stronger. On the extracted core that takes one 0.82 pF unit a stage (Rout about
       24 Mohm).
     - ``efficiency``, ``input_power`` and ``vout_loaded`` rows on the extracted core, and
       the crossing with low capacitors. The sweeps of N and C are recorded in the design
       notes.
   * - 3
     - A passive diode stack cannot hold 5.45 V at slow without load and stay off at
       typical with 50 nA, because five devices spread by about 0.9 V.
     - blocks vout_unloaded or efficiency
     - The stack sets the knee and drives a shunt NMOS. A native leaker that tracks the
       stack over process and temperature narrows the spread of the knee.
     - ``vout_unloaded`` and ``efficiency`` rows on the extracted core, the clamp's I-V at
       three corners and at the crossings (``benches/cells/clamp.sp``), and the locked
       ``clamp_settled`` row for the loop.
   * - 4
     - Clamp current through Chold set the ripple at fast to 42 to 100 mV.
     - blocks ripple
     - The clamp sits on vpump with Cp, and Rf with Chold filters vout. Cp and Chold share
       seven units evenly, and Rf is 2 Mohm.
     - ``ripple`` row at every corner and crossing, ``startup`` row, on the extracted core.
   * - 5
     - The top of the chain and Chold exceed their ratings at 1.98 V without load.
     - blocks device_stress
     - Five stages, natives only up to n3, PMOS in switched wells for D3, D4 and Dout. Cp
       and Chold are returned to vdd. Capacitors are checked too.
     - ``device_stress`` row at every corner and at the crossings with 1.98 V, on the
       extracted core, with the ratings in ``doc/ratings.rst``.
   * - 6
     - 1.8 V devices see 1.98 V against their 1.95 V range.
     - blocks device_stress
     - cp_clkgen uses 5 V devices only. The standard cells of cp_ctrl are written down as
       an exception.
     - ``device_stress`` row, ``doc/ratings.rst``.
   * - 7
     - n4 is pulled below ground on the first phi2 edges, forward-biasing D3's junctions.
     - risks junction_forward
     - Cp and Chold are returned to vdd, so vout follows the supply ramp.
     - ``junction_forward`` row on the extracted core, met at every corner since Dout's
       well is sampled (finding 12), and the printed start-up figure
       ``junction_fwd_startup_mv``.
   * - 8
     - The native threshold under body bias was understated by up to 0.25 V a stage.
     - risks budgets, model_agreement
     - Drops taken from DC sweeps of each device at its own source bias and corner.
     - DC sweeps of the stage cells at their source bias (``benches/cells/drops.sp``), at
       the corners and at the crossings, and the drops that the ``model`` bench reads from
       a sweep of each device over current and cathode bias at the same corner, Dout's also
       over the height of its well above its anode. The tests
       ``test_body_diode_between_offsets`` and ``test_sample_droop_against_a_stepped_transfer``
       in ``tests/test_model.py``. The bench prints each drop of the model beside the
       transistors' (within 14 mV at every corner on commit 8fb8ef2).
   * - 9
     - A 10 ns dead-time floor built from inverter chains costs more than the clock
       generator's power budget.
     - risks input_power
     - A current-starved stage whose limiting device has its gate on a rail sets the dead
       time.
     - ``input_power`` row, ``dead_ns`` printed by the ``load`` testbench and by the
       clock generator's own testbench at three corners.
   * - 10
     - cp_ctrl as transistors would make every whole-circuit run about ten times longer.
     - risks CI time
     - cp_ctrl acts through d_cosim with Icarus in the whole-circuit testbenches.
     - The CI wall time printed by ``.ci/run``. Every whole-circuit run takes about as long
       with cp_ctrl co-simulated as before it was added (60 s at typical).
   * - 11
     - After a re-enable from a discharged rail there is no supply ramp, so at slow, 0 C and
       50 nA the rail reaches only about 3.9 V after 256 cycles, yet rdy rises.
     - blocks the use of rdy
     - Resolved by a slow run that re-enables from a discharged rail, which shows the count
       of 256 cycles long enough for the chain as built. Its smaller output capacitance
       (seven 0.82 pF units) charges faster than the plan's estimate. At slow the rail
       reaches 4.0 V 411 us after en rises and stands at 4.34 V when rdy rises after
       1030 us (commit 1e91e56). At the crossing with low capacitors it reaches 4.0 V in
       638 us and stands at 4.07 V.
     - The ``reenable`` testbench (``benches/reenable.sp``) and its row
       ``rdy_after_reenable`` at slow, and the same testbench at the crossing with low
       passives, run once outside CI.
   * - 12
     - Dout's well switch is gated by Dout's own terminals. On the schematic at typical, at
       the phi1 rise near 1192.014 us, n5 rises 1.5 V in about 1.5 ns while the well waits
       near 5.41 V, and the source junction is forward-biased by 0.33 V for about 3 ns.
     - blocks junction_forward
     - Resolved. Dout's well is sampled from n5 by a PMOS switch whose gate the pulse
       ``sample_n`` of cp_clkgen pulls down through two series MIMs at each phi1 rise, and
       a 14 um MIM to vdd holds the well between pulses. Dout's well now stands at most
       14.9 mV under n5 at typical, 9.8 mV at slow and 20.4 mV at fast.
     - ``junction_forward`` row at every corner, met (72.7, 53.7 and 42.3 mV, all at D3 or
       D4), with each well's figure printed beside the worst, in ``signoff run
       signoff/cenboost.toml`` on commit 1e91e56. The planted fault
       ``sample_pulse_on_phi2`` is caught by the same row.
   * - 13
     - The change for Dout left D3 and D4 with switches gated by their own terminals. The
       settled waveforms on commit a2a85f4 (extracted core, typical) gave 113 mV at D3's
       source, 115 mV at its drain and 121 mV at D4's drain, each above 100 mV for 0.3 to
       0.45 ns a cycle, hidden behind Dout by the single worst figure.
     - blocks junction_forward
     - The rise of both phases is slowed (output PMOS of phi1 from W = 10.5 to 2.6, of phi2
       from 7 to 1.75), so that the switches keep up. Sampling those wells too would have
       cost about 0.2 V of output, and wider switches cost 0.11 V at slow for W = 20. The
       load testbench prints the forward bias of each well beside the worst.
     - ``junction_forward`` row, ``junction_fwd_xd3_well_mv`` and
       ``junction_fwd_xd4_well_mv`` printed at every corner (68.5 and 72.7 mV at typical),
       and ``core_loaded_caps_low`` (4.070 V) in ``signoff run signoff/cp_core.toml`` on
       commit 1e91e56.
   * - 14
     - A well-switch gate lifted by phi1 is off as n5 rises and its MIM holds vpump against
       0 V (5.12 V at typical), and an inverted b1 falls before n5 rises and drags the well
       towards n5's low level.
     - blocks junction_forward, device_stress
     - The pulse is made from phi1's own rise, inside phi1's high phase, and reaches the gate
       through two 8 um MIMs in series, each under half of gs against the pulse line.
     - ``device_stress`` row (least margin 0.115 V at slow, 1.98 V, on the clamp's shunt),
       the pulse timing printed by ``benches/cells/clkgen.sp`` and the ``load`` testbench,
       and ``benches/cells/outdiode.sp`` at three corners.
   * - 15
     - A well lifted by a MIM from n5 follows n5's droop and lands 0.13 to 0.21 V low after
       each phi1 fall.
     - risks junction_forward
     - Not used. The well is coupled to vdd, not to n5, and the sample sets its level.
     - ``junction_forward`` row; the attempt with a MIM from n5 is recorded in the design
       notes (131 to 253 mV).
   * - 16
     - A well that no switch from n5 discharges is still emptied by a switch to vpump gated
       by n5, so the next phi1 rise meets the full step.
     - blocks junction_forward, device_stress
     - No switch to vpump remains. A diode-connected PMOS from vpump into the well defines
       it at start-up and conducts one way only.
     - ``junction_forward`` row and the printed start-up figure (463.8, 483.5 and
       508.7 mV at typical, slow and fast, during the first cycles).
   * - 17
     - Whole-cycle bursts of the regulated mode pass the output filter (39 to 95 mV).
     - blocks the regulated mode's ripple
     - Cp of seven units, Chold of six and Rf of 2.5 Mohm, 2.6 times the product of the three
       before, split as finding 27 asks. Still missed at fast, see finding 29.
     - ``ripple`` in ``signoff run signoff/cenboost.toml -D mode=regulated``, on the
       pending list at fast.
   * - 18
     - With reg low the stretch row is judged in the clamp mode, which cannot reach it.
     - cosmetic
     - The regulated variant is judged against every locked row, the stretch row included,
       and has its own efficiency row of at least 30 %.
     - ``efficiency_stretch`` and ``efficiency_regulated`` in the regulated variant.

Review of the change to the plan
--------------------------------

The circuit as built departs from the plan in three places: the sample pulse starts at
phi1's mid-swing, D3 and D4 are mended by slower phase edges, and a diode from vpump
charges the gate of the sampling switch at start-up. One reviewer who had no part in the
change read only the specification, the plan and a description of the change with its
scratch figures, worked its cases by hand from the kit's model files, and simulated
nothing. The findings and the runs that answer them follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - The stress row runs at 1.98 V only, but the well MIM and C5 see the most at
       1.62 V if the clamp holds n5's peak as the supply falls (estimated 4.88 V on the
       well MIM and 5.11 V on C5).
     - risks device_stress
     - None needed. n5's peak falls with the supply. The ``noload`` testbench at 1.62 V
       gave least margins of 0.304, 0.274 and 0.701 V at typical, slow and fast on a netlist
       of commit a2a85f4 edited by hand, which cannot be repeated, and 0.310, 0.288 and
       0.693 V with the committed deck on commit 7e6833a.
     - ``signoff sim signoff/cenboost.toml noload --corner typical,slow,fast --at vdd=1.62``
       on commit 7e6833a (extracted core). The locked row stays at 1.98 V.
   * - 20
     - The sampling switch has about 0.3 V of drive at slow, and wiring on its gate lowers
       the coupling of the series pair.
     - risks junction_forward
     - None needed on the drawn core. With the gate's wiring extracted, Dout's well stands
       at most 9.8 mV under n5 at slow.
     - ``junction_fwd_xout_well_mv`` in ``signoff run signoff/cenboost.toml`` on commit
       1e91e56.
   * - 21
     - At fast and 1.62 V the pulse grows to about 40 ns while n5's peak moves little, so the
       well could be left further under n5.
     - risks junction_forward
     - None needed. The pulse is 42 ns wide there and ends 23 ns after n5's peak, and the
       worst junction is 49.4 mV (D4).
     - ``signoff sim signoff/cenboost.toml load --corner fast --samples 0`` on the tree of
       commit 1e91e56, and the row ``sample_after_peak``.
   * - 22
     - The sampling switch conducts both ways, so a pulse that ended before n5's peak would
       lower the well rather than sample less. The margin should be a checked figure.
     - risks junction_forward
     - The project's row ``sample_after_peak`` holds the time from n5's peak to the end of
       the pulse above zero at every corner.
     - ``sample_after_peak``: 19, 34 and 13 ns at typical, slow and fast.
   * - 23
     - The pulse generator is missing from the power budget (about 60 nW estimated).
     - cosmetic
     - The input power at typical rose from 1.142 to 1.197 uW, and the efficiency fell from
       22.2 to 21.1 %, against 20 %.
     - ``efficiency`` and ``input_power`` rows.

Review of the regulated mode against the circuit as built
---------------------------------------------------------

The plan's section on the regulated mode was read again once Dout's well had landed, by one
reviewer who had no part in it and read the specification, the plan, the netlists, cp_ctrl
and the settled waveforms of the sign-off run on commit f25482f, and simulated nothing. A
scratch measurement of the clamp's current on the same commit (schematic view, a 0 V source in
series with cp_clamp, not part of the project) confirmed finding 24. The regulated variant
named below is ``signoff run signoff/cenboost.toml -D mode=regulated`` on commit 7e6833a.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - Skipping saves almost none of the clamp's current, because the clamp takes 26 nA at
       typical through its diode stack and saturated leaker, under the shunt's knee.
     - blocks the regulated mode's efficiency
     - A sharp clamp (six narrow diodes over a 10 pA to 1 nA leaker) was built and withdrawn,
       because its stack followed vpump in milliseconds at slow and missed
       ``clamp_settled`` (design notes). The clamp stays the soft one, and cp_skip's trip
       point stands where it takes 12 nA at typical. Open.
     - ``efficiency_regulated`` in the regulated variant, on the pending list; the clamp's
       current printed by the model bench in both modes.
   * - 25
     - A skip on pump_en clears rdy, so rdy never rises once the rail regulates.
     - blocks rdy in the regulated mode
     - A registered run from the synchronised en, pump_en = run and not skip on the falling
       edge, the count and rdy cleared by run alone.
     - The logic bench's cases of skip before and after rdy, reg toggled while pumping, and
       random skips against a reference model (0 failures); ``rdy_after_reenable_typical``.
   * - 26
     - A comparator of a few nA cannot drive a flip-flop's input without crowbar current.
     - blocks input power in silicon
     - cp_skip's latch decides at clk's rise and a set-reset latch holds skip full swing.
     - cp_skip's testbench: skip's edge 0.7 to 2.3 ns, settled 1.8 to 2.0 us before the fall,
       and 0.005 to 0.029 nA in the flip-flop's input stage at the three corners.
   * - 27
     - Neither Rf nor Chold alone gives the filter four times its time constant.
     - blocks the slow rows in both modes
     - Cp of seven units, Chold of six and Rf of 2.5 Mohm. The slow rows still hold in the
       clamp mode (ripple 14.1 mV, start-up 536 us, rail at rdy 4.249 V), and the core with
       low capacitors gives 4.027 V. With slow transistors and low capacitors rdy rises
       after a re-enable with the rail at 3.973 V, which stands on the pending list.
     - ``ripple``, ``startup``, ``rdy_after_reenable`` and ``core_loaded_caps_low``.

Review of the phase hold
------------------------

The regulated mode as first built held both phases low through a skip, which forward-biased
the wells of D3 and D4 by up to 265 mV at the first phi1 rise after it. Holding phi1 high
instead was reviewed before it was built by one reviewer who had no part in it and read only
the specification, the plan and a description of the change, worked its sequences by hand and
simulated nothing. The reviewer found no fault in the well sequences that the change mends,
and raised two others.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - With en low for a millisecond or more, Dout conducts while phi1 stands high, vpump
       decays with the load, and nothing empties Dout's well, so the hold device and Dout
       may see 5.5 to 7 V from gate to well. The old state with both phases low did the
       same.
     - risks device_stress
     - Confirmed by the ``disabled`` testbench (en low from 600 us, 50 nA): margins of
       -0.320 V at typical and -0.098 V at fast on commit 1a0dd35. Two diode-connected PMOS
       from the well down to vpump, inside Dout's well, now hold the well within two drops of
       vpump (findings 35 to 38).
     - ``stress_while_disabled`` at every corner, in the clamp mode.
   * - 29
     - Every burst is at least two deliveries: cp_skip decides at a rise, pump_en moves at the
       next fall, and the rise between them has already started the next refill. The plan's
       burst figures assume one.
     - risks the regulated mode's ripple and efficiency
     - None. Once cp_skip carried its wells, the lag of its stack set the length of the runs,
       not this delay (design notes). The decision could still move into the clk-low half
       and gate the clock generator before the next rise.
     - ``ripple`` in the regulated variant, on the pending list.

Review of sample pulses while the pump waits
--------------------------------------------

To mend finding 28, cp_clkgen's sample timer was to start at every clk fall while pump_en is
low, as well as at each phi1 rise. One reviewer who had no part in it read the specification,
the plan and a description of the change with the faults that it answered, worked its
sequences by hand and simulated nothing. A scratch run of the change (schematic of cp_clkgen,
extracted core, regulated mode at typical) gave 147 mV at Dout's source, as finding 31
predicts, and the change was withdrawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - A skip of one cycle still samples once at its end, 4 us after the peak, when n5 has
       drooped about 180 mV, and the gate gs lands that far above the well after the pulse.
     - blocks junction_forward in the regulated mode
     - Withdrawn. No sampling during skips.
     - Not built.
   * - 31
     - The last sample of a skip is taken at n5's drooped level, so n5's next peak stands
       about 0.17 V above the well until the pulse.
     - blocks junction_forward in the regulated mode
     - Withdrawn (147 mV in the scratch run).
     - Not built.
   * - 32
     - The gate that makes the trigger delays every pulse by about 1 ns, and the sample at
       fast must come within a few ns of n5's peak.
     - risks junction_forward at fast
     - Withdrawn.
     - Not built.
   * - 33
     - Runs of up to seven skips lift the regulated ripple to 101 mV at typical, whatever the
       sampling.
     - blocks the regulated ripple
     - Taken up by findings 39 to 43.
     - ``ripple`` in the regulated variant.
   * - 34
     - At cp_skip's trip of 4.81 V the regulated efficiency estimate is 29 to 32 %, not the
       plan's 32 to 35 %.
     - risks efficiency_regulated
     - None. The row stays on the pending list with its attempts.
     - ``efficiency_regulated``.

Review of the well diodes and the gate MIM
------------------------------------------

Two diode-connected PMOS from Dout's well down to vpump (for finding 28) and a MIM of 40 fF
from the switch's gate gs to the well (for the junction after a run of skips) were reviewed
before they were built, by one reviewer who had no part in them and read the specification,
the plan and a description of both with the scratch runs behind them, and simulated nothing.
The diodes were built and the MIM was not.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - With the MIM, the pulse reaches gs through 64 fF of 114 fF, so the switch's drive at
       1.62 V falls to 0.91 V, under its threshold at slow, and the well would rise at
       start-up only through Dout's junction.
     - blocks junction_forward at slow
     - The MIM is not built. At most two skips in a row bound the well's fall instead
       (findings 39 to 43).
     - ``junction_forward`` at every corner in both modes.
   * - 36
     - With the MIM, the regulated mode at fast still leaves gs 84 to 112 mV above the well
       after a long run of skips.
     - risks junction_forward at fast, regulated
     - As finding 35.
     - ``junction_forward`` and ``loadstep_junction`` at fast.
   * - 37
     - The plan's section on the regulated mode says that both phases stay low in a skip,
       while phi1 is held high.
     - cosmetic
     - The plan is not the project's to edit. The datasheet and the README describe the
       phase hold as built.
     - None needed.
   * - 38
     - The well's distance above vpump at fast without load is not printed, and the diodes
       start to conduct near 1.3 V there.
     - risks the clamp mode's efficiency at fast
     - None. In the settled runs the well stands 0.95 to 1.04 V above vpump, and a DC sweep
       of the two diodes gave 10 pA at fast with 1 V across them.
     - The ``noload`` and ``load`` rows in both modes.

Review of the skip limit
------------------------

cp_ctrl was changed to grant at most two skipped cycles in a row. One reviewer who had no
part in it read the specification, the plan and a description of the change with its scratch
runs, worked the logic's sequences by hand and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 39
     - A pause of en is a skip that the limit never sees. After seven or more cycles with en
       low, the first pulse lets the well fall as after a long skip, and gs lands above it.
     - risks the forward-bias rule in the re-enable transient
     - None in the circuit. It happens at slow and fast: M3 of cp_outdiode, from gs to the
       well, is 680 and 420 mV forward 12 us after en rises. No row judges junctions outside
       the settled window, as at start-up.
     - No row. Seen in a copy of ``reenable`` that saves cp_core's nets, on commit 1e32e06,
       extracted core.
   * - 40
     - With skip held high, the pattern skip, skip, pump alone passes 24 to 29 mV of its
       sawtooth to vout at fast through the present filter.
     - blocks the regulated ripple
     - None. A longer filter time constant costs the slow rows of both modes (finding 27).
     - ``ripple`` in the regulated variant, on the pending list.
   * - 41
     - A fixed two-bit counter wraps if the limit is raised above three, and the pump is
       held off for good.
     - cosmetic at two
     - The counter is sized from the parameter.
     - The logic bench's runs of skips.
   * - 42
     - A reference model without the limit fails the logic bench as soon as skip stays
       high for three cycles.
     - blocks logic_bench
     - The reference model carries the limit, and directed cases cover runs of skips, skip
       toggling every cycle, reg falling in a run, and en falling in a run.
     - ``logic_bench``.
   * - 43
     - The least delivery with the limit is about 35 to 38 nA at typical, and at fast it
       exceeds the 50 nA load, so the mode saves little at fast.
     - cosmetic
     - None. The efficiency rows are set at typical. Below that delivery the rail rises
       toward the clamp mode's level, but the input power still falls to about a third of
       the clamp mode's (0.444 against 1.177 uW at 10 nA and typical, ``make curves`` on
       commit b105b68).
     - ``efficiency_regulated``; the curves of the regulated mode.

Review of the gated clock of cp_ctrl
------------------------------------

Counted by the load testbench, cp_ctrl as first built drew 365 nW and took the clamp mode to
15.9 %. The change put every flop behind clock gates and cut the settled logic to 11.0 nW.
One reviewer who had no part in it read the specification, the plan and a description of the
change that left out the first synchroniser stages, and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Finding
     - Severity
     - Answer
     - Covered by
   * - 44
     - With only the gate's latch ahead of them, a change of en as it closes could give gclk a
       short pulse whose falling edge moves run and pump_en in mid phase.
     - blocks the change as reviewed
     - The first synchroniser stages stay, behind the gate. A short pulse then finds every
       other flop at its next value.
     - ``logic_bench``, which checks that ahead of every rising edge.
   * - 45
     - In the regulated mode the gate opens at every period, so every flop still switches.
     - blocks the regulated efficiency
     - The synchronisers and run, and the ready count, have gates of their own behind it.
     - ``efficiency`` in the regulated variant.
   * - 46
     - The clamp mode's margin of about 27 nW is small beside the drawn clock generator's
       wiring to come.
     - risk
     - None yet. The margin is reported again once cp_clkgen is drawn.
     - ``efficiency``.
   * - 47
     - An idle state stands in for the settled one in the power run.
     - should fix
     - The power run starts every flop at its settled value instead, and fails if rdy falls.
     - The load testbench.
   * - 48
     - The drive of pump_en and rdy is counted in neither run.
     - should fix
     - The power run loads them with the receivers' gate capacitance.
     - The load testbench.
   * - 49
     - A flop with a synchronous reset could start in a state that keeps the gate shut.
     - note
     - Every flop has the asynchronous reset.
     - ``logic_bench``'s reset test.
   * - 50
     - The skip count could keep the gate open for good after the regulated mode ends.
     - note
     - It clears at the first edge without a hold-off, and the gate shuts.
     - ``logic_bench``, which checks the gate shut when idle and when ready.
   * - 51
     - The paths from en and reg into the gate need their timing exceptions.
     - note
     - The 10 ns bounds from the ports cover them.
     - ``flow_setup_slack``.
   * - 52
     - Running the power run at every corner and sample costs CI time.
     - note
     - About 40 s a run. Kept, so that every run prints the same figures.
     - CI.
