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
b105b68, 51 simulations of the whole circuit and 33 of the model,
6 at a time, in 1305 s of wall time.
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

Up to 50 nA the lowest output is 4.286 V (slow, 1.62 V, 50 nA).

.. csv-table::
   :header-rows: 1

   "Corner", "Load", "Output", "Output, model", "Ripple", "Ripple, model", "Input power", "Efficiency", "Efficiency, model", "Status"
   "typical", "0 nA", "5.256 V", "5.259 V", "1.617 mV", "1.423 mV", "1.171 uW", "undefined", "undefined", "measured"
   "typical", "10 nA", "5.219 V", "5.223 V", "1.594 mV", "1.435 mV", "1.177 uW", "4.435 %", "4.521 %", "measured"
   "typical", "25 nA", "5.16 V", "5.164 V", "1.616 mV", "1.457 mV", "1.188 uW", "10.86 %", "11.08 %", "measured"
   "typical", "50 nA", "5.035 V", "5.043 V", "1.722 mV", "1.521 mV", "1.219 uW", "20.65 %", "21.11 %", "measured"
   "typical", "100 nA", "4.287 V", "4.324 V", "8.088 mV", "2.219 mV", "1.519 uW", "28.22 %", "29.07 %", "measured"
   "typical", "200 nA", "2.179 V", "2.191 V", "9.816 mV", "4.465 mV", "2.439 uW", "17.87 %", "18.15 %", "measured"
   "slow", "0 nA", "5.209 V", "5.216 V", "0.9779 mV", "0.1146 mV", "0.4692 uW", "undefined", "undefined", "measured"
   "slow", "10 nA", "5.096 V", "5.125 V", "12.42 mV", "0.1494 mV", "0.5002 uW", "10.19 %", "11.02 %", "measured"
   "slow", "25 nA", "4.793 V", "4.858 V", "16.59 mV", "0.2877 mV", "0.612 uW", "19.58 %", "21.26 %", "measured"
   "slow", "50 nA", "4.286 V", "4.332 V", "14.21 mV", "0.6419 mV", "0.826 uW", "25.95 %", "27.36 %", "measured"
   "slow", "100 nA", "3.265 V", "3.286 V", "11.69 mV", "1.489 mV", "1.269 uW", "25.74 %", "26.5 %", "measured"
   "slow", "200 nA", "1.211 V", "1.213 V", "5.426 mV", "3.277 mV", "2.152 uW", "11.25 %", "11.3 %", "measured"
   "fast", "0 nA", "5.212 V", "5.208 V", "4.126 mV", "3.921 mV", "2.006 uW", "undefined", "undefined", "measured"
   "fast", "10 nA", "5.155 V", "5.154 V", "4.169 mV", "3.974 mV", "2.023 uW", "2.548 %", "2.594 %", "measured"
   "fast", "25 nA", "5.038 V", "5.045 V", "4.307 mV", "4.101 mV", "2.064 uW", "6.103 %", "6.224 %", "measured"
   "fast", "50 nA", "4.785 V", "4.791 V", "4.591 mV", "4.441 mV", "2.161 uW", "11.07 %", "11.24 %", "measured"
   "fast", "100 nA", "4.412 V", "4.423 V", "5.03 mV", "4.85 mV", "2.289 uW", "19.28 %", "19.57 %", "measured"
   "fast", "200 nA", "3.162 V", "3.207 V", "11.83 mV", "6.355 mV", "2.772 uW", "22.81 %", "23.37 %", "measured"

Regulated mode against load
---------------------------

The same sweep with reg high, so that the pump skips cycles while vpump stands above
cp_skip's trip point. The model is not run along this sweep.

.. csv-table::
   :header-rows: 1

   "Corner", "Load", "Output", "Ripple", "Input power", "Efficiency", "Status"
   "typical", "0 nA", "5.168 V", "4.667 mV", "0.4656 uW", "undefined", "measured"
   "typical", "10 nA", "5.084 V", "5.586 mV", "0.4444 uW", "11.44 %", "measured"
   "typical", "25 nA", "4.723 V", "17.11 mV", "0.536 uW", "22.03 %", "measured"
   "typical", "50 nA", "4.648 V", "49.59 mV", "0.9946 uW", "23.37 %", "measured"
   "typical", "100 nA", "4.287 V", "8.088 mV", "1.519 uW", "28.22 %", "measured"
   "typical", "200 nA", "2.179 V", "9.816 mV", "2.439 uW", "17.87 %", "measured"
   "slow", "0 nA", "5.167 V", "3.524 mV", "0.191 uW", "undefined", "measured"
   "slow", "10 nA", "4.984 V", "8.989 mV", "0.2178 uW", "22.88 %", "measured"
   "slow", "25 nA", "4.793 V", "16.59 mV", "0.612 uW", "19.58 %", "measured"
   "slow", "50 nA", "4.286 V", "14.21 mV", "0.826 uW", "25.95 %", "measured"
   "slow", "100 nA", "3.265 V", "11.69 mV", "1.269 uW", "25.74 %", "measured"
   "slow", "200 nA", "1.211 V", "5.426 mV", "2.152 uW", "11.25 %", "measured"
   "fast", "0 nA", "4.628 V", "13.79 mV", "0.8073 uW", "undefined", "measured"
   "fast", "10 nA", "4.532 V", "14.1 mV", "0.8203 uW", "5.525 %", "measured"
   "fast", "25 nA", "4.498 V", "53.44 mV", "1.09 uW", "10.31 %", "measured"
   "fast", "50 nA", "4.421 V", "44.49 mV", "1.388 uW", "15.92 %", "measured"
   "fast", "100 nA", "4.261 V", "70.72 mV", "2.07 uW", "20.59 %", "measured"
   "fast", "200 nA", "3.162 V", "11.83 mV", "2.772 uW", "22.81 %", "measured"

Output against supply
---------------------

Each corner at its own temperature with a 50 nA load, the supply set by ``--at``.

    signoff sim benches/curves.toml load_sweep --corner typical,slow,fast --at vdd=1.62,1.71,1.8,1.89,1.98 --at iload=50n --samples 0 -j 6 --out build/curves/supply
    signoff sim benches/curves.toml model_sweep --corner typical,slow,fast --at vdd=1.62,1.71,1.8,1.89,1.98 --at iload=50n --samples 0 -j 6 --out build/curves/supply_model

.. image:: vout_vs_supply.png

The lowest output is 4.286 V (slow, 1.62 V, 50 nA).

.. csv-table::
   :header-rows: 1

   "Corner", "Supply", "Output", "Output, model", "Ripple", "Input power", "Efficiency", "Efficiency, model", "Status"
   "typical", "1.62 V", "4.502 V", "4.534 V", "6.261 mV", "0.8915 uW", "25.25 %", "26.11 %", "measured"
   "typical", "1.71 V", "4.839 V", "4.888 V", "9.375 mV", "1.018 uW", "23.77 %", "24.98 %", "measured"
   "typical", "1.8 V", "5.035 V", "5.043 V", "1.722 mV", "1.219 uW", "20.65 %", "21.11 %", "measured"
   "typical", "1.89 V", "5.091 V", "5.096 V", "2.143 mV", "1.505 uW", "16.91 %", "17.2 %", "measured"
   "typical", "1.98 V", "5.122 V", "5.127 V", "2.644 mV", "1.828 uW", "14.01 %", "14.22 %", "measured"
   "slow", "1.62 V", "4.286 V", "4.332 V", "14.21 mV", "0.826 uW", "25.95 %", "27.36 %", "measured"
   "slow", "1.71 V", "4.705 V", "4.769 V", "15.73 mV", "0.9071 uW", "25.93 %", "27.63 %", "measured"
   "slow", "1.8 V", "5.052 V", "5.068 V", "2.725 mV", "1.045 uW", "24.17 %", "25.02 %", "measured"
   "slow", "1.89 V", "5.128 V", "5.141 V", "1.298 mV", "1.337 uW", "19.18 %", "19.72 %", "measured"
   "slow", "1.98 V", "5.162 V", "5.175 V", "1.743 mV", "1.677 uW", "15.39 %", "15.77 %", "measured"
   "fast", "1.62 V", "4.354 V", "4.369 V", "2.684 mV", "1.145 uW", "19.02 %", "19.36 %", "measured"
   "fast", "1.71 V", "4.479 V", "4.489 V", "3.169 mV", "1.369 uW", "16.36 %", "16.68 %", "measured"
   "fast", "1.8 V", "4.587 V", "4.594 V", "3.612 mV", "1.611 uW", "14.23 %", "14.47 %", "measured"
   "fast", "1.89 V", "4.685 V", "4.691 V", "4.106 mV", "1.876 uW", "12.48 %", "12.66 %", "measured"
   "fast", "1.98 V", "4.785 V", "4.791 V", "4.591 mV", "2.161 uW", "11.07 %", "11.24 %", "measured"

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
   "slow, 1.62 V, 50 nA", "4.286 V", "536.9 us", "536.9 us", "at most 1000 us"

The two 90 % times differ by 0.0039 us.

Failed runs
-----------

Every run gave its figures.
