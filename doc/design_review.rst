Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read
only the specification and the plan. They worked concrete cases by hand and simulated
nothing. The table keeps each finding with the fix taken and the test or run that covers
it. A second reading of the plan added finding 11, and the settled waveforms of the whole
circuit added finding 12. Runs named here are ``signoff run signoff/cenboost.toml``, which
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
     - The known-answer test ``test_four_stages_without_load_or_strays`` in
       ``tests/test_model.py`` (6.5 V), and the ``model_agreement`` row, met at typical
       with the model's output 0.97 % from the transistors' in ``signoff run
       signoff/cenboost.toml`` on commit 6b7a98c.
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
     - ``junction_forward`` row on the extracted core (still open, see finding 12) and the
       printed start-up figure ``junction_fwd_startup_mv``.
   * - 8
     - The native threshold under body bias was understated by up to 0.25 V a stage.
     - risks budgets, model_agreement
     - Drops taken from DC sweeps of each device at its own source bias and corner.
     - DC sweeps of the stage cells at their source bias (``benches/cells/drops.sp``), at
       the corners and at the crossings, and the drops that the ``model`` bench reads from
       a sweep of each device over current and cathode bias at the same corner.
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
       reaches 4.0 V 378 us after en rises and stands at 4.38 V when rdy rises after
       1030 us. At the crossing with low capacitors it reaches 4.0 V in 545 us and stands at
       4.11 V.
     - The ``reenable`` testbench (``benches/reenable.sp``) and its row
       ``rdy_after_reenable`` at slow, and the same testbench at the crossing with low
       passives, run once outside CI.
   * - 12
     - Dout's well switch is gated by Dout's own terminals. On the schematic at typical, at
       the phi1 rise near 1192.014 us, n5 rises 1.5 V in about 1.5 ns while the well waits
       near 5.41 V, and the source junction is forward-biased by 0.33 V for about 3 ns.
     - blocks junction_forward
     - None yet. The fix needs a gate drive beyond Dout's terminals, such as a well switch
       bootstrapped from a pulse inside phi1's high phase. The layout keeps room beside
       Dout's well for it.
     - ``junction_forward`` row, open and listed in ``signoff/pending`` with its figures and
       attempts.
