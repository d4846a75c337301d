Datasheet curves
================

cenboost makes its rail from the core supply through five Dickson stages, the output diode
and Rf. The curves below give the settled output, ripple, input power and efficiency of the
whole circuit against load current and supply, and the rail during start-up. Every figure
comes from the whole circuit in ngspice, with cp_ctrl co-simulated in Icarus and with these
views: cp_core extracted, cp_clkgen schematic. No figure is from the model.

The figures come from one run of ``scripts/curves.py run`` (``make curves``) on commit
e524cc8, 23 simulations, three at a time, in 532 s of wall time.
Tracked files held uncommitted changes at the time of the run (build/curves/tree.txt lists them).
The testbench is the load testbench with its sink set by the parameter ``iload``, under
``benches/curves.toml``. Settled figures are taken over the last 20 cycles (1.12 to 1.2 ms).
The specification's limits apply at 50 nA, and no row is judged here.

Output and efficiency against load
----------------------------------

Each corner runs at its own supply: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C) and
fast (ff, 1.98 V, 70 C). Efficiency is the power into the load over the power drawn from the
supply and the clock input, so it is undefined at 0 A.

    signoff sim benches/curves.toml load_sweep --corner typical,slow,fast --at iload=0,10n,25n,50n,100n,200n --samples 0 -j 3 --out build/curves/load

.. image:: vout_vs_load.png

.. image:: efficiency_vs_load.png

Up to 50 nA the lowest output is 4.348 V (slow, 1.62 V, 50 nA).

.. csv-table::
   :header-rows: 1

   "Corner", "Load", "Output", "Ripple", "Input power", "Efficiency", "Status"
   "typical", "0 nA", "5.253 V", "6.125 mV", "1.149 uW", "undefined", "measured"
   "typical", "10 nA", "5.221 V", "6.167 mV", "1.155 uW", "4.524 %", "measured"
   "typical", "25 nA", "5.169 V", "6.368 mV", "1.166 uW", "11.09 %", "measured"
   "typical", "50 nA", "5.056 V", "6.574 mV", "1.197 uW", "21.11 %", "measured"
   "typical", "100 nA", "4.341 V", "9.63 mV", "1.501 uW", "28.93 %", "measured"
   "typical", "200 nA", "2.269 V", "18.86 mV", "2.422 uW", "18.73 %", "measured"
   "slow", "0 nA", "5.212 V", "0.7367 mV", "0.4522 uW", "undefined", "measured"
   "slow", "10 nA", "5.124 V", "0.994 mV", "0.4783 uW", "10.72 %", "measured"
   "slow", "25 nA", "4.854 V", "3.35 mV", "0.5842 uW", "20.78 %", "measured"
   "slow", "50 nA", "4.348 V", "4.414 mV", "0.8014 uW", "27.13 %", "measured"
   "slow", "100 nA", "3.339 V", "7.702 mV", "1.248 uW", "26.76 %", "measured"
   "slow", "200 nA", "1.302 V", "13.78 mV", "2.141 uW", "12.17 %", "measured"
   "fast", "0 nA", "5.205 V", "15.67 mV", "1.977 uW", "undefined", "measured"
   "fast", "10 nA", "5.154 V", "16.05 mV", "1.992 uW", "2.589 %", "measured"
   "fast", "25 nA", "5.049 V", "16.68 mV", "2.029 uW", "6.223 %", "measured"
   "fast", "50 nA", "4.816 V", "17.88 mV", "2.122 uW", "11.35 %", "measured"
   "fast", "100 nA", "4.459 V", "19.32 mV", "2.252 uW", "19.8 %", "measured"
   "fast", "200 nA", "3.244 V", "25.91 mV", "2.75 uW", "23.6 %", "measured"

Output against supply
---------------------

Typical transistors at 27 C with a 50 nA load, the supply set by ``--at``.

    signoff sim benches/curves.toml load_sweep --corner typical --at vdd=1.62,1.71,1.8,1.89,1.98 --at iload=50n --samples 0 -j 3 --out build/curves/supply

.. image:: vout_vs_supply.png

The lowest output is 4.533 V, at 1.62 V.

.. csv-table::
   :header-rows: 1

   "Supply", "Output", "Ripple", "Input power", "Efficiency", "Status"
   "1.62 V", "4.533 V", "5.046 mV", "0.8777 uW", "25.83 %", "measured"
   "1.71 V", "4.878 V", "5.745 mV", "0.9928 uW", "24.57 %", "measured"
   "1.8 V", "5.056 V", "6.574 mV", "1.197 uW", "21.11 %", "measured"
   "1.89 V", "5.111 V", "8.384 mV", "1.481 uW", "17.26 %", "measured"
   "1.98 V", "5.139 V", "10.04 mV", "1.801 uW", "14.27 %", "measured"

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
