Datasheet curves
================

cenboost makes its rail from the core supply through five Dickson stages, the output diode
and Rf. The curves below give the settled output, ripple, input power and efficiency of the
whole circuit against load current and supply, and the rail during start-up. Every figure
comes from the whole circuit in ngspice, with cp_ctrl co-simulated in Icarus and with these
views: cp_core extracted, cp_clkgen schematic; cp_core extracted, cp_clkgen, cp_skip schematic, except the columns and dashed lines marked model.
Those come from the Python model, which takes its parameters from its own block runs at the
same corner, supply and load, as the model bench does (bench ``model_sweep``).

The figures come from one run of ``scripts/curves.py run`` (``make curves``) on commit
7e6833a, 51 simulations of the whole circuit and 33 of the model,
6 at a time, in 1682 s of wall time.
The testbench is the load testbench with its sink set by the parameter ``iload``, under
``benches/curves.toml``. Settled figures are taken over the last 20 cycles (1.12 to 1.2 ms).
The specification's limits apply at 50 nA, and no row is judged here.

Output and efficiency against load
----------------------------------

Each corner runs at its own supply: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C) and
fast (ff, 1.98 V, 70 C). Efficiency is the power into the load over the power drawn from the
supply and the clock input, so it is undefined at 0 A. The efficiency plot also shows the
regulated mode (reg high), whose figures are tabled under their own heading below.

    signoff sim benches/curves.toml load_sweep --corner typical,slow,fast --at iload=0,10n,25n,50n,100n,200n --samples 0 -j 6 --out build/curves/load
    signoff sim benches/curves.toml model_sweep --corner typical,slow,fast --at iload=0,10n,25n,50n,100n,200n --samples 0 -j 6 --out build/curves/load_model
    signoff sim benches/curves.toml load_sweep --corner typical,slow,fast -D mode=regulated --at iload=0,10n,25n,50n,100n,200n --samples 0 -j 6 --out build/curves/load_regulated

.. image:: vout_vs_load.png

.. image:: efficiency_vs_load.png

Up to 50 nA the lowest output is 4.287 V (slow, 1.62 V, 50 nA).

.. csv-table::
   :header-rows: 1

   "Corner", "Load", "Output", "Output, model", "Ripple", "Ripple, model", "Input power", "Efficiency", "Efficiency, model", "Status"
   "typical", "0 nA", "5.256 V", "5.259 V", "1.598 mV", "1.425 mV", "1.171 uW", "undefined", "undefined", "measured"
   "typical", "10 nA", "5.219 V", "5.223 V", "1.618 mV", "1.437 mV", "1.177 uW", "4.435 %", "4.52 %", "measured"
   "typical", "25 nA", "5.16 V", "5.164 V", "1.619 mV", "1.46 mV", "1.188 uW", "10.86 %", "11.08 %", "measured"
   "typical", "50 nA", "5.035 V", "5.043 V", "1.717 mV", "1.523 mV", "1.218 uW", "20.66 %", "21.11 %", "measured"
   "typical", "100 nA", "4.289 V", "4.324 V", "8.047 mV", "2.221 mV", "1.518 uW", "28.26 %", "29.07 %", "measured"
   "typical", "200 nA", "2.179 V", "2.191 V", "9.784 mV", "4.47 mV", "2.439 uW", "17.87 %", "18.15 %", "measured"
   "slow", "0 nA", "5.209 V", "5.217 V", "0.9348 mV", "0.1149 mV", "0.4691 uW", "undefined", "undefined", "measured"
   "slow", "10 nA", "5.097 V", "5.125 V", "12.21 mV", "0.1497 mV", "0.5002 uW", "10.19 %", "11.03 %", "measured"
   "slow", "25 nA", "4.794 V", "4.859 V", "16.48 mV", "0.288 mV", "0.6176 uW", "19.41 %", "21.27 %", "measured"
   "slow", "50 nA", "4.287 V", "4.332 V", "14.13 mV", "0.6426 mV", "0.8324 uW", "25.75 %", "27.36 %", "measured"
   "slow", "100 nA", "3.266 V", "3.286 V", "11.67 mV", "1.491 mV", "1.27 uW", "25.72 %", "26.5 %", "measured"
   "slow", "200 nA", "1.211 V", "1.213 V", "5.4 mV", "3.281 mV", "2.152 uW", "11.26 %", "11.31 %", "measured"
   "fast", "0 nA", "5.216 V", "5.208 V", "4.099 mV", "3.927 mV", "2.004 uW", "undefined", "undefined", "measured"
   "fast", "10 nA", "5.161 V", "5.154 V", "4.149 mV", "3.979 mV", "2.02 uW", "2.555 %", "2.593 %", "measured"
   "fast", "25 nA", "5.049 V", "5.045 V", "4.344 mV", "4.106 mV", "2.06 uW", "6.127 %", "6.224 %", "measured"
   "fast", "50 nA", "4.793 V", "4.791 V", "4.6 mV", "4.447 mV", "2.156 uW", "11.11 %", "11.23 %", "measured"
   "fast", "100 nA", "4.42 V", "4.424 V", "4.968 mV", "4.857 mV", "2.284 uW", "19.35 %", "19.57 %", "measured"
   "fast", "200 nA", "3.166 V", "3.207 V", "11.87 mV", "6.363 mV", "2.771 uW", "22.85 %", "23.37 %", "measured"

Regulated mode against load
---------------------------

The same sweep with reg high, so that the pump skips cycles while vpump stands above
cp_skip's trip point. The model is not run along this sweep.

.. csv-table::
   :header-rows: 1

   "Corner", "Load", "Output", "Ripple", "Input power", "Efficiency", "Status"
   "typical", "0 nA", "4.83 V", "38.3 mV", "0.2325 uW", "undefined", "measured"
   "typical", "10 nA", "4.799 V", "32.93 mV", "0.3984 uW", "12.04 %", "measured"
   "typical", "25 nA", "4.757 V", "27.8 mV", "0.5201 uW", "22.87 %", "measured"
   "typical", "50 nA", "4.684 V", "21.86 mV", "0.9588 uW", "24.43 %", "measured"
   "typical", "100 nA", "4.286 V", "9.379 mV", "1.519 uW", "28.22 %", "measured"
   "typical", "200 nA", "2.175 V", "11.15 mV", "2.44 uW", "17.82 %", "measured"
   "slow", "0 nA", "3.555 V", "192.4 mV", "0.3862 uW", "undefined", "measured"
   "slow", "10 nA", "3.506 V", "180.9 mV", "0.4868 uW", "7.202 %", "measured"
   "slow", "25 nA", "3.443 V", "189.7 mV", "0.6799 uW", "12.66 %", "measured"
   "slow", "50 nA", "3.334 V", "183.3 mV", "0.9964 uW", "16.73 %", "measured"
   "slow", "100 nA", "3.01 V", "85.98 mV", "1.372 uW", "21.95 %", "measured"
   "slow", "200 nA", "1.205 V", "7.209 mV", "2.154 uW", "11.19 %", "measured"
   "fast", "0 nA", "4.657 V", "60.35 mV", "0.8833 uW", "undefined", "measured"
   "fast", "10 nA", "4.636 V", "52.93 mV", "1.007 uW", "4.602 %", "measured"
   "fast", "25 nA", "4.578 V", "42.56 mV", "1.232 uW", "9.286 %", "measured"
   "fast", "50 nA", "4.514 V", "46.26 mV", "1.474 uW", "15.32 %", "measured"
   "fast", "100 nA", "4.387 V", "40.58 mV", "2.188 uW", "20.05 %", "measured"
   "fast", "200 nA", "3.166 V", "11.87 mV", "2.771 uW", "22.85 %", "measured"

Output against supply
---------------------

Each corner at its own temperature with a 50 nA load, the supply set by ``--at``.

    signoff sim benches/curves.toml load_sweep --corner typical,slow,fast --at vdd=1.62,1.71,1.8,1.89,1.98 --at iload=50n --samples 0 -j 6 --out build/curves/supply
    signoff sim benches/curves.toml model_sweep --corner typical,slow,fast --at vdd=1.62,1.71,1.8,1.89,1.98 --at iload=50n --samples 0 -j 6 --out build/curves/supply_model

.. image:: vout_vs_supply.png

The lowest output is 4.287 V (slow, 1.62 V, 50 nA).

.. csv-table::
   :header-rows: 1

   "Corner", "Supply", "Output", "Output, model", "Ripple", "Input power", "Efficiency", "Efficiency, model", "Status"
   "typical", "1.62 V", "4.504 V", "4.534 V", "6.192 mV", "0.8906 uW", "25.29 %", "26.12 %", "measured"
   "typical", "1.71 V", "4.842 V", "4.888 V", "9.276 mV", "1.017 uW", "23.8 %", "24.98 %", "measured"
   "typical", "1.8 V", "5.035 V", "5.043 V", "1.717 mV", "1.218 uW", "20.66 %", "21.11 %", "measured"
   "typical", "1.89 V", "5.091 V", "5.096 V", "2.17 mV", "1.505 uW", "16.92 %", "17.2 %", "measured"
   "typical", "1.98 V", "5.122 V", "5.127 V", "2.635 mV", "1.827 uW", "14.02 %", "14.22 %", "measured"
   "slow", "1.62 V", "4.287 V", "4.332 V", "14.13 mV", "0.8324 uW", "25.75 %", "27.36 %", "measured"
   "slow", "1.71 V", "4.706 V", "4.77 V", "15.65 mV", "0.9134 uW", "25.76 %", "27.64 %", "measured"
   "slow", "1.8 V", "5.052 V", "5.068 V", "2.674 mV", "1.045 uW", "24.18 %", "25.02 %", "measured"
   "slow", "1.89 V", "5.128 V", "5.141 V", "1.306 mV", "1.337 uW", "19.18 %", "19.72 %", "measured"
   "slow", "1.98 V", "5.162 V", "5.175 V", "1.723 mV", "1.677 uW", "15.39 %", "15.77 %", "measured"
   "fast", "1.62 V", "4.364 V", "4.369 V", "2.657 mV", "1.14 uW", "19.13 %", "19.36 %", "measured"
   "fast", "1.71 V", "4.487 V", "4.489 V", "3.159 mV", "1.359 uW", "16.51 %", "16.67 %", "measured"
   "fast", "1.8 V", "4.594 V", "4.594 V", "3.594 mV", "1.608 uW", "14.29 %", "14.48 %", "measured"
   "fast", "1.89 V", "4.692 V", "4.691 V", "4.084 mV", "1.873 uW", "12.52 %", "12.67 %", "measured"
   "fast", "1.98 V", "4.793 V", "4.791 V", "4.6 mV", "2.156 uW", "11.11 %", "11.23 %", "measured"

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
   "slow, 1.62 V, 50 nA", "4.287 V", "536.4 us", "536.4 us", "at most 1000 us"

The two 90 % times differ by 0.0039 us.

Failed runs
-----------

Every run gave its figures.
