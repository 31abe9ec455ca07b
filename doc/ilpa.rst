Injection-locked Class-E stage: sizing
======================================

The transmitter stage is one thick-oxide switch (sg13_hv_nmos, 90 fingers of 10
um at L = 0.45 um) whose drain drives a parallel-circuit Class-E network into
the 50 ohm load, and whose gate is the tank of an oscillator. The switch's own
Cgd feeds the drain swing back to the gate, where the spiral L_t resonates the
gate capacitance, the preamplifier's coupling capacitor and a three-bit trim
bank. The preamplifier injects the RF input into that tank, so the stage locks
to the input where it runs free and works as an injection-driven amplifier
where it does not. L_t returns to a bias node held at RF ground by a cap_cmim,
and a constant-gm reference of plain devices and rppd sets the bias node
through a replica of the switch's finger.

``blocks/ilpa/sizing.tcl`` sizes the stage from ``blocks/ilpa/ilpa.params``
and from device values that its own ngspice decks (``blocks/ilpa/sizing/``)
measure at each corner of the specification. It then runs the whole stage
in short transients at every corner, and those runs, not the hand figures,
decide whether the design goes on to layout. Run it with ``make sizing``.
It writes its run folders under ``build/sizing``, and its report, which
ends with a MISS line for every target that the design does not meet, into
``blocks/ilpa/sizing_report.txt``. The report, ``start.ic`` and ``tank.txt``
are committed, and each carries a sha256 digest of every file that the run
reads: its own code and decks, the parameters, the drawn switch's dict and
the library that draws it, ``models/inductor.lib``, the locked corner table,
and the names and sizes of the kit's model files. The whole run is
characterisation and stays out of ``make test``. ``tests/sizing.test.tcl``
fails when a recorded digest no longer matches the inputs, judges the
design's MISS lines from the committed report, and keeps the unit tests of
the sizing on short decks. A run with ``--params`` or ``--corners`` writes
its report under its run folder only and leaves the committed files alone.
Every figure in this document comes from ``make sizing`` on the committed
parameters (ngspice-45, the kit's corner libraries), the same run that
``tests/sizing.test.tcl`` makes, unless it names another run.

The attempts and studies that led to this design, each figure with the run
that made it, are kept in a document of their own, Injection-locked Class-E
stage: record of attempts, which we cite as the record of attempts.

The code is split along its steps:

.. csv-table::
   :header: file, step

   ``sizing.tcl``, "decks, the order of the runs, the command line"
   ``params.tcl``, "the parameter file, and the corners and rows of the locked specification"
   ``classe.tcl``, the ideal Class-E solution for a finite feed
   ``network.tcl``, "the load network, the filter and the gate tank at tt"
   ``figures.tcl``, "eq. (2) to (4), the start-up margin and the trim at every corner"
   ``waveform.tcl``, "the figures of a transient run, read from its waveform"
   ``peaks.tcl``, "device peaks, and the PA's current against the regulator"
   ``preamp.tcl``, "the preamplifier as devices, written as its own subcircuit, and the devices whose peaks are checked"
   ``preamp_bench.tcl``, "the bench of the preamplifier alone, its figures and their spread"
   ``transient.tcl``, "the transient decks, the free and driven runs and the choice of code"
   ``reference.tcl``, "the bias reference's start-up and settling at every corner"
   ``report.tcl``, "the report, and the list of targets missed"
   ``schematic.tcl``, "the command that writes the block's schematic, and the sizing figures for the benches"
   ``cell.tcl``, "the block's netlist, for the schematic and for the gate tank study"
   ``codes.tcl``, "the figures at every trim code: margin and free run where the stage should run free, PAE at the neighbouring codes where it is driven"
   ``eq3.tcl``, "eq. (2) and (3) over frequency on the network's own series equivalent, and the AC run's zero crossing of G1"
   ``gate_budget.tcl``, "the gate tank's loss, element by element, from AC runs of the block"
   ``feedback.tcl``, G1 against an added drain-to-gate capacitor beside its first-order figure
   ``study_report.tcl``, "the study's part of the report: eq. (3), the loss budget, the feedback study and the gate drive needed"
   ``bias_reference.spice``, "the switch's bias reference drawn in SPICE, the subcircuit ilpa_bias_ref, which the decks and the schematic include as it stands"

What the sizing measures
------------------------

.. csv-table::
   :header: deck, circuit, figures

   ``bias.sp``, "the bias reference into one replica finger, tt only", "the replica's voltage and current, the reference's whole current from VDDH, and that current with EN_BIAS low"
   ``devices.sp``, "the switch finger by finger at the bias that the reference and its replica set, a threshold finger, one trim finger", "bias voltage, reference and quiescent current, threshold (100 nA x W / L), gate C and G, gm and Cgd from an AC run at 2.4 GHz, on-resistance, trim finger on-resistance"
   ``drain.sp``, "the extracted switch_ilpa cell and the switch as written, gates off", "drain capacitance at VDDPA, and a trim finger's at its 1.2 V hold"
   ``passives.sp``, two cap_cmim squares and the four spirals through ``models/inductor.lib``, "MIM area and edge terms, each spiral's L and R at 2.4 GHz and its DC R"
   ``stage.sp``, "the switch with the bias reference, the supplies through their bond wires, the decoupling and the whole load network, L_t removed, the gate driven through an AC source on the bias", "G1 and the input capacitance at 2.4 GHz, and G1 from 2.4 to 20 GHz"
   ``beyond.sp``, "the load network without the drain's shunt, driven at the drain", "the series equivalent R and L_X from 2.4 to 20 GHz, for eq. (2) and (3)"
   ``gate.sp``, "the block's netlist with 1 A into the gate and a probe on each branch (see The gate tank's loss and G1)", "the gate's admittance and each branch's, at 2.4 GHz"
   ``feedback.sp``, "``stage.sp`` with a drain-to-gate cap_cmim, then the gate at AC ground and 1 A into the drain", "G1, the drain's impedance and the reverse Cgd"
   ``reference.sp``, "the bias reference into the replica, the 2 kohm rppd, the bias capacitor and the switch, EN_BIAS rising at 10 ns in a run of 1 us (see Bias and supplies)", "the switch's quiescent current over time"
   ``preamp.sp``, "the preamplifier alone from VDDH, -6 dBm available at RFIN from 50 ohm, into a resistor for the gate tank (see The preamplifier)", "the injected fundamental, the VDDH power, the quiescent current, the standby current with EN_INJ low and the device peaks"
   ``transient.sp``, the whole stage with the preamplifier (see The transient check), "the waveforms of the load, drain, gate, feed current, both supply currents, the preamplifier's VDDH current, the current it injects and the preamplifier's internal nodes"

The drain capacitance is that of switch_ilpa, the stage's own switch drawn
as a primitive cell and extracted by signoff with its wiring. Its fingers
are the trim switches' device, so the ratio of its extracted to schematic
drain capacitance also scales the trim fingers' off capacitance.

The ideal network
-----------------

blocks/ilpa/classe.tcl solves the ideal Class-E stage at a duty cycle of 0.5
with a finite DC feed. We scale it to omega = 1, C = 1 and VDD = 1, so that
the feed is described by q = 1 / (omega sqrt(L C)) alone. While the switch
is open the drain follows C dv/dtheta = i_L - i_o and L di_L/dtheta = VDD -
v, with a sinusoidal load current. Three conditions (v = 0 and dv/dtheta = 0
at turn-on, and a mean drain voltage of VDD written as the integral of v over
the open half period equal to 2 pi) fix the three unknowns, and R and X
follow from the fundamental of v. The results hold for any R, VDD and f.

.. csv-table::
   :header: q, omega C R, omega L_feed / R, X / R, P R / VDD^2, peak / VDD

   0 (choke), 0.1836, Inf,    1.1525,  0.5768, 3.562
   0.5,       0.2115, 18.916, 1.0580,  0.6347, 3.571
   1.0,       0.3495, 2.8613, 0.7093,  0.8998, 3.601
   1.3,       0.5865, 1.0088, 0.2591,  1.2743, 3.632
   1.412,     0.6841, 0.7332, -0.0002, 1.3632, 3.647

The table comes from ``classe::solve``. The test ``classe_choke_figures`` holds
the choke case to the classical figures within 0.2 %,
``classe_parallel_figures`` holds q = 1.412 to the parallel-circuit figures
(omega C R 0.685, omega L / R 0.732, P R / VDD^2 1.365, peak 3.647 VDD) within
0.5 %, and ``classe_bench_10nh`` runs a 10 nH design in ngspice with an ideal
switch and a loaded Q of 50. That run agreed within 0.4 % in output power, 0.4
% in supply current and 0.6 % in drain peak, with the drain 1 % of VDD from
zero at turn-on. Above q = 1.412 X turns capacitive, and omega L / R has its
least value, 0.6316, at q = 1.532, so the solver covers q from 0 to 1.53.

The parallel-circuit network
----------------------------

The sizing takes the feed spiral's L at tt and adds the reactance of its return
to ground, the 1 nH and 0.1 ohm bond wire of VDDPA in parallel with the block's
20 pF of decoupling. At 2.4 GHz that return is -4.25 ohm
(``sizing_return_hand``), so it shortens the feed's reactance by about 13 %.
The feed then gives omega L / R at the drain load that the filter presents, and
``classe::for_feed`` finds q, the shunt and the excess reactance. The added
shunt cap_cmim is the network's shunt less the extracted drain capacitance and
the feed's drain-end capacitance, and the sizing stops when that comes out
negative (review finding R7). A q above 1.412 asks for a small capacitive
excess, which the filter's series reactance takes up.

The filter
----------

The load branch is C0, a series spiral and a shunt cap_cmim across the load, an
L-section that brings the 50 ohm load down to the drain load (``drain_ohm``)
and filters the harmonics. A second-harmonic trap, a spiral and a cap_cmim
tuned to 4.8 GHz, sits across the load, where the fundamental voltage is
lowest. At 2.4 GHz the trap is a capacitor of 4/3 of its own, so the load shunt
capacitor is what remains of the L-section's susceptance after the trap and the
spiral ends. The series spiral and C0 give the L-section's reactance plus the
network's excess reactance, so C0 is set from the drawn spiral and is no longer
a DC block of fixed size. The test ``sizing_filter_hand`` holds these values to
a hand calculation, and ``sizing_filter_input`` checks that the section's input
is the drain load with no reactance.

Bias and supplies
-----------------

The switch's bias comes from ilpa_bias_ref, a constant-gm reference of plain
sg13_hv devices and rppd whose current rises with temperature. Its core, a
beta multiplier of 10 um NMOS fingers at L = 1 um over an rppd, feeds the 2
um replica of the switch's finger through a mirror of 2 um PMOS fingers, and
a 2 kohm rppd runs from the replica to L_t's bias node, which the 30 pF bias
capacitor holds. A start-up circuit kicks the core at every enable, and a
start-up boost sources extra current into the replica node until a 1/30 copy
of the 2 kohm rppd, the bias capacitor and the switch's gate reaches the
replica's target voltage. The boost must therefore follow the ``bias`` entry
of the parameters. At tt the replica sits at 1.007 V with 53.2 uA, and the
reference draws 130.5 uA from VDDH in all and 0.01 nA with EN_BIAS low.
``bias_ua_per_um`` is the density that the reference must give the replica
at tt, within 5 %, or the sizing stops.

``reference.tcl`` runs ``reference.sp`` at every corner and takes the
switch's quiescent current after EN_BIAS rises. Start is the first time past
half the final current and settle the last time outside 1 % of it, both from
the edge, and the report names any corner that settles later than the 400 ns
that the bias and the regulator have. Every corner settles within 161 ns.

.. csv-table:: Bias reference after EN_BIAS rises
   :header: corner, quiescent current (mA), start (ns), settle (ns)

   tt,      19.34, 41.5, 124.0
   ss_hot,  23.35, 56.5, 161.0
   ss_cold, 15.71, 49.0, 127.5
   ff_cold, 16.30, 34.5, 67.0
   ff_hot,  23.21, 47.5, 148.0

Each off trim switch's drain is held at 1.2 V through a 100 kohm rppd from a
divider of two rppd across VDDH, which draws 10 uA at tt. VDDPA and VDDH each
come through 1 nH and 0.1 ohm, with 20 pF and 40 pF of cap_cmim on the block.
VDDH needs the larger capacitor because the preamplifier draws its current in
pulses. With 5 pF its bond wire resonated near 2.25 GHz, with 0.10 V of
ripple at ss_hot and 0.70 V at ff_cold, where the stage then failed to lock
to the input (the record of attempts, section The gate drive redesign).

The preamplifier
----------------

``preamp.tcl`` writes the preamplifier as its own subcircuit, RFIN, GATE,
VDDH, EN_INJ and VSS, from the ``preamp`` entry of the parameters. Every
device is an sg13_hv device of the switch primitive, one instance a finger,
every spiral goes through ``models/inductor.lib`` with the TopMetal1 shunt,
every capacitor is a cap_cmim square and every resistor an rppd. Both
inverters run from VDDH directly. Each device's gate is coupled through its
own 1 pF cap_cmim from its stage's input and biased separately through 50
kohm of rppd, so that each device conducts only near its peak.

.. csv-table::
   :header: part, devices, job

   input L-match, "0.245 pF cap_cmim in series from RFIN, and a spiral of 6 turns, 5 um, d_in 110 um from the first inverter's input to VSS", "the voltage gain ahead of the first inverter"
   first inverter, "NMOS 4 and PMOS 10 fingers of 10 um at L = 0.45 um", "the first gain, its output tuned by the interstage spiral"
   interstage spiral, "6 turns, 5 um, d_in 126 um, from the first inverter's output to a node that 5 pF of cap_cmim holds", "resonates the driver's gates, and returns the first inverter's output level to its servo"
   driver inverter, "NMOS 9 and PMOS 13 fingers of 10 um at L = 0.45 um", "drives the output spiral, and returns its current to VSS (review finding G3)"
   output spiral, "5 turns, 8 um, d_in 174 um, from the driver's output to a node that 10 pF of cap_cmim holds", "tunes the driver's output, and returns its level to the driver's servo"
   output switch, "NMOS of 32 fingers of 10 um at L = 0.45 um, gate EN_INJ", "grounds the output spiral's 10 pF only with EN_INJ high. Grounded with EN_INJ low, the output spiral and the coupling capacitor resonate in series near 2.65 GHz, and they loaded the gate tank by 21.3 mS at tt, so no free run happened (the record of attempts, section The gate drive redesign)"
   coupling capacitor, "0.306 pF cap_cmim (``coupling_capacitor_f``)", "the only path to the gate, which steps the driver's larger swing down"
   PMOS bias, "a diode-connected PMOS of one 2 um finger, fed to VSS through 253.6 kohm of rppd, 2 pF to VDDH", holds every PMOS gate just under threshold
   servo, "for each inverter, a divider of 400 kohm of rppd that takes 0.498 of its spiral's return level to the NMOS gates, 1 pF", "holds the inverter's output level, which has no DC path but the spiral, near mid-rail"
   enable, "an inverter of EN_INJ (2 um NMOS, 4 um PMOS), switches on the PMOS bias node, its feed and both servo nodes, and a clamp of one 0.3 um finger at L = 1 um from the driver's output to VSS", "EN_INJ low holds the PMOS bias node at VDDH, cuts its feed, pulls both servo nodes to VSS and leaves only leakage, and the clamp holds the driver's output at VSS through a resistance far above the coupling capacitor's reactance, so that it adds little loss in a free run"

``preamp_bench.tcl`` runs ``preamp.sp`` at every corner: VDDH at the corner's
value, EN_INJ at VDDH, -6 dBm available at RFIN from 50 ohm, and the coupling
capacitor into a resistor that stands for the gate tank at resonance, the
tank's loss at the hand code. It prints the fundamental current into that
resistor over the last 32 of 96 periods, the VDDH power, the quiescent current
without RF, the standby current with EN_INJ low, the largest device peak and
the spread of the injected current over the corners. The test
``preamp_bench_hand`` puts a known source in place of the preamplifier, a 1 V
sine about 1.5 V through 0.45 pF into 200 ohm and 1.65 kohm across VDDH, and
compares the figures with the hand calculation (4.0255 mA, 0.8051 V, 6.6 mW).
It also checks the peaks by hand. The fixture's driver NMOS sees 2.5 V on its
drain with its gate at -0.2 V, 2.7 V from gate to drain, and the PMOS gate
reaches 3.5 V with the output at 0.5 V, 3.0 V from gate to drain, the largest.

.. csv-table::
   :header: corner, load (ohm), injected (mA), load voltage (V), VDDH power (mW), quiescent (mA), standby (nA), mA per mW, largest device peak (V)

   tt,      241.3, 5.23, 1.262, 8.42, 1.021, 0.1,  0.621, "3.845, driver_n Vgd"
   ss_hot,  166.8, 4.97, 0.829, 6.50, 0.813, 3.8,  0.765, "3.283, driver_n Vgd"
   ss_cold, 349.3, 3.76, 1.313, 6.43, 0.944, 0.0,  0.585, "3.738, driver_n Vgd"
   ff_cold, 349.3, 4.68, 1.633, 9.49, 1.283, 0.4,  0.493, "4.303, driver_p Vgd"
   ff_hot,  166.8, 5.20, 0.866, 6.73, 0.855, 23.7, 0.772, "3.185, driver_p Vgd"

The injected current spreads by 1.392 over the corners, largest at tt and
least at ss_cold, where the tank's lower loss makes the load largest. Since
each device conducts only near its peak, the quiescent current is 0.81 to
1.28 mA. At 0.765 mA per mW at ss_hot the preamplifier gives more than the
0.56 of the class-A preamplifier that it replaces and the 0.53 to 0.58 that
the plan's study measured for the tuned inverter forms.

The block's schematic
---------------------

``blocks/ilpa/schematic.tcl`` writes ``blocks/ilpa/ilpa.spice`` from the
sizing (``make schematic-ilpa``), and the test ``schematic_matches_sizing``
holds the committed file to a fresh sizing, line by line. The cell has the
plan's ports, VDDPA, VDDH, VSS, RFIN, RFOUT, EN_BIAS, EN_INJ and TRIM0 to
TRIM2 (TRIM0 the smallest step), and every line of it instantiates a
subcircuit: the switch and the trim fingers finger by finger, every spiral
as an inductor2 of ``models/inductor.lib``, cap_cmim and rppd from the PDK,
and plain sg13_hv devices. The 50 ohm load, the supplies and their bond
wires belong to the benches.

.. csv-table::
   :header: part, in the schematic

   power switch, "90 fingers of 10 um at L = 0.45 um, each its own instance"
   load network, "the feed from VDDPA, the shunt cap_cmim, C0, the series spiral to RFOUT, the load shunt and the second-harmonic trap, as sized"
   gate tank, "L_t from the gate to the bias node, 30 pF of cap_cmim there, and the trim bank: three binary-weighted cap_cmim, each to VSS through 4 x 2^b fingers that TRIM b drives, with each off drain held at 1.2 V through 100 kohm of rppd from a divider that EN_BIAS feeds through a PMOS of four 10 um fingers"
   bias, "the reference ilpa_bias_ref from VDDH into the 2 um replica finger, and 2 kohm of rppd to the bias node. EN_BIAS runs the reference through its inverter, and with EN_BIAS low an NMOS holds the bias node at VSS"
   preamplifier, "as sized (see The preamplifier), RFIN to the gate, with EN_INJ"
   decoupling, 20 pF of cap_cmim on VDDPA and 40 pF on VDDH

The EN_BIAS inverter and switches are the schematic's own. The sizing decks
run the reference with its enable held on, ``reference.sp`` aside, and feed
the hold divider straight from VDDH. ``blocks/ilpa/benches/sizing.ctl``,
written with the schematic, holds the sizing's figures that the benches
compare with, eq. (3) at tt.

The freerun, fft, drain and lock benches, the trim search that chooses
their code, and their figures on the schematic are described in
Injection-locked Class-E stage: benches, which we cite as the bench document.

The transient check
-------------------

``transient.sp`` holds the whole stage: the switch finger by finger, every
spiral through ``models/inductor.lib``, the trim bank with its switches and
hold divider, the bias reference and its replica, the decoupling, VDDPA and
VDDH through their bond wires, and the preamplifier as devices (see The
preamplifier) from VDDH, its RFIN driven from a 50 ohm source that makes -6 dBm
available. An ammeter in series with the coupling capacitor gives the current
that the preamplifier injects into the gate, and one in its VDDH branch gives
its DC. Every run starts from its operating point, steps at 64 points a carrier
period with one ngspice thread, and writes its waveforms at those points. The
runs go in parallel, one a worker, each in its own folder.

A driven run lasts 96 periods and is measured over its last 32, with
EN_INJ at VDDH. A free run has EN_INJ low and no RF at RFIN, as in the
host's free calibration, a 1 mA, 0.2 ns kick into the gate, and lasts 128
periods. Its envelope, half the peak-to-peak of each period at the gate, is
averaged over periods 8 to 23 and over the last 32. The stage runs free
when the envelope grows by 1.1 times from the first window to the second,
or ends above 0.2 V, which the kick's 24 mV never reaches unaided. The
frequency comes from the crossings of the last 32 periods.

.. csv-table::
   :header: figure, how the check takes it

   Pout, "fundamental of the load voltage, V^2 / 2R"
   total over fundamental, mean of v^2 / R at the load over Pout (review finding D1)
   DE, Pout over VDDPA times the feed's own mean current (G3)
   PA DC current, mean current of the VDDPA supply (F4)
   quiescent current, "current of the VDDPA supply at the operating point, with the bias on and no RF, as in the start state. It and the PA DC current are held to the regulator's 30 mA (H3)"
   VDDH power, "VDDH times its mean current: the preamplifier, the bias reference and the trim hold divider"
   preamplifier DC, VDDH times the preamplifier's own mean current
   PAE, "(Pout - Pin) / (P_PA + P_VDDH), with every supply's DC counted and Pin the available -6 dBm"
   preamplifier budget, "(Pout - Pin) / 0.25 - P_PA - P_other, and the same with 0.27, where P_other is the VDDH power less the preamplifier's. Below zero it is reported as none (G1)"
   injected current, "fundamental amplitude of the current through the coupling capacitor into the gate, and the part of it in phase with the gate's fundamental, which is the part that drives the tank"
   drain and drain-to-gate peaks, largest of v(drain) and of v(drain) - v(gate)
   gate swing, fundamental amplitude at the gate
   device peaks, "peak magnitude of Vgs, Vgd and Vds of each swinging preamplifier device (first_n, first_p, driver_n, driver_p and the clamp) over the whole driven run, from the waveform columns of the preamplifier's internal nodes and its supply. A peak above 3.6 V is a miss (H1)"

The code follows the host's calibration. At tt and the cold corners the check
runs free at every code and chooses the code running free nearest 2.4 GHz.
Where no code runs free, every code is driven and the one with the largest
fundamental is chosen, as the driven calibration does. At ss_hot and ff_hot the
check drives every code (review finding D4) and runs free at the code that the
hand tank model picks. The chosen code is then driven. The tests ``waveform_*``
check each figure on hand-made waveforms: Pout against mean(v^2) / R for a pure
sine, the total over fundamental for a known second harmonic on both sides of
1.02, the budget, PAE and the injected current with its in-phase part by hand,
and the free-run verdict on decaying, growing and saturated envelopes in both
orders. The tests ``peaks_*`` and ``currents_*`` check the device peaks and
the PA's currents on made-up figures either side of 3.6 V and 30 mA.

The design at tt
----------------

.. csv-table::
   :header: part, hand (sizing), drawn or measured

   drain load, "39.0 ohm, ideal Class-E 28.3 mW and 31.4 mA at 0.9 V, peak 3.65 VDD", L-section and trap into 50 ohm
   "feed (3 turns, 15 um, d_in 120 um)", "27.71 ohm with its -4.25 ohm return, q = 1.426, X / R = -0.039", 2.12 nH (passives deck)
   shunt, 1176.3 fF, "drain 590.0 fF (extracted switch_ilpa) + feed end 64.9 fF + added cap_cmim 521.4 fF, 18.59 um square"
   "series spiral (3 turns, 15 um, d_in 125 um) and C0", 19.19 ohm of series reactance, "2.21 nH and C0 4.672 pF, 55.75 um square"
   "trap (4 turns, 15 um, d_in 98 um)", "359.9 fF, tuned to 4.8 GHz", 3.05 nH and a 15.44 um square
   load shunt, 79.5 fF, 7.23 um square
   bias reference, "53.2 uA into the 2 um replica at 1.007 V, 19.34 mA of quiescent current in the switch", "ilpa_bias_ref, 130.5 uA from VDDH in all"
   "gate tank (L_t 3 turns, 15 um, d_in 87 um, TopMetal1 shunt, 1.52 nH, 30 pF bias capacitor)", 3205 fF to resonate at 2.4 GHz, "switch input (stage deck), L_t end 90.9 fF, coupling 0.306 pF, trim bank, no fixed capacitor"
   trim unit, 144.5 fF for a 40 MHz step at tt, "9.76 um square, bit b switched by 4 x 2^b fingers"

The tank holds 490.5 fF more than L_t resonates at 2.4 GHz at the middle code,
so there is no fixed capacitor and every code sits below 2.4 GHz at tt by the
hand model. The hand model counts the coupling capacitor whole, as if the
driver's output were at AC ground. With EN_INJ low only the weak clamp holds the driver's
output, so in a free run the coupling capacitor hangs in series with that node,
and the free runs sit 2.9 to 5.5 % above the hand model's codes at the cold
corners. L_t at 87 um of inner diameter puts the best driven code at ss_hot and
ff_hot near the middle of the bank (codes 3 and 2). The plan left two ways out
(Gate tank, injection and trim): a smaller L_t, or codes below 2.4 GHz with the
injection pulling the stage up. The transient check chose the second (the
record of attempts, section Attempts), because a smaller L_t lowers the tank's
impedance and with it the gate swing that the injection gives at 125 C. The
reference gives the replica 26.6 uA/um at tt (53.2 uA over its 2 um), within
the 5 % of ``bias_ua_per_um`` that the sizing allows.

Hand figures at every corner
----------------------------

G1 is the real part of the gate admittance with L_t removed, from the AC run of
``stage.sp``. The hand margin is -G1 over the tank's loss at the chosen code,
counting L_t, its bias capacitor, the trim bank and the MIM's series
resistance, and eq. (4) uses the injection that the parameters assume for the
hand figures (``injection_ma``, 5.5 mA); the transient check drives the
preamplifier as built instead. The gate tank study below takes the tank's loss
from AC runs of the whole block, which name what this hand loss leaves out.

.. csv-table::
   :header: corner, bias (V), quiescent (mA), "G1, AC (mS)", tank loss by hand (mS), hand margin, tank Q, eq. (4) range (MHz)

   tt,      1.007, 19.34, -3.71, 4.14, 0.90, 11.9, 333.4
   ss_hot,  1.150, 23.35, -2.03, 6.00, 0.34, 7.9,  349.4
   ss_cold, 1.043, 15.71, -4.66, 2.86, 1.63, 16.8, 342.1
   ff_cold, 0.893, 16.30, -5.32, 2.86, 1.86, 17.9, 321.6
   ff_hot,  0.985, 23.21, -2.25, 6.00, 0.38, 8.3,  332.5

Eq. (2) of the injection-locked Class-E paper (section II) models the drain as
C1 with R + j omega L_X beyond it. ``eq3.tcl`` takes C1 as the drain's shunt
(the extracted switch, the feed's drain end and the added cap_cmim) and R and
L_X as the series equivalent of everything beyond it, the feed spiral in
parallel with the filter and the load, from an AC sweep of that network
(``beyond.sp``) from 2.4 to 20 GHz in 50 MHz steps. Both then depend on the
frequency, so eq. (3), where the bracket of eq. (2) is zero, is solved as an
equation in the frequency: omega^2 C1 (Cgd R / gm + L_X) = 1. Beside it the
report gives the root of the same circuit's G1 solved in full and the zero
crossing of G1 in the AC sweep of ``stage.sp``. Eq. (2) as printed does not
reduce to siemens, so it is shown for its sign only. The test
``study_beyond_hand`` runs the network deck on a made-up network against a
hand calculation at 2.4 GHz.

.. csv-table::
   :header: corner, C1 (fF), R at 2.4 GHz (ohm), L_X at 2.4 GHz (nH), "eq. (2) solved (mS)", "G1, AC (mS)", eq. (3) (MHz), solved root (MHz), AC zero crossing (MHz)

   tt,      1176.3, 15.13, 1.127, -13.46, -3.71, 4385, 4315, 4333
   ss_hot,  1236.3, 15.46, 1.055, -8.21,  -2.03, 4237, 4105, 4087
   ss_cold, 1127.8, 14.64, 1.192, -16.14, -4.66, 4525, 4486, 4524
   ff_cold, 1118.2, 14.64, 1.192, -18.99, -5.32, 4537, 4501, 4526
   ff_hot,  1225.6, 15.46, 1.055, -9.33,  -2.25, 4249, 4117, 4094

With the network's own equivalent, eq. (3) lands within 3.9 % of the AC run's
zero crossing at every corner (4385 against 4333 MHz at tt). The earlier form,
with C1 less the feed's susceptance and L_X the network's small excess at
2.4 GHz, put it at 7.8 to 10.5 GHz, where G1 is strongly positive. The band of
negative conductance thus runs from the carrier to about 4.1 to 4.5 GHz. The
solved form of eq. (2) is still 3.4 to 4.2 times the AC run's magnitude at
2.4 GHz, mostly because it takes one Cgd for both directions (see The gate tank's
loss and G1). The freerun row compares the free-running frequency with eq. (3)
at tt, 4385 MHz, which the schematic writes into ``sizing.ctl``.

Five corners in the transient check
-----------------------------------

.. csv-table::
   :header: corner, "code, rule", Pout (dBm), DE (%), PAE (%), PA DC (mA), "injected, in phase (mA)", preamplifier DC (mW), budget for 25 % / 27 % PAE (mW), total over fundamental, drain peak (V), drain to gate (V), gate swing (V), runs free

   tt,      "5, driven", 11.02, 51.3, 34.3, 27.41, 9.56 / 7.02,  10.96, 24.42 / 20.75, 1.0155, 2.52, 2.87, 1.381, no
   ss_hot,  "3, driven", 8.91,  36.1, 25.8, 23.89, 6.74 / 5.60,  7.17,  8.12 / 5.89,   1.0090, 2.01, 1.66, 0.803, no
   ss_cold, "3, free",   11.23, 53.5, 39.5, 27.60, 11.34 / 2.75, 7.68,  26.84 / 22.98, 1.0148, 2.67, 2.68, 1.102, at 2389 MHz
   ff_cold, "2, free",   11.54, 55.5, 37.1, 28.56, 13.67 / 3.34, 11.48, 29.75 / 25.60, 1.0162, 2.76, 3.13, 1.291, at 2413 MHz
   ff_hot,  "2, driven", 9.29,  37.9, 27.0, 24.91, 7.63 / 5.87,  7.68,  10.12 / 7.67,  1.0098, 2.08, 1.98, 0.878, no

Where the stage is driven, at ss_hot and ff_hot, most of the injected 6.74
and 7.63 mA is in phase with the gate. At ss_cold and ff_cold the stage runs
free and locks to the input with most of the current in quadrature. The
injection spreads by about 2 over the corners (6.74 mA at ss_hot, 13.67 mA at
ff_cold) against the 25 % that the plan asks. At ff_cold, with VDDH at 3.6 V
(review finding G4), the total over fundamental is 1.0162, the highest, the
PA draws 28.56 mA and the drain peaks at 2.76 V, within 1.02, 30 mA and the
drain's 3.3 V. The drain-to-gate peak there is 3.13 V, over the model card's
3.0 V of the stretch row ``vdg_peak_v``, while the other corners stay within
2.87 V. The preamplifier has no amplitude control. Its DC at tt and the cold
corners, 7.68 to 11.48 mW, is 14 to 21 times the 0.54 mW of the
injection-locked Class-E paper (section IV), because it is sized for the
whole gate drive at 125 C.

DE at ss_hot is 36.1 %, which keeps the 2 points that the plan holds in hand
before layout (review finding R6). PAE is 25.82 % at ss_hot and 26.99 % at
ff_hot, over the specification's 25 % but short of the 27 % that keeps the 2
points in hand (see The gate tank's loss and G1).

.. csv-table:: Preamplifier device peaks in the driven run at the chosen code, peak magnitudes of Vgs, Vgd and Vds (V)
   :header: corner, first_n, first_p, driver_n, driver_p, clamp, largest

   tt,      "1.55, 3.08, 3.29", "1.52, 2.96, 3.28", "2.02, 3.80, 3.25", "2.28, 3.61, 3.34", "0.00, 3.25, 3.25", "3.802, driver_n Vgd"
   ss_hot,  "1.48, 2.55, 2.88", "1.45, 2.41, 2.78", "1.71, 3.17, 2.80", "2.13, 2.70, 2.76", "0.00, 2.80, 2.80", "3.172, driver_n Vgd"
   ss_cold, "1.79, 2.94, 3.19", "1.81, 2.77, 3.00", "1.88, 3.69, 3.14", "2.47, 3.01, 3.08", "0.00, 3.14, 3.14", "3.693, driver_n Vgd"
   ff_cold, "1.61, 3.48, 3.56", "1.59, 3.41, 3.65", "2.21, 4.19, 3.58", "2.28, 4.28, 3.70", "0.00, 3.58, 3.58", "4.284, driver_p Vgd"
   ff_hot,  "1.28, 2.47, 2.70", "1.26, 2.50, 2.80", "1.64, 2.97, 2.66", "1.82, 3.06, 2.91", "0.00, 2.66, 2.66", "3.056, driver_p Vgd"

The driver's output swings nearly from rail to rail on VDDH while its gates
swing the other way, so its Vgd passes 3.6 V (review finding H1) at tt,
ss_cold and ff_cold, where the Vds of driver_p and first_p pass it too.
These are design misses (see What stays open). The hot corners hold. The
PA's quiescent current, with no injection as in the start state, and its
operating current stay within the regulator's 30 mA (review finding H3):

.. csv-table:: PA current from VDDPA with the bias on
   :header: corner, quiescent (mA), operating (mA)

   tt,      19.26, 27.41
   ss_hot,  23.18, 23.89
   ss_cold, 15.68, 27.60
   ff_cold, 16.26, 28.56
   ff_hot,  23.03, 24.91

Margin and frequency at every code
----------------------------------

Calibration needs a frequency at every code where the stage runs free (review
finding D3), and the driven calibration needs PAE to hold at the codes next to
the chosen one at 125 C (D4). ``codes.tcl`` prints, at tt and the cold corners,
the hand start-up margin of every code beside its free run, and names every
code whose free run does not oscillate. At ss_hot and ff_hot it prints PAE at
the chosen code and at its neighbours, and reports a miss where one code of
detuning costs more than 1 point. The tests ``codes_*`` check both rules on
made-up sets: a neighbour that loses more on either side, a loss of exactly 1
point and one of 1.01, and a set where one code stops oscillating.

.. csv-table::
   :header: code, "tt: margin, free run", "ss_cold: margin, free run", "ff_cold: margin, free run", "ss_hot: Pout (dBm), DE (%), PAE (%)", "ff_hot: Pout (dBm), DE (%), PAE (%)"

   0, "0.90, decays", "1.63, 2484 MHz", "1.86, 2476 MHz", "8.67, 34.4, 24.6", "9.16, 37.1, 26.3"
   1, "0.86, decays", "1.56, 2451 MHz", "1.80, 2444 MHz", "8.79, 35.3, 25.2", "9.25, 37.6, 26.7"
   2, "0.83, decays", "1.50, 2419 MHz", "1.74, 2413 MHz", "8.88, 35.9, 25.6", "9.29, 37.9, 27.0"
   3, "0.80, decays", "1.45, 2389 MHz", "1.69, 2383 MHz", "8.91, 36.1, 25.8", "9.27, 37.8, 27.1"
   4, "0.77, decays", "1.40, 2357 MHz", "1.64, 2350 MHz", "8.85, 35.8, 25.8", "9.11, 36.8, 26.9"
   5, "0.75, decays", "1.35, 2328 MHz", "1.59, 2320 MHz", "8.67, 34.6, 25.3", "8.82, 35.1, 26.0"
   6, "0.72, decays", "1.30, 2298 MHz", "1.54, 2289 MHz", "8.35, 32.5, 24.1", "8.40, 32.5, 24.4"
   7, "0.70, decays", "1.26, 2271 MHz", "1.50, 2260 MHz", "7.96, 30.0, 22.5", "7.97, 29.7, 22.5"

The hand margin aims for 1.5 and reaches it at every code at ff_cold, code 7
by 0.0003 (1.5003), and at codes 0 to 2 at ss_cold. The free runs are more generous than the hand margin, since with
EN_INJ low the coupling capacitor no longer loads the tank in full. Every code
runs free at both cold corners, ss_cold code 7 with a hand margin of 1.26
included, from 2484 to 2271 MHz at ss_cold and 2476 to 2260 MHz at ff_cold,
with more than one step to spare on both sides of 2.4 GHz. These free runs
use the schematic's switch. With the drawn switch_ilpa as extracted in its
place, the stage does not run free at ss_cold at any code, nor at ff_cold at
code 0, because the extracted switch has less drain-to-gate capacitance than
the schematic's devices. At tt no code runs free, so calibration at 27 C sees
no frequency at any code and must be driven there.

At ss_hot and ff_hot, driven at every code, one code of detuning from the
chosen one costs at most 0.22 points of PAE at ss_hot (25.82 % at code 3,
25.60 % and 25.75 % at codes 2 and 4) and 0.29 points at ff_hot (26.99 % at
code 2, 26.70 % and 27.12 % at codes 1 and 3), within the 1 point of D4.

The gate tank's loss and G1
---------------------------

The start-up margin is -G1 over the gate tank's conductance, and the same
conductance sets the gate drive at 125 C, so ``gate_budget.tcl`` takes it
apart at tt, ss_hot and ff_hot. Each case is the block's own netlist
(``cell.tcl``) in AC at 2.4 GHz, with 1 A into the gate and a probe between the
gate and each branch: L_t, the switch, the three trim bits and the
preamplifier's coupling capacitor. A share is the fall in the gate's
conductance when one element is made lossless. L_t becomes an ideal inductor
of the model's inductance with its end capacitances, and a trim bit an ideal
capacitor of the susceptance that its probe measured. The coupling branch
becomes the same capacitor, or an ideal inductor of that susceptance behind a
1 F capacitor where the branch is inductive, which keeps the gate's DC level.
The bias network gets an ideal bias capacitor and a 1 H choke in series with
its rppd and its pull-down, which keeps the bias node's DC level. The
switch's input conductance, measured with its drain at AC ground, is
cancelled by a negative conductance that senses the gate through a capacitor.

The whole is the gate's conductance less G1_fb, the switch's branch less its
input conductance, and the rest is what is left with every element lossless,
less G1_fb. Shares and rest must meet the whole within 5 %, and the report
names any case that does not (``study_budget_*`` tests the sum on a made-up
tank with two losses in every order, and a share just past and just inside
the 5 %). Each case runs at the chosen code with the preamplifier on and off,
and with every bit flipped, so each bit is seen on and off. G1_fb agrees with
the stage deck's G1 less the input conductance to the report's last digit
(0.000 mS), and the lossless forms move the gate's susceptance by 0.766 mS at
most.

.. csv-table:: Gate tank conductance at 2.4 GHz, mS (share of the whole), make sizing on the committed parameters
   :header: corner, code, preamplifier, whole, L_t, bit 0, bit 1, bit 2, switch input, bias network, coupling branch, rest, G1_fb, margin

   tt,     5, on,  8.312,  4.011 (48.3), 0.164 (2.0), 0.014 (0.2), 0.658 (7.9),  0.609 (7.3),  0.127 (1.5), 2.725 (32.8), 0.000, -4.325, 0.520
   tt,     5, off, 5.696,  4.011 (70.4), 0.164 (2.9), 0.014 (0.2), 0.658 (11.6), 0.610 (10.7), 0.127 (2.2), 0.109 (1.9),  0.000, -4.325, 0.759
   tt,     2, off, 5.218,  4.011 (76.9), 0.010 (0.2), 0.328 (6.3), 0.020 (0.4),  0.610 (11.7), 0.127 (2.4), 0.109 (2.1),  0.000, -4.325, 0.829
   ss_hot, 3, on,  11.039, 5.866 (53.1), 0.299 (2.7), 0.599 (5.4), 0.023 (0.2),  0.579 (5.2),  0.121 (1.1), 3.547 (32.1), 0.000, -2.608, 0.236
   ss_hot, 3, off, 7.678,  5.866 (76.4), 0.299 (3.9), 0.599 (7.8), 0.023 (0.3),  0.579 (7.5),  0.121 (1.6), 0.186 (2.4),  0.000, -2.608, 0.340
   ss_hot, 4, off, 7.984,  5.866 (73.5), 0.010 (0.1), 0.014 (0.2), 1.202 (15.1), 0.579 (7.3),  0.121 (1.5), 0.186 (2.3),  0.000, -2.608, 0.327
   ff_hot, 2, on,  11.183, 5.866 (52.5), 0.009 (0.1), 0.526 (4.7), 0.019 (0.2),  0.642 (5.7),  0.121 (1.1), 3.993 (35.7), 0.000, -2.895, 0.259
   ff_hot, 2, off, 7.372,  5.866 (79.6), 0.009 (0.1), 0.526 (7.1), 0.019 (0.3),  0.642 (8.7),  0.121 (1.6), 0.182 (2.5),  0.000, -2.895, 0.393
   ff_hot, 5, off, 8.149,  5.866 (72.0), 0.262 (3.2), 0.013 (0.2), 1.056 (13.0), 0.642 (7.9),  0.121 (1.5), 0.182 (2.2),  0.000, -2.895, 0.355

Every case closes within 0.1 %. An on bit costs far more than an off one
(bit 2 on takes 0.66 mS at tt, off 0.02 mS), because its switch's 140 ohm a
finger sits in series with the whole unit capacitor. The hand loss of the
table above counted L_t, the trim bank and the MIM's series resistance, and
kept the switch's input conductance inside G1. The part of the whole that it
did not name (review finding H5) is the switch's input conductance, 10.7 % at
tt, with the bias network and the idle coupling branch at about 2 % each.
With the preamplifier on, its driver loads the tank through the coupling
branch with 2.73 mS at tt, 3.55 mS at ss_hot and 3.99 mS at ff_hot, about a
third of the whole.

.. csv-table:: Gate drive at the chosen code, transient check and AC budget of make sizing on the committed parameters (into the gate, half the in-phase current times the swing)
   :header: corner, code, "injected in phase (mA)", gate swing (V), into the gate (mW), "same, AC budget (mW)", preamplifier DC (mW), budget for 25 % / 27 % (mW), mA per mW for 25 % / 27 %, mA that 1.2 mA per mW fits at 27 %

   ss_hot, 3, 5.60, 0.803, 2.25, 2.72, 7.17, 8.12 / 5.89,  0.69 / 0.95, 7.07
   ff_hot, 2, 5.87, 0.878, 2.57, 3.19, 7.68, 10.12 / 7.67, 0.58 / 0.76, 9.21

So 25 % needs 0.69 mA in phase per mW at ss_hot and 0.58 at ff_hot, which
the preamplifier gives (5.60 mA for 7.17 mW, 5.87 mA for 7.68 mW), and 27 %
needs 0.95 and 0.76. At tt with the preamplifier off at code 5, -G1 / omega
C_tank is 0.0772 and Q_tank 9.84, a margin of 0.76. L_t alone has a Q of
13.23 there, so with every other loss gone the margin would be at most 1.02.
A margin of 1.2 needs -G1 / omega C_tank of 0.122 at today's Q_tank, 1.58
times today's, or 0.0907 if every loss but L_t's were removed.

``feedback.tcl`` puts a cap_cmim from drain to gate and measures G1 with L_t
removed, and, with the gate at AC ground, the drain's impedance Zd and the
gate current that the drain drives. The first-order figure G1 = -omega C gm
Im(Zd) + omega^2 C^2 Re(Zd) assumes one capacitance, while the device has two.
The gate's charge follows the drain through the reverse Cgd (0.34 pF at tt,
from that gate current), and the drain's current follows the gate through the
forward Cdg (0.88 pF, from ``devices.sp``). With Cgd in the first term and
Cgd Cdg in the second, the hand figure meets the AC run within 0.38 mS:

.. csv-table:: G1 with an added drain-to-gate capacitor, mS, make sizing on the committed parameters
   :header: corner, added (fF), "G1_fb, AC", hand, gm term, direct term, "hand, Cdg for both", Zd (ohm)

   tt,     0,   -4.325, -4.622, -6.335, 1.713, -11.916, 24.84 + j12.48
   tt,     200, -4.857, -5.184, -8.754, 3.570, -10.352, 26.66 + j10.89
   tt,     400, -3.300, -3.654, -9.796, 6.142, -6.317,  28.30 + j8.91
   ss_hot, 0,   -2.608, -2.878, -4.494, 1.616, -7.097,  24.35 + j10.25
   ss_hot, 200, -2.334, -2.636, -5.979, 3.343, -5.078,  25.78 + j8.62
   ss_hot, 400, -0.323, -0.647, -6.350, 5.703, -1.086,  27.00 + j6.70

The drain at small signal is not purely inductive. Re(Zd) is about 25 ohm,
so the direct term grows as the square of the capacitance, while the gm term
stalls as the added capacitance pulls Im(Zd) down. That brings G1 back
towards zero at the hot corners, to -0.32 mS at ss_hot with 0.4 pF added. The
most that a drain-to-gate capacitor buys is 12 % more -G1 at tt (0.1 to 0.2
pF) and 2.5 % at ss_hot (0.1 pF), before the Miller capacitance that it adds
to the tank.

L_t carries the TopMetal1 shunt of the inductor generator, which takes its Q
at tt from 9.62 to 13.23 and its end capacitance from 52 to 91 fF (the
inductor note, section TopMetal1 shunt). The trim bank absorbs the larger
end capacitance. The preamplifier's three spirals carry the same shunt.

What stays open
---------------

- The stage does not run free at tt, where the hand margin is 0.90 to 0.70
  (0.75 at code 5) and the AC budget gives 0.76 at code 5, against the 1.5
  aimed for. Calibration at room temperature and the lock rows at tt need it
  to. The attempts at tt (the record of attempts, section The gate drive
  redesign) reach 1.2 only at code 0, with a higher bias and a drain-to-gate
  capacitor together. Listed in signoff/pending as ``sizing_design_runs_free``
  and ``sizing_design_code_margins``.
- By the hand model the trim leaves less than one step to spare above
  2.4 GHz at every corner, while on the schematic's switch the free runs
  cover 2.4 GHz with steps to spare at ss_cold and ff_cold. Listed as
  ``sizing_design_trim_coverage``.
- With the drawn switch_ilpa as extracted, the stage does not run free at
  ss_cold, so the lock rows fail there as at tt and 125 C, and ff_cold does
  not run free at code 0.
- The start-up margin at ss_hot is 0.34 against the 2 of review finding R4
  (``sizing_design_startup_margin``). At 125 C the stage works as an
  injection-driven amplifier, and attempts 8 to 10 did not make it run free
  there (the record of attempts, section Running free at 125 C).
- PAE in the transient check holds 25 % at ss_hot (25.82 %) and ff_hot
  (26.99 %) but not 27 % with the 2 points in hand, which at ss_hot needs
  0.95 mA per mW. Listed as ``sizing_design_transient_pae`` and
  ``sizing_design_budget_ss_hot``.
- The preamplifier's device peaks pass 3.6 V at tt (3.80 V), ss_cold
  (3.69 V) and ff_cold (4.28 V), against review finding H1. The three
  attempts in the record of attempts, section The gate drive redesign, did
  not hold them and an ideal 3.0 V rail did, but a rail with a set point
  that is flat over temperature is not built. Listed as
  ``sizing_design_preamp_peaks``.
- The injection spreads by about 2 over the corners in the transient check
  (6.74 mA at ss_hot, 13.67 mA at ff_cold) and by 1.392 in the bench,
  against the 25 % that the plan asks, for the same reason. An ideal 3.0 V
  rail gives 1.17. Listed as ``sizing_design_injection_spread``.
- The switch's drain-to-gate peak at ff_cold is 3.13 V in the transient
  check, over the 3.0 V of the stretch row ``vdg_peak_v``.
- The preamplifier's bias servo moves for about 150 ns after the RF
  arrives. A 200 ns run of the driven deck at ss_hot, code 3, outside
  ``make sizing`` moved the driver's NMOS gate level from 0.53 to 0.69 V and
  PAE between 25.55 and 26.00 %, so the check's 40 ns run reads within 0.3
  points of the settled figure, but the enable row must allow for it.
- The fft bench on the schematic gives the figures of the bench document,
  section Figures on the schematic, where PAE holds 25 % at every corner.
  pae_pct, pout_dbm, de_pct, vd_peak_v and de_agreement_pct stay listed in
  signoff/pending for the layout only.

Run time
--------

With eight workers, ``make sizing`` took 5 min 51 s of wall time and 28.6
core-minutes of user time. ``make test`` is unchanged in kind, since the
whole run stays out of it. The inductor model's elements are constant at parse time (the
inductor note, section Model), which keeps the shunted spirals from slowing
the transient runs.
