Datasheet curves
================

cenboost makes its rail from the core supply through five Dickson stages, the output diode
and Rf. The curves below give the settled output, ripple, input power and efficiency of the
whole circuit against load current and supply, and the rail during start-up. Every figure
comes from the whole circuit in ngspice, with cp_ctrl co-simulated in Icarus and its own
supply from a second run of cp_ctrl as built alone in its settled state, and with these
views: cp_core extracted, cp_clkgen schematic; cp_core extracted, cp_clkgen, cp_skip schematic, except the columns and dashed lines marked model.
Those come from the Python model, which takes its parameters from its own block runs at the
same corner, supply and load, as the model bench does (bench ``model_sweep``).

The figures come from one run of ``scripts/curves.py run`` (``make curves``) on commit
a410cdd, 51 simulations of the whole circuit and 33 of the model,
6 at a time, in 1787 s of wall time.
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
   "typical", "0 nA", "5.256 V", "5.259 V", "1.617 mV", "1.423 mV", "1.182 uW", "undefined", "undefined", "measured"
   "typical", "10 nA", "5.219 V", "5.223 V", "1.594 mV", "1.435 mV", "1.188 uW", "4.395 %", "4.521 %", "measured"
   "typical", "25 nA", "5.16 V", "5.164 V", "1.616 mV", "1.457 mV", "1.198 uW", "10.77 %", "11.08 %", "measured"
   "typical", "50 nA", "5.035 V", "5.043 V", "1.722 mV", "1.521 mV", "1.23 uW", "20.47 %", "21.11 %", "measured"
   "typical", "100 nA", "4.287 V", "4.324 V", "8.088 mV", "2.219 mV", "1.529 uW", "28.04 %", "29.07 %", "measured"
   "typical", "200 nA", "2.179 V", "2.191 V", "9.816 mV", "4.465 mV", "2.449 uW", "17.8 %", "18.15 %", "measured"
   "slow", "0 nA", "5.209 V", "5.216 V", "0.9779 mV", "0.1146 mV", "0.4758 uW", "undefined", "undefined", "measured"
   "slow", "10 nA", "5.096 V", "5.125 V", "12.42 mV", "0.1494 mV", "0.5068 uW", "10.05 %", "11.02 %", "measured"
   "slow", "25 nA", "4.793 V", "4.858 V", "16.59 mV", "0.2877 mV", "0.619 uW", "19.36 %", "21.26 %", "measured"
   "slow", "50 nA", "4.286 V", "4.332 V", "14.21 mV", "0.6419 mV", "0.8332 uW", "25.72 %", "27.36 %", "measured"
   "slow", "100 nA", "3.265 V", "3.286 V", "11.69 mV", "1.489 mV", "1.276 uW", "25.59 %", "26.5 %", "measured"
   "slow", "200 nA", "1.211 V", "1.213 V", "5.426 mV", "3.277 mV", "2.16 uW", "11.22 %", "11.3 %", "measured"
   "fast", "0 nA", "5.212 V", "5.208 V", "4.126 mV", "3.921 mV", "2.047 uW", "undefined", "undefined", "measured"
   "fast", "10 nA", "5.155 V", "5.154 V", "4.169 mV", "3.974 mV", "2.063 uW", "2.499 %", "2.594 %", "measured"
   "fast", "25 nA", "5.038 V", "5.045 V", "4.307 mV", "4.101 mV", "2.105 uW", "5.984 %", "6.224 %", "measured"
   "fast", "50 nA", "4.785 V", "4.791 V", "4.591 mV", "4.441 mV", "2.202 uW", "10.87 %", "11.24 %", "measured"
   "fast", "100 nA", "4.412 V", "4.423 V", "5.03 mV", "4.85 mV", "2.33 uW", "18.94 %", "19.57 %", "measured"
   "fast", "200 nA", "3.162 V", "3.207 V", "11.83 mV", "6.355 mV", "2.806 uW", "22.54 %", "23.37 %", "measured"

Regulated mode against load
---------------------------

The same sweep with reg high, so that the pump skips cycles while vpump stands above
cp_skip's trip point. The model is not run along this sweep.

.. csv-table::
   :header-rows: 1

   "Corner", "Load", "Output", "Ripple", "Input power", "Efficiency", "Status"
   "typical", "0 nA", "failed", "failed", "failed", "failed", "failed"
   "typical", "10 nA", "5.084 V", "5.586 mV", "0.6028 uW", "8.434 %", "measured"
   "typical", "25 nA", "4.723 V", "17.11 mV", "0.7072 uW", "16.7 %", "measured"
   "typical", "50 nA", "4.648 V", "49.59 mV", "1.128 uW", "20.6 %", "measured"
   "typical", "100 nA", "4.287 V", "8.088 mV", "1.635 uW", "26.23 %", "measured"
   "typical", "200 nA", "2.179 V", "9.816 mV", "2.555 uW", "17.06 %", "measured"
   "slow", "0 nA", "5.167 V", "3.524 mV", "0.3106 uW", "undefined", "measured"
   "slow", "10 nA", "4.984 V", "8.989 mV", "0.3377 uW", "14.76 %", "measured"
   "slow", "25 nA", "4.793 V", "16.59 mV", "0.7042 uW", "17.02 %", "measured"
   "slow", "50 nA", "4.286 V", "14.21 mV", "0.9184 uW", "23.34 %", "measured"
   "slow", "100 nA", "3.265 V", "11.69 mV", "1.361 uW", "23.99 %", "measured"
   "slow", "200 nA", "1.211 V", "5.426 mV", "2.245 uW", "10.79 %", "measured"
   "fast", "0 nA", "4.628 V", "13.79 mV", "1.061 uW", "undefined", "measured"
   "fast", "10 nA", "4.532 V", "14.1 mV", "1.079 uW", "4.2 %", "measured"
   "fast", "25 nA", "failed", "failed", "failed", "failed", "failed"
   "fast", "50 nA", "4.421 V", "44.49 mV", "1.649 uW", "13.41 %", "measured"
   "fast", "100 nA", "failed", "failed", "failed", "failed", "failed"
   "fast", "200 nA", "failed", "failed", "failed", "failed", "failed"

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
   "typical", "1.62 V", "4.502 V", "4.534 V", "6.261 mV", "0.8986 uW", "25.05 %", "26.11 %", "measured"
   "typical", "1.71 V", "4.839 V", "4.888 V", "9.375 mV", "1.027 uW", "23.57 %", "24.98 %", "measured"
   "typical", "1.8 V", "5.035 V", "5.043 V", "1.722 mV", "1.23 uW", "20.47 %", "21.11 %", "measured"
   "typical", "1.89 V", "5.091 V", "5.096 V", "2.143 mV", "1.519 uW", "16.76 %", "17.2 %", "measured"
   "typical", "1.98 V", "5.122 V", "5.127 V", "2.644 mV", "1.845 uW", "13.88 %", "14.22 %", "measured"
   "slow", "1.62 V", "4.286 V", "4.332 V", "14.21 mV", "0.8332 uW", "25.72 %", "27.36 %", "measured"
   "slow", "1.71 V", "4.705 V", "4.769 V", "15.73 mV", "0.9149 uW", "25.71 %", "27.63 %", "measured"
   "slow", "1.8 V", "5.052 V", "5.068 V", "2.725 mV", "1.054 uW", "23.96 %", "25.02 %", "measured"
   "slow", "1.89 V", "5.128 V", "5.141 V", "1.298 mV", "1.348 uW", "19.03 %", "19.72 %", "measured"
   "slow", "1.98 V", "5.162 V", "5.175 V", "1.743 mV", "1.69 uW", "15.28 %", "15.77 %", "measured"
   "fast", "1.62 V", "4.354 V", "4.369 V", "2.684 mV", "1.158 uW", "18.8 %", "19.36 %", "measured"
   "fast", "1.71 V", "4.479 V", "4.489 V", "3.169 mV", "1.387 uW", "16.15 %", "16.68 %", "measured"
   "fast", "1.8 V", "4.587 V", "4.594 V", "3.612 mV", "1.635 uW", "14.03 %", "14.47 %", "measured"
   "fast", "1.89 V", "4.685 V", "4.691 V", "4.106 mV", "1.908 uW", "12.28 %", "12.66 %", "measured"
   "fast", "1.98 V", "4.785 V", "4.791 V", "4.591 mV", "2.202 uW", "10.87 %", "11.24 %", "measured"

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

The runs below gave no figures, of the circuit or of the model, and are left out of the plots.

.. csv-table::
   :header-rows: 1

   "Sweep", "Run", "Status", "Reason"
   "load_regulated", "typical, 1.8 V, 0 nA", "failed", "the command of bench load_sweep exited with 1: load bench: ctrl/ pumps 25.0 % of its last periods and whole/ 37.5 % of the same periods (see build/curves/load_regulated/spec/load_sweep/typical_iload_0.0/command.log)"
   "load_regulated", "fast, 1.98 V, 25 nA", "failed", "the command of bench load_sweep exited with 1: load bench: rdy fell in ctrl/, which left the settled state (see build/curves/load_regulated/spec/load_sweep/fast_iload_25n/command.log)"
   "load_regulated", "fast, 1.98 V, 100 nA", "failed", "the command of bench load_sweep exited with 1: load bench: rdy fell in ctrl/, which left the settled state (see build/curves/load_regulated/spec/load_sweep/fast_iload_100n/command.log)"
   "load_regulated", "fast, 1.98 V, 200 nA", "failed", "the command of bench load_sweep exited with 1: load bench: rdy fell in ctrl/, which left the settled state (see build/curves/load_regulated/spec/load_sweep/fast_iload_200n/command.log)"
