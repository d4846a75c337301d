Device voltage ratings
======================

The ``noload`` testbench runs the circuit with no load at a 1.98 V supply, where every
pump node stands highest. Over the whole run it takes the least margin between each
device's terminal voltages and the ratings below: gate-source, gate-drain, drain-source,
gate-body, each junction, and every capacitor across its plates. The result is
``noload.stress_margin_v``, which the ``device_stress`` row holds at 0 V or more. A rating
limits the magnitude of the voltage. Forward bias of junctions is judged by the
``junction_forward`` row instead. The figures come from the SkyWater SKY130 PDK
documentation, page "Device Details". Each FET, capacitor and resistor section there
lists the range where the SPICE models are valid, and this project takes that range as
the rating. Where the documentation gives no figure, the table says so and gives the
value the project assumes. The installed kit gives no limits for these devices. Its SPICE
models hold safe-operating-area figures only for the 20 V FETs and the varactors.

================  =================================  ======  ===============================================
Device            Pair                               Rating  Source ("Device Details", section)
================  =================================  ======  ===============================================
nfet_05v0_nvt     drain-source, gate-source          5.5     "5.0V native NMOS FET": VDS, VGS 0 to 5.5 V
nfet_05v0_nvt     source-body                        5.5     "5.0V native NMOS FET": VBS +0.3 to -5.5 V
nfet_05v0_nvt     gate-drain, gate-body, drain-body  5.5     not documented; assumed, see notes 1 and 2
nfet_g5v0d10v5    drain-source                       11.0    "5.0V/10.5V NMOS FET": VDS 0 to 11.0 V
nfet_g5v0d10v5    gate-source, source-body           5.5     "5.0V/10.5V NMOS FET": VGS 0 to 5.5 V, VBS 0 to -5.5 V
nfet_g5v0d10v5    gate-drain, gate-body, drain-body  5.5     not documented; assumed, see notes 1 and 2
pfet_g5v0d10v5    drain-source                       11.0    "5.0V/10.5V PMOS FET": VDS 0 to -11.0 V
pfet_g5v0d10v5    gate-source, source-body           5.5     "5.0V/10.5V PMOS FET": VGS 0 to -5.5 V, VBS 0 to +5.5 V
pfet_g5v0d10v5    gate-drain, gate-body, drain-body  5.5     not documented; assumed, see notes 1 and 2
pfet_g5v0d10v5    n-well to p-substrate              5.0     "Diodes": \|Vd0 - Vd1\| 0 to 5.0 V, see note 3
cap_mim_m3_1      across the plates                  5.0     "MiM Capacitor": \|Vc0 - Vc1\| 0 to 5.0 V
res_high_po       end to end                         5.0     "P+ poly precision resistors": \|Vr0 - Vr1\| 0 to 5.0 V
res_xhigh_po      end to end                         5.0     "P- poly precision resistors": \|Vr0 - Vr1\| 0 to 5.0 V
res_(x)high_po    body to either end                 none    not documented; not rated, see note 4
nfet_01v8         drain-source, gate-source, body    1.95    "1.8V NMOS FET": VDS, VGS 0 to 1.95 V, VBS +0.3 to -1.95 V
pfet_01v8         drain-source, gate-source, body    1.95    "1.8V PMOS FET": VDS, VGS 0 to -1.95 V, VBS -0.1 to +1.95 V
01v8 FETs         gate-drain, gate-body, drain-body  1.95    not documented; assumed, see notes 1 and 2
================  =================================  ======  ===============================================

All devices are ``sky130_fd_pr__`` models. Notes:

1. No gate-drain or gate-body figure is given. The project holds the gate-source rating,
   since the same gate oxide stands between the gate and any other terminal.
2. Only VBS is given. The project holds drain-body to the same figure because source and
   drain can be swapped. For the 5.0V/10.5V FETs this is stricter than their 11.0 V
   drain-source rating.
3. Neither 5.0V/10.5V FET section gives a well figure. The "Diodes" section gives
   0 to 5.0 V for its diode models, which include the n-well to p-substrate diode. The
   project's plan had assumed 5.5 V here, the VBS figure, but 5.0 V is the documented value.
4. No figure is given for the poly body (the substrate under the field oxide) against
   the resistor ends. The bench applies no rating to this pair.

Accepted exception
------------------

The control logic uses standard cells of ``sky130_fd_sc_hd``, which are built from
``nfet_01v8`` and ``pfet_01v8`` for a 1.8 V supply. They run from the same 1.62 to 1.98 V
supply as the pump. At the top of that supply they exceed the 1.95 V range by up to
0.03 V. The installed library's fastest timing corner is also at 1.95 V. The kit's
digital flow needs these cells, so this is an accepted exception, and these cells are not
held to the 1.95 V rows. The microcontroller's own logic on that supply is under the
same exception. The clock generator does not share it, because it uses 5 V devices only.

Sources
-------

- SkyWater SKY130 PDK documentation, "Device Details". These sections, each at its list of
  operating voltages (or ranges) where the SPICE models are valid, under "Spice Model
  Information": "1.8V NMOS FET", "1.8V PMOS FET", "5.0V native NMOS FET",
  "5.0V/10.5V NMOS FET", "5.0V/10.5V PMOS FET", "MiM Capacitor",
  "P+ poly precision resistors", "P- poly precision resistors" and "Diodes".
- SkyWater SKY130 PDK documentation, "SkyWater Foundry Provided Standard Cell Libraries"
  (its table of supply voltage and devices used: ``sky130_fd_sc_hd`` at 1.8 V).
