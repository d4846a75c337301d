Crossings
=========

The locked corners pair slow transistors with a low supply and fast ones with a high
temperature. Before the corners count as closed, each block's shortest testbench was run
once more, outside CI, at the crossings of the supply, temperature and passive ranges.
``make crossings`` runs them (``scripts/crossings.py``, three simulations at a time). Leaf
cells run their own testbenches under ``scripts/cellsim`` on the schematic. Where no leaf
testbench answers a row of the specification, the ``load`` or ``noload`` testbench of the
whole circuit runs under ``signoff sim`` with ``benches/crossings.toml``, which simulates
cp_core as extracted from its layout and cp_clkgen as a schematic. Each crossing holds only
the rows whose own supply and corner conditions it meets, so ``efficiency`` and
``input_power`` (typical only) are not judged here.

.. csv-table::
   :header-rows: 1

   "Crossing", "Transistors", "Supply", "Temperature", "Resistors and capacitors"
   "slow_cold_1v62", "ss", "1.62 V", "0 C", "high"
   "slow_cold_1v98", "ss", "1.98 V", "0 C", "high"
   "fast_hot_1v62", "ff", "1.62 V", "70 C", "low"
   "fast_cold_1v98", "ff", "1.98 V", "0 C", "low"
   "slow_passives_low", "ss", "1.62 V", "0 C", "low"
   "fast_passives_high", "ff", "1.98 V", "0 C", "high"

The mismatch run takes ten fixed-seed samples at slow_cold_1v62, where the loaded output is
lowest among the locked conditions.

First run
---------

The first run, at commit 49298e7 with 0.68 pF pump units and Rf of 4 Mohm, missed the
loaded output in three cases on the extracted core. The chain was resized on the extracted
netlist (see the design notes), and the case of slow transistors with low capacitors is kept
as the row ``core_loaded_caps_low`` of ``signoff/cp_core.toml``. Every other figure of that
run was met, apart from ``junction_forward``.

.. csv-table::
   :header-rows: 1

   "Crossing", "Figure", "Value", "Limit", "Status"
   "slow_cold_1v62", "load.vout", "3.991 V", "at least 4 V", "missed"
   "slow_cold_1v62, 10 samples", "load.vout, worst (sample 7)", "3.973 V", "at least 4 V", "missed"
   "slow_passives_low", "load.vout", "3.672 V", "at least 4 V", "missed"
   "slow_cold_1v62", "load.junction_fwd_mv", "137.8 mV", "at most 100 mV", "missed"
   "slow_cold_1v98", "load.junction_fwd_mv", "237 mV", "at most 100 mV", "missed"
   "fast_hot_1v62", "load.junction_fwd_mv", "260.7 mV", "at most 100 mV", "missed"
   "fast_cold_1v98", "load.junction_fwd_mv", "274.3 mV", "at most 100 mV", "missed"
   "fast_passives_high", "load.junction_fwd_mv", "279.2 mV", "at most 100 mV", "missed"

Second run
----------

The run at commit 58ea121 (27 simulations, 238 s of wall time) met every row at every
crossing except ``junction_forward``, at Dout's source junction in all six cases, before
Dout's well was sampled.

.. csv-table::
   :header-rows: 1

   "Crossing", "Figure", "Value", "Limit", "Status"
   "slow_cold_1v62", "load.junction_fwd_mv", "164.4 mV", "at most 100 mV", "missed"
   "slow_cold_1v98", "load.junction_fwd_mv", "208.2 mV", "at most 100 mV", "missed"
   "fast_hot_1v62", "load.junction_fwd_mv", "284.3 mV", "at most 100 mV", "missed"
   "fast_cold_1v98", "load.junction_fwd_mv", "273.1 mV", "at most 100 mV", "missed"
   "slow_passives_low", "load.junction_fwd_mv", "119.8 mV", "at most 100 mV", "missed"
   "fast_passives_high", "load.junction_fwd_mv", "254.8 mV", "at most 100 mV", "missed"

Current design
--------------

The table below is the one that ``scripts/crossings.py`` wrote for one run of ``make
crossings`` on commit b105b68, with the script of that commit, copied here unchanged. The run
is in the clamp mode, with cp_skip's sense diodes of L = 4 and their estimated wells, and the
two diodes that hold Dout's well near vpump when the pump stops. Leaf figures have no limit of
their own and are recorded. Every row of the specification is met at every crossing. The
largest settled forward bias of cp_core's junctions is 77.4 mV, at slow_cold_1v98, and the
least stress margin 0.142 V at the same crossing. The loaded output with slow transistors and
low capacitors is 4.023 V (4.026 V in the row ``core_loaded_caps_low`` of
``signoff/cp_core.toml``). The clamp's knee at 10 nA falls to 4.03 V at fast_hot_1v62, yet
the loaded output there is 4.354 V, because the pump supplies the clamp's current as well as
the load's. cp_skip's trip point spreads from 4.545 to 5.089 V over the crossings, under the
clamp's 100 nA point at each of them, and at fast_hot_1v62 the clamp already takes 45 nA
there. Its sense path carries at most 1.81 nA at a trip, at fast_hot_1v62.

The testbench of cp_outdiode does not apply at four of the crossings, and its figures there
are not a measure of the cell. It drives n5 and vpump with the settled cycle of the locked
corner that has the same supply, recorded from an earlier circuit, delayed to suit that
corner's clock generator. At fast_hot_1v62 it takes the slow corner's cycle against a fast
clock generator, so the pulse samples n5 far from its peak (841.7 mV to n5), and at
slow_passives_low, slow_cold_1v98 and fast_cold_1v98 the cycle and the pulse are offset by
the other passives, temperature or supply (202.0, 30.5 and 36.5 mV). The whole circuit at the
same crossings, which makes its own n5, gives 47.8, 40.7, 77.4 and 53.6 mV in all.

.. csv-table::
   :header-rows: 1

   "Block", "Bench", "View", "Crossing", "Figure", "Value", "Limit", "Status"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v62", "dead time between phases (50 %)", "75.92 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v62", "dead time between phases (10 %)", "20.49 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "slow_cold_1v62", "native drop at 1.5 / 3.0 / 4.5 V", "341.4 / 545.5 / 728.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "slow_cold_1v62", "PMOS drop at 1.5 / 4.5 / 5.0 V", "902 / 902 / 902 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "slow_cold_1v62", "knee at 10 / 30 / 100 / 300 nA", "5.205 / 5.277 / 5.35 / 5.415 V", "recorded", "recorded"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v62", "sample pulse delay after phi1 / width", "11.66 / 67.36 ns", "recorded", "recorded"
   "cp_outdiode", "outdiode", "schematic", "slow_cold_1v62", "forward bias of Dout's well to n5 / vpump / gs", "9.343 / 0 / 7.702 mV", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "slow_cold_1v62", "trip point rising / falling", "5.084 / 4.637 V", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "slow_cold_1v62", "clamp / sense current at the rising trip", "2.748 / 0.03789 nA", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v62", "load.vout", "4.286 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v62", "load.ripple_mv", "14.21 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v62", "load.t90_us", "536.9 us", "at most 1000 us", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v62", "load.junction_fwd_mv", "52.97 mV", "at most 100 mV", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v98", "dead time between phases (50 %)", "42.13 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v98", "dead time between phases (10 %)", "8.1 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "slow_cold_1v98", "native drop at 1.5 / 3.0 / 4.5 V", "341.4 / 545.5 / 728.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "slow_cold_1v98", "PMOS drop at 1.5 / 4.5 / 5.0 V", "902 / 902 / 902 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "slow_cold_1v98", "knee at 10 / 30 / 100 / 300 nA", "5.205 / 5.277 / 5.35 / 5.415 V", "recorded", "recorded"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v98", "sample pulse delay after phi1 / width", "2.3 / 33.88 ns", "recorded", "recorded"
   "cp_outdiode", "outdiode", "schematic", "slow_cold_1v98", "forward bias of Dout's well to n5 / vpump / gs", "30.45 / 0 / 7.501 mV", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "slow_cold_1v98", "trip point rising / falling", "5.089 / 4.621 V", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "slow_cold_1v98", "clamp / sense current at the rising trip", "2.846 / 0.04272 nA", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v98", "load.vout", "5.162 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v98", "load.ripple_mv", "1.743 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v98", "load.junction_fwd_mv", "77.39 mV", "at most 100 mV", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v98", "noload.vout", "5.338 V", "at most 5.5 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v98", "noload.stress_margin_v", "0.1424 V", "at least 0 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v98", "noload.ripple_mv", "1.718 mV", "at most 30 mV", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_hot_1v62", "dead time between phases (50 %)", "36.9 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_hot_1v62", "dead time between phases (10 %)", "6.89 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "fast_hot_1v62", "native drop at 1.5 / 3.0 / 4.5 V", "193.5 / 400.8 / 587.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "fast_hot_1v62", "PMOS drop at 1.5 / 4.5 / 5.0 V", "638.9 / 638.9 / 638.9 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "fast_hot_1v62", "knee at 10 / 30 / 100 / 300 nA", "4.03 / 4.39 / 4.932 / 5.371 V", "recorded", "recorded"
   "cp_clkgen", "clkgen", "schematic", "fast_hot_1v62", "sample pulse delay after phi1 / width", "2.02 / 38.53 ns", "recorded", "recorded"
   "cp_outdiode", "outdiode", "schematic", "fast_hot_1v62", "forward bias of Dout's well to n5 / vpump / gs", "841.7 / 81.11 / 639 mV", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "fast_hot_1v62", "trip point rising / falling", "4.545 / 4.541 V", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "fast_hot_1v62", "clamp / sense current at the rising trip", "45.41 / 1.807 nA", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_hot_1v62", "load.vout", "4.354 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_hot_1v62", "load.ripple_mv", "2.684 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_hot_1v62", "load.junction_fwd_mv", "47.83 mV", "at most 100 mV", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_cold_1v98", "dead time between phases (50 %)", "24.2 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_cold_1v98", "dead time between phases (10 %)", "4.06 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "fast_cold_1v98", "native drop at 1.5 / 3.0 / 4.5 V", "287.1 / 490 / 672.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "fast_cold_1v98", "PMOS drop at 1.5 / 4.5 / 5.0 V", "792.3 / 792.3 / 792.3 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "fast_cold_1v98", "knee at 10 / 30 / 100 / 300 nA", "4.939 / 5.126 / 5.214 / 5.284 V", "recorded", "recorded"
   "cp_clkgen", "clkgen", "schematic", "fast_cold_1v98", "sample pulse delay after phi1 / width", "0.56 / 20.7 ns", "recorded", "recorded"
   "cp_outdiode", "outdiode", "schematic", "fast_cold_1v98", "forward bias of Dout's well to n5 / vpump / gs", "36.46 / 0 / 12.88 mV", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "fast_cold_1v98", "trip point rising / falling", "4.885 / 4.803 V", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "fast_cold_1v98", "clamp / sense current at the rising trip", "9.3 / 0.1689 nA", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_cold_1v98", "load.vout", "5.069 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_cold_1v98", "load.ripple_mv", "3.476 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_cold_1v98", "load.junction_fwd_mv", "53.59 mV", "at most 100 mV", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_cold_1v98", "noload.vout", "5.223 V", "at most 5.5 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_cold_1v98", "noload.stress_margin_v", "0.2473 V", "at least 0 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_cold_1v98", "noload.ripple_mv", "3.394 mV", "at most 30 mV", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_passives_low", "dead time between phases (50 %)", "64.65 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_passives_low", "dead time between phases (10 %)", "20.39 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "slow_passives_low", "native drop at 1.5 / 3.0 / 4.5 V", "341.4 / 545.5 / 728.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "slow_passives_low", "PMOS drop at 1.5 / 4.5 / 5.0 V", "902 / 902 / 902 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "slow_passives_low", "knee at 10 / 30 / 100 / 300 nA", "5.205 / 5.277 / 5.35 / 5.415 V", "recorded", "recorded"
   "cp_clkgen", "clkgen", "schematic", "slow_passives_low", "sample pulse delay after phi1 / width", "10.62 / 66.27 ns", "recorded", "recorded"
   "cp_outdiode", "outdiode", "schematic", "slow_passives_low", "forward bias of Dout's well to n5 / vpump / gs", "202 / 0 / 10.38 mV", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "slow_passives_low", "trip point rising / falling", "5.084 / 4.637 V", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "slow_passives_low", "clamp / sense current at the rising trip", "2.748 / 0.03789 nA", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_passives_low", "load.vout", "4.023 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_passives_low", "load.ripple_mv", "12.99 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_passives_low", "load.t90_us", "516.5 us", "at most 1000 us", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_passives_low", "load.junction_fwd_mv", "40.66 mV", "at most 100 mV", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_passives_high", "dead time between phases (50 %)", "28.76 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_passives_high", "dead time between phases (10 %)", "3.57 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "fast_passives_high", "native drop at 1.5 / 3.0 / 4.5 V", "287.1 / 490 / 672.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "fast_passives_high", "PMOS drop at 1.5 / 4.5 / 5.0 V", "792.3 / 792.3 / 792.3 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "fast_passives_high", "knee at 10 / 30 / 100 / 300 nA", "4.939 / 5.126 / 5.214 / 5.284 V", "recorded", "recorded"
   "cp_clkgen", "clkgen", "schematic", "fast_passives_high", "sample pulse delay after phi1 / width", "0.21 / 20.8 ns", "recorded", "recorded"
   "cp_outdiode", "outdiode", "schematic", "fast_passives_high", "forward bias of Dout's well to n5 / vpump / gs", "6.496 / 0 / 5.558 mV", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "fast_passives_high", "trip point rising / falling", "4.885 / 4.803 V", "recorded", "recorded"
   "cp_skip", "skip", "schematic", "fast_passives_high", "clamp / sense current at the rising trip", "9.3 / 0.1689 nA", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_passives_high", "load.vout", "5.064 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_passives_high", "load.ripple_mv", "2.076 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_passives_high", "load.junction_fwd_mv", "49.21 mV", "at most 100 mV", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_passives_high", "noload.vout", "5.24 V", "at most 5.5 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_passives_high", "noload.stress_margin_v", "0.2296 V", "at least 0 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen, cp_skip schematic", "fast_passives_high", "noload.ripple_mv", "2.071 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen, cp_skip schematic", "slow_cold_1v62, 10 samples", "load.vout, worst (sample 9)", "4.263 V", "at least 4 V", "met"

.. csv-table::
   :header-rows: 1

   "Sample", "load.vout"
   "1", "4.298 V"
   "2", "4.286 V"
   "3", "4.274 V"
   "4", "4.285 V"
   "5", "4.286 V"
   "6", "4.282 V"
   "7", "4.3 V"
   "8", "4.278 V"
   "9", "4.263 V"
   "10", "4.274 V"
