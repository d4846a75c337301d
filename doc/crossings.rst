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

Current design
--------------

The table below is the one that ``scripts/crossings.py`` wrote for the run at commit
58ea121 (27 simulations, 238 s of wall time), copied here unchanged. Leaf figures have no
limit of their own and are recorded. Every row of the specification is met at every
crossing except ``junction_forward``, which misses at all six and stands in
``signoff/pending`` with the attempts made. The clamp's knee at 10 nA falls to 4.03 V at
fast_hot_1v62, yet the loaded output there is 4.40 V, because the pump supplies the clamp's
current as well as the load's. The least stress margin is 0.12 V, at slow_cold_1v98.

.. csv-table::
   :header-rows: 1

   "Block", "Bench", "View", "Crossing", "Figure", "Value", "Limit", "Status"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v62", "dead time between phases (50 %)", "29.93 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v62", "dead time between phases (10 %)", "10.51 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "slow_cold_1v62", "native drop at 1.5 / 3.0 / 4.5 V", "341.4 / 545.5 / 728.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "slow_cold_1v62", "PMOS drop at 1.5 / 4.5 / 5.0 V", "902 / 902 / 902 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "slow_cold_1v62", "knee at 10 / 30 / 100 / 300 nA", "5.205 / 5.277 / 5.35 / 5.415 V", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v62", "load.vout", "4.382 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v62", "load.ripple_mv", "4.193 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v62", "load.t90_us", "318.4 us", "at most 1000 us", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v62", "load.junction_fwd_mv", "164.4 mV", "at most 100 mV", "missed"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v98", "dead time between phases (50 %)", "15.33 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_cold_1v98", "dead time between phases (10 %)", "3.24 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "slow_cold_1v98", "native drop at 1.5 / 3.0 / 4.5 V", "341.4 / 545.5 / 728.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "slow_cold_1v98", "PMOS drop at 1.5 / 4.5 / 5.0 V", "902 / 902 / 902 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "slow_cold_1v98", "knee at 10 / 30 / 100 / 300 nA", "5.205 / 5.277 / 5.35 / 5.415 V", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v98", "load.vout", "5.189 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v98", "load.ripple_mv", "7.302 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v98", "load.junction_fwd_mv", "208.2 mV", "at most 100 mV", "missed"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v98", "noload.vout", "5.336 V", "at most 5.5 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v98", "noload.stress_margin_v", "0.1176 V", "at least 0 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v98", "noload.ripple_mv", "7.448 mV", "at most 30 mV", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_hot_1v62", "dead time between phases (50 %)", "14.83 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_hot_1v62", "dead time between phases (10 %)", "2.89 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "fast_hot_1v62", "native drop at 1.5 / 3.0 / 4.5 V", "193.5 / 400.8 / 587.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "fast_hot_1v62", "PMOS drop at 1.5 / 4.5 / 5.0 V", "638.9 / 638.9 / 638.9 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "fast_hot_1v62", "knee at 10 / 30 / 100 / 300 nA", "4.03 / 4.39 / 4.932 / 5.371 V", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_hot_1v62", "load.vout", "4.401 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_hot_1v62", "load.ripple_mv", "10.61 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_hot_1v62", "load.junction_fwd_mv", "284.3 mV", "at most 100 mV", "missed"
   "cp_clkgen", "clkgen", "schematic", "fast_cold_1v98", "dead time between phases (50 %)", "9.11 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_cold_1v98", "dead time between phases (10 %)", "1.46 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "fast_cold_1v98", "native drop at 1.5 / 3.0 / 4.5 V", "287.1 / 490 / 672.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "fast_cold_1v98", "PMOS drop at 1.5 / 4.5 / 5.0 V", "792.3 / 792.3 / 792.3 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "fast_cold_1v98", "knee at 10 / 30 / 100 / 300 nA", "4.939 / 5.126 / 5.214 / 5.284 V", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_cold_1v98", "load.vout", "5.086 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_cold_1v98", "load.ripple_mv", "13.47 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_cold_1v98", "load.junction_fwd_mv", "273.1 mV", "at most 100 mV", "missed"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "fast_cold_1v98", "noload.vout", "5.217 V", "at most 5.5 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "fast_cold_1v98", "noload.stress_margin_v", "0.2106 V", "at least 0 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "fast_cold_1v98", "noload.ripple_mv", "12.53 mV", "at most 30 mV", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_passives_low", "dead time between phases (50 %)", "26.62 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "slow_passives_low", "dead time between phases (10 %)", "11.36 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "slow_passives_low", "native drop at 1.5 / 3.0 / 4.5 V", "341.4 / 545.5 / 728.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "slow_passives_low", "PMOS drop at 1.5 / 4.5 / 5.0 V", "902 / 902 / 902 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "slow_passives_low", "knee at 10 / 30 / 100 / 300 nA", "5.205 / 5.277 / 5.35 / 5.415 V", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_passives_low", "load.vout", "4.106 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_passives_low", "load.ripple_mv", "8.002 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_passives_low", "load.t90_us", "305.9 us", "at most 1000 us", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_passives_low", "load.junction_fwd_mv", "119.8 mV", "at most 100 mV", "missed"
   "cp_clkgen", "clkgen", "schematic", "fast_passives_high", "dead time between phases (50 %)", "10.23 ns", "above 0 ns", "met"
   "cp_clkgen", "clkgen", "schematic", "fast_passives_high", "dead time between phases (10 %)", "0.53 ns", "recorded", "recorded"
   "cp_stage_n", "drops", "schematic", "fast_passives_high", "native drop at 1.5 / 3.0 / 4.5 V", "287.1 / 490 / 672.5 mV", "recorded", "recorded"
   "cp_stage_p", "drops", "schematic", "fast_passives_high", "PMOS drop at 1.5 / 4.5 / 5.0 V", "792.3 / 792.3 / 792.3 mV", "recorded", "recorded"
   "cp_clamp", "clamp", "schematic", "fast_passives_high", "knee at 10 / 30 / 100 / 300 nA", "4.939 / 5.126 / 5.214 / 5.284 V", "recorded", "recorded"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_passives_high", "load.vout", "5.087 V", "at least 4 V", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_passives_high", "load.ripple_mv", "8.257 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "fast_passives_high", "load.junction_fwd_mv", "254.8 mV", "at most 100 mV", "missed"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "fast_passives_high", "noload.vout", "5.233 V", "at most 5.5 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "fast_passives_high", "noload.stress_margin_v", "0.1921 V", "at least 0 V", "met"
   "cenboost", "noload", "cp_core extracted; cp_clkgen schematic", "fast_passives_high", "noload.ripple_mv", "7.81 mV", "at most 30 mV", "met"
   "cenboost", "load", "cp_core extracted; cp_clkgen schematic", "slow_cold_1v62, 10 samples", "load.vout, worst (sample 7)", "4.365 V", "at least 4 V", "met"

.. csv-table::
   :header-rows: 1

   "Sample", "load.vout"
   "1", "4.384 V"
   "2", "4.365 V"
   "3", "4.384 V"
   "4", "4.377 V"
   "5", "4.378 V"
   "6", "4.374 V"
   "7", "4.365 V"
   "8", "4.382 V"
   "9", "4.376 V"
   "10", "4.394 V"
