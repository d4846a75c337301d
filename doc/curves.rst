Datasheet curves
================

cenboost makes its rail from the core supply through five Dickson stages, the output diode
and Rf. The curves below give the settled output, ripple, input power and efficiency of the
whole circuit against load current and supply, and the rail during start-up. Every figure
comes from the whole circuit in ngspice, with cp_ctrl co-simulated in Icarus and with these
views: cp_core extracted, cp_clkgen schematic, except the columns and dashed lines marked model.
Those come from the Python model, which takes its parameters from its own block runs at the
same corner, supply and load, as the model bench does (bench ``model_sweep``).

The figures come from one run of ``scripts/curves.py run`` (``make curves``) on commit
bb0bfd5, 33 simulations of the whole circuit and as many of the model,
6 at a time, in 543 s of wall time.
The testbench is the load testbench with its sink set by the parameter ``iload``, under
``benches/curves.toml``. Settled figures are taken over the last 20 cycles (1.12 to 1.2 ms).
The specification's limits apply at 50 nA, and no row is judged here.

Output and efficiency against load
----------------------------------

Each corner runs at its own supply: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C) and
fast (ff, 1.98 V, 70 C). Efficiency is the power into the load over the power drawn from the
supply and the clock input, so it is undefined at 0 A.

    signoff sim benches/curves.toml load_sweep --corner typical,slow,fast --at iload=0,10n,25n,50n,100n,200n --samples 0 -j 6 --out build/curves/load
    signoff sim benches/curves.toml model_sweep --corner typical,slow,fast --at iload=0,10n,25n,50n,100n,200n --samples 0 -j 6 --out build/curves/load_model

.. image:: vout_vs_load.png

.. image:: efficiency_vs_load.png

Up to 50 nA the lowest output is 4.348 V (slow, 1.62 V, 50 nA).

.. csv-table::
   :header-rows: 1

   "Corner", "Load", "Output", "Output, model", "Ripple", "Ripple, model", "Input power", "Efficiency", "Efficiency, model", "Status"
   "typical", "0 nA", "5.253 V", "5.26 V", "6.125 mV", "5.866 mV", "1.149 uW", "undefined", "undefined", "measured"
   "typical", "10 nA", "5.221 V", "5.228 V", "6.167 mV", "5.955 mV", "1.155 uW", "4.524 %", "4.553 %", "measured"
   "typical", "25 nA", "5.169 V", "5.178 V", "6.368 mV", "6.095 mV", "1.166 uW", "11.09 %", "11.18 %", "measured"
   "typical", "50 nA", "5.056 V", "5.069 V", "6.574 mV", "6.407 mV", "1.197 uW", "21.11 %", "21.37 %", "measured"
   "typical", "100 nA", "4.341 V", "4.37 V", "9.63 mV", "9.241 mV", "1.501 uW", "28.93 %", "29.57 %", "measured"
   "typical", "200 nA", "2.269 V", "2.269 V", "18.86 mV", "18.22 mV", "2.422 uW", "18.73 %", "18.86 %", "measured"
   "slow", "0 nA", "5.212 V", "5.221 V", "0.7367 mV", "0.5066 mV", "0.4522 uW", "undefined", "undefined", "measured"
   "slow", "10 nA", "5.124 V", "5.136 V", "0.994 mV", "0.6559 mV", "0.4783 uW", "10.72 %", "11.19 %", "measured"
   "slow", "25 nA", "4.854 V", "4.877 V", "3.35 mV", "1.258 mV", "0.5842 uW", "20.78 %", "21.61 %", "measured"
   "slow", "50 nA", "4.348 V", "4.362 V", "4.414 mV", "2.782 mV", "0.8014 uW", "27.13 %", "27.8 %", "measured"
   "slow", "100 nA", "3.339 V", "3.335 V", "7.702 mV", "6.282 mV", "1.248 uW", "26.76 %", "27.05 %", "measured"
   "slow", "200 nA", "1.302 V", "1.301 V", "13.78 mV", "13.48 mV", "2.141 uW", "12.17 %", "12.16 %", "measured"
   "fast", "0 nA", "5.205 V", "5.207 V", "15.67 mV", "15.78 mV", "1.977 uW", "undefined", "undefined", "measured"
   "fast", "10 nA", "5.154 V", "5.157 V", "16.05 mV", "16.05 mV", "1.992 uW", "2.589 %", "2.613 %", "measured"
   "fast", "25 nA", "5.049 V", "5.053 V", "16.68 mV", "16.61 mV", "2.029 uW", "6.223 %", "6.276 %", "measured"
   "fast", "50 nA", "4.816 V", "4.811 V", "17.88 mV", "17.94 mV", "2.122 uW", "11.35 %", "11.35 %", "measured"
   "fast", "100 nA", "4.459 V", "4.466 V", "19.32 mV", "19.54 mV", "2.252 uW", "19.8 %", "19.88 %", "measured"
   "fast", "200 nA", "3.244 V", "3.28 V", "25.91 mV", "25.61 mV", "2.75 uW", "23.6 %", "23.99 %", "measured"

Output against supply
---------------------

Each corner at its own temperature with a 50 nA load, the supply set by ``--at``.

    signoff sim benches/curves.toml load_sweep --corner typical,slow,fast --at vdd=1.62,1.71,1.8,1.89,1.98 --at iload=50n --samples 0 -j 6 --out build/curves/supply
    signoff sim benches/curves.toml model_sweep --corner typical,slow,fast --at vdd=1.62,1.71,1.8,1.89,1.98 --at iload=50n --samples 0 -j 6 --out build/curves/supply_model

.. image:: vout_vs_supply.png

The lowest output is 4.348 V (slow, 1.62 V, 50 nA).

.. csv-table::
   :header-rows: 1

   "Corner", "Supply", "Output", "Output, model", "Ripple", "Input power", "Efficiency", "Efficiency, model", "Status"
   "typical", "1.62 V", "4.533 V", "4.56 V", "5.046 mV", "0.8777 uW", "25.83 %", "26.47 %", "measured"
   "typical", "1.71 V", "4.878 V", "4.914 V", "5.745 mV", "0.9928 uW", "24.57 %", "25.3 %", "measured"
   "typical", "1.8 V", "5.056 V", "5.069 V", "6.574 mV", "1.197 uW", "21.11 %", "21.37 %", "measured"
   "typical", "1.89 V", "5.111 V", "5.122 V", "8.384 mV", "1.481 uW", "17.26 %", "17.41 %", "measured"
   "typical", "1.98 V", "5.139 V", "5.152 V", "10.04 mV", "1.801 uW", "14.27 %", "14.38 %", "measured"
   "slow", "1.62 V", "4.348 V", "4.362 V", "4.414 mV", "0.8014 uW", "27.13 %", "27.8 %", "measured"
   "slow", "1.71 V", "4.772 V", "4.8 V", "4.804 mV", "0.8785 uW", "27.16 %", "28.06 %", "measured"
   "slow", "1.8 V", "5.08 V", "5.099 V", "3.646 mV", "1.022 uW", "24.85 %", "25.4 %", "measured"
   "slow", "1.89 V", "5.156 V", "5.173 V", "5.137 mV", "1.31 uW", "19.68 %", "20.01 %", "measured"
   "slow", "1.98 V", "5.189 V", "5.207 V", "6.915 mV", "1.647 uW", "15.75 %", "15.99 %", "measured"
   "fast", "1.62 V", "4.383 V", "4.391 V", "10.31 mV", "1.129 uW", "19.42 %", "19.59 %", "measured"
   "fast", "1.71 V", "4.506 V", "4.51 V", "12.29 mV", "1.343 uW", "16.78 %", "16.87 %", "measured"
   "fast", "1.8 V", "4.613 V", "4.615 V", "14.12 mV", "1.583 uW", "14.57 %", "14.64 %", "measured"
   "fast", "1.89 V", "4.712 V", "4.712 V", "15.88 mV", "1.844 uW", "12.78 %", "12.82 %", "measured"
   "fast", "1.98 V", "4.816 V", "4.811 V", "17.88 mV", "2.122 uW", "11.35 %", "11.35 %", "measured"

Start-up
--------

The rail is that of the slow run at 50 nA in the load sweep, written by ``wrdata`` from
0 to 1.2 ms. The supply ramps from 0 in 10 us and reset is released at 12 us. The 90 %
time is read from the written rail against its mean over the settled window, beside the
testbench's own ``t90_us``.

.. image:: startup_slow.png

.. csv-table::
   :header-rows: 1

   "Run", "Settled output", "90 % time from the rail", "t90_us from the testbench", "Limit"
   "slow, 1.62 V, 50 nA", "4.348 V", "353.9 us", "353.9 us", "at most 1000 us"

The two 90 % times differ by 0.00041 us.

Failed runs
-----------

Every run gave its figures.
