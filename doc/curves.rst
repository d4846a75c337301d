Datasheet curves
================

cenboost makes its rail from the core supply through five Dickson stages, the output diode
and Rf. The curves below give the settled output, ripple, input power and efficiency of the
whole circuit against load current and supply, and the rail during start-up. Every figure
comes from the whole circuit in ngspice, with cp_ctrl co-simulated in Icarus and with these
views: cp_core extracted, cp_clkgen schematic. No figure is from the model.

The figures come from one run of ``scripts/curves.py run`` (``make curves``) on commit
c37a9e5, 23 simulations, three at a time, in 379 s of wall time.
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

Up to 50 nA the lowest output is 4.382 V (slow, 1.62 V, 50 nA).

.. csv-table::
   :header-rows: 1

   "Corner", "Load", "Output", "Ripple", "Input power", "Efficiency", "Status"
   "typical", "0 nA", "5.255 V", "6.551 mV", "1.098 uW", "undefined", "measured"
   "typical", "10 nA", "5.224 V", "6.621 mV", "1.103 uW", "4.735 %", "measured"
   "typical", "25 nA", "5.173 V", "6.729 mV", "1.113 uW", "11.62 %", "measured"
   "typical", "50 nA", "5.065 V", "6.979 mV", "1.143 uW", "22.16 %", "measured"
   "typical", "100 nA", "4.38 V", "9.745 mV", "1.435 uW", "30.52 %", "measured"
   "typical", "200 nA", "2.341 V", "18.49 mV", "2.35 uW", "19.93 %", "measured"
   "slow", "0 nA", "5.214 V", "1.5 mV", "0.4048 uW", "undefined", "measured"
   "slow", "10 nA", "5.133 V", "1.591 mV", "0.4279 uW", "11.99 %", "measured"
   "slow", "25 nA", "4.881 V", "3.246 mV", "0.5261 uW", "23.2 %", "measured"
   "slow", "50 nA", "4.382 V", "4.268 mV", "0.7449 uW", "29.41 %", "measured"
   "slow", "100 nA", "3.385 V", "7.52 mV", "1.19 uW", "28.43 %", "measured"
   "slow", "200 nA", "1.36 V", "13.68 mV", "2.088 uW", "13.03 %", "measured"
   "fast", "0 nA", "5.214 V", "16.02 mV", "1.9 uW", "undefined", "measured"
   "fast", "10 nA", "5.166 V", "16.36 mV", "1.914 uW", "2.699 %", "measured"
   "fast", "25 nA", "5.071 V", "16.96 mV", "1.948 uW", "6.51 %", "measured"
   "fast", "50 nA", "4.838 V", "18.15 mV", "2.04 uW", "11.86 %", "measured"
   "fast", "100 nA", "4.479 V", "19.54 mV", "2.172 uW", "20.62 %", "measured"
   "fast", "200 nA", "3.314 V", "25.57 mV", "2.647 uW", "25.04 %", "measured"

Output against supply
---------------------

Typical transistors at 27 C with a 50 nA load, the supply set by ``--at``.

    signoff sim benches/curves.toml load_sweep --corner typical --at vdd=1.62,1.71,1.8,1.89,1.98 --at iload=50n --samples 0 -j 3 --out build/curves/supply

.. image:: vout_vs_supply.png

The lowest output is 4.562 V, at 1.62 V.

.. csv-table::
   :header-rows: 1

   "Supply", "Output", "Ripple", "Input power", "Efficiency", "Status"
   "1.62 V", "4.562 V", "5.311 mV", "0.8248 uW", "27.65 %", "measured"
   "1.71 V", "4.912 V", "5.77 mV", "0.9311 uW", "26.38 %", "measured"
   "1.8 V", "5.065 V", "6.979 mV", "1.143 uW", "22.16 %", "measured"
   "1.89 V", "5.115 V", "8.726 mV", "1.423 uW", "17.97 %", "measured"
   "1.98 V", "5.142 V", "10.42 mV", "1.739 uW", "14.78 %", "measured"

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
   "slow, 1.62 V, 50 nA", "4.382 V", "332.3 us", "332.4 us", "at most 1000 us"

The two 90 % times differ by 0.00046 us.

Failed runs
-----------

Every run gave its figures.
