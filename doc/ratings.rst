Device voltage ratings
======================

The ``noload`` testbench runs the whole circuit without load at a 1.98 V supply, where every
pump node stands highest. Over the whole run, start-up included, it takes the least margin
between each device's terminal voltages and its rating: gate-source, gate-drain,
drain-source, gate-body, each junction, the n-well of every PMOS against the substrate, and
every capacitor across its plates. The result is ``noload.stress_margin_v``, which the
``device_stress`` row holds at 0 V or more. A rating bounds the magnitude of the voltage.
Forward bias of a junction is judged by the ``junction_forward`` row instead.

The ratings are read by ``benches/devices.py`` from ``doc/ratings.csv``, which is shown
below. A pair of a kit device that has no line in that file stops the check with an error.
Ideal capacitors that stand for estimated wire loads are not rated.

.. csv-table::
   :file: ratings.csv
   :header-rows: 1
   :widths: 18 10 8 64

Sources and derived figures
---------------------------

The figures come from the SkyWater SKY130 PDK documentation, page "Device Details", in
each device's list of operating voltages where the SPICE models are valid. The project
takes that range as the rating. Where the page gives no figure for a pair, the rating is
derived as follows.

- Gate-drain and gate-body take the gate-source figure, because the same gate oxide
  stands between the gate and every other terminal.
- Drain-body of the native NMOS takes its source-body figure, because source and drain
  swap in a diode that blocks in both directions.
- Drain-body of the 5.0V/10.5V FETs takes their drain-source figure of 11.0 V. The
  documented range allows 11.0 V from drain to source with the source on the body, which
  puts the same voltage across the drain junction.
- The n-well of the 5.0V/10.5V PMOS against the substrate takes the same 11.0 V. The
  substrate is the lowest node of the chip, so a PMOS used across its documented drain
  range has its well up to 11.0 V above the substrate. The "Diodes" section of the same
  page gives 0 to 5.0 V for its diode models. That figure bounds where those models are
  valid and is not applied here to the wells of the transfer devices, which the plan places
  above 5.5 V on purpose (design review finding 5).
- No figure is given for the poly body of the resistors against their ends. That pair is
  not rated, and the body of Rf sits on the substrate under field oxide.

Accepted exception
------------------

The control logic uses cells of ``sky130_fd_sc_hd``, which are built from ``nfet_01v8`` and
``pfet_01v8`` and are rated 1.95 V ("Device Details", sections "1.8V NMOS FET" and "1.8V PMOS
FET"). They run from the same 1.62 to 1.98 V supply as the pump and so exceed that range by
up to 0.03 V at the top of the supply. The kit's digital flow needs these cells, so this is
written down as an accepted exception, and these cells are not held to the 1.95 V rating by
the ``noload`` testbench. The microcontroller's own logic on that supply is under the same
exception. The clock generator does not share it, because it uses 5 V devices only.

The control logic acts in the transistor testbenches as its SystemVerilog, co-simulated by
Icarus. Only the input stage of the flip-flop that reads skip is drawn as transistors there
(``nfet_01v8`` and ``pfet_01v8_hvt``, from the cell's netlist), so that its supply current
counts. Its pairs are listed with no rating, under this exception.
