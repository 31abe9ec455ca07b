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
and a mirror of plain devices from VDDH sets the bias node.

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
characterisation and stays out of ``make test``, which takes about 25
core-minutes less that way. ``tests/sizing.test.tcl`` fails when a recorded
digest no longer matches the inputs, judges the design's MISS lines from the
committed report, and keeps the unit tests of the sizing on short decks.
A run with ``--params`` or ``--corners`` writes its report under its run
folder only and leaves the committed files alone.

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
   ``preamp.tcl``, "the preamplifier as devices, written as its own subcircuit"
   ``preamp_bench.tcl``, "the bench of the preamplifier alone, its figures and their spread"
   ``transient.tcl``, "the transient decks, the free and driven runs and the choice of code"
   ``report.tcl``, "the report, and the list of targets missed"
   ``schematic.tcl``, "the command that writes the block's schematic, and the sizing figures for the benches"
   ``cell.tcl``, "the block's netlist, for the schematic and for the gate tank study"
   ``codes.tcl``, "the figures at every trim code: margin and free run where the stage should run free, PAE at the neighbouring codes where it is driven"
   ``eq3.tcl``, "eq. (2) and (3) over frequency on the network's own series equivalent, and the AC run's zero crossing of G1"
   ``gate_budget.tcl``, "the gate tank's loss, element by element, from AC runs of the block"
   ``feedback.tcl``, G1 against an added drain-to-gate capacitor beside its first-order figure
   ``study_report.tcl``, "the study's part of the report: eq. (3), the loss budget, the feedback study and the gate drive needed"

What the sizing measures
------------------------

.. csv-table::
   :header: deck, circuit, figures

   ``bias.sp``, "one replica finger fed with the quiescent density, tt only", "the replica's gate voltage, from which the mirror's rppd is sized"
   ``devices.sp``, "the switch finger by finger at the bias that the rppd-fed replica sets, a threshold finger, one trim finger", "bias voltage, reference and quiescent current, threshold (100 nA x W / L), gate C and G, gm and Cgd from an AC run at 2.4 GHz, on-resistance, trim finger on-resistance"
   ``drain.sp``, "the extracted switch_ilpa cell and the switch as written, gates off", "drain capacitance at VDDPA, and a trim finger's at its 1.2 V hold"
   ``passives.sp``, two cap_cmim squares and the four spirals through ``models/inductor.lib``, "MIM area and edge terms, each spiral's L and R at 2.4 GHz and its DC R"
   ``stage.sp``, "the switch with the bias mirror, the supplies through their bond wires, the decoupling and the whole load network, L_t removed, the gate driven through an AC source on the bias", "G1 and the input capacitance at 2.4 GHz, and G1 from 2.4 to 20 GHz"
   ``beyond.sp``, "the load network without the drain's shunt, driven at the drain", "the series equivalent R and L_X from 2.4 to 20 GHz, for eq. (2) and (3)"
   ``gate.sp``, "the block's netlist with 1 A into the gate and a probe on each branch (see The gate tank's loss and G1)", "the gate's admittance and each branch's, at 2.4 GHz"
   ``feedback.sp``, "``stage.sp`` with a drain-to-gate cap_cmim, then the gate at AC ground and 1 A into the drain", "G1, the drain's impedance and the reverse Cgd"
   ``preamp.sp``, "the preamplifier alone from VDDH, -6 dBm available at RFIN from 50 ohm, into a resistor for the gate tank (see The preamplifier)", "the injected fundamental, the VDDH power, the quiescent current and the standby current with EN_INJ low"
   ``transient.sp``, the whole stage with the preamplifier (see The transient check), "the waveforms of the load, drain, gate, feed current, both supply currents, the preamplifier's VDDH current and the current it injects"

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

The bias mirror is an rppd from VDDH into a one-finger replica of the
switch, 2 um wide, and a 2 kohm rppd from the replica to L_t's bias node,
which the 30 pF bias capacitor holds. The reference rppd is sized at tt
for the quiescent density, and at the other corners the current follows
VDDH, the rppd corner and the replica, as plain devices do. Each off trim
switch's drain is held at 1.2 V through a 100 kohm rppd from a divider of
two rppd across VDDH, which draws 10 uA at tt. VDDPA and VDDH each come
through 1 nH and 0.1 ohm, with 20 pF and 5 pF of cap_cmim on the block.

The preamplifier
----------------

``preamp.tcl`` writes the preamplifier as its own subcircuit, RFIN, GATE,
VDDH, EN_INJ and VSS, from the ``preamp`` entry of the parameters. Every
device is an sg13_hv device of the switch primitive, one instance a finger,
every spiral goes through ``models/inductor.lib``, every capacitor is a
cap_cmim square and every resistor an rppd.

.. csv-table::
   :header: part, devices, job

   input L-match, "0.3 pF cap_cmim in series from RFIN, and a spiral of 6 turns, 5 um, d_in 130 um (9.43 nH) from the gain inverter's gate to a node that 5 pF of cap_cmim holds at RF ground", "the voltage gain ahead of the first inverter, and its DC bias"
   gain inverter, NMOS 2 and PMOS 4 fingers of 10 um at L = 0.45 um, "the first gain, its output tuned by the interstage spiral"
   interstage spiral, "6 turns, 5 um, d_in 175 um (13.18 nH), from the gain inverter's output to the same RF-ground node", "resonates the driver's gate, and at DC holds both inverters at the gain inverter's trip point"
   driver inverter, NMOS 4 and PMOS 8 fingers of 10 um at L = 0.45 um, "drives the gate through the coupling capacitor, and returns its current to VSS (review finding G3)"
   coupling capacitor, "0.45 pF cap_cmim, the smallest that gave the injection (``coupling_capacitor_f``)", the only path from the preamplifier to the gate
   rail, "PMOS mirror of 140 fingers of 10 um from VDDH, 10 pF of cap_cmim", feeds both inverters; its current is the preamplifier's whole current and so limits the injection
   reference, "beta multiplier: a one-finger PMOS pair, an NMOS of 10 um at L = 1 um and one of 4 such fingers over a 5 kohm rppd", "the mirror's current, from plain devices and an rppd"
   start-up, a 200 kohm rppd from EN_INJ to a node that turns on an NMOS from the PMOS gate to VSS; an NMOS on the reference's NMOS gate pulls that node low once the reference runs, starts the reference at every enable and then draws nothing
   enable, "an inverter of EN_INJ (2 um NMOS, 4 um PMOS), a PMOS that pulls the mirror's gate to VDDH and an NMOS that pulls the reference's NMOS gate to VSS with EN_INJ low, and a clamp of one 0.3 um finger at L = 1 um from the driver's output to VSS", "EN_INJ low leaves only leakage, and holds the driver's output at VSS through a resistance far above the coupling capacitor's 147 ohm of reactance, so that in a free run the clamp adds little loss to the tank"

``preamp_bench.tcl`` runs ``preamp.sp`` at every corner: VDDH at the corner's
value, EN_INJ at VDDH, -6 dBm available at RFIN from 50 ohm, and the coupling
capacitor into a resistor that stands for the gate tank at resonance, the
tank's loss at the hand code. It prints the fundamental current into that
resistor over the last 32 of 96 periods, the VDDH power, the quiescent current
without RF, the standby current with EN_INJ low and the spread of the injected
current over the corners. The test ``preamp_bench_hand`` runs the bench's own
deck with a known source in place of the preamplifier, a 1 V sine through 0.45
pF into 200 ohm and 1.65 kohm across VDDH, and compares the figures with the
hand calculation (4.0255 mA, 0.8051 V, 6.6 mW).

.. csv-table::
   :header: corner, load (ohm), injected (mA), load voltage (V), VDDH power (mW), quiescent (mA), standby (nA), mA per mW

   tt,      241.2, 4.89, 1.180, 10.20, 3.160, 0.2,   0.480
   ss_hot,  166.7, 5.07, 0.845, 9.07,  2.821, 21.6,  0.559
   ss_cold, 349.2, 4.01, 1.400, 7.86,  2.925, 0.0,   0.510
   ff_cold, 349.2, 4.01, 1.401, 11.37, 3.442, 0.7,   0.353
   ff_hot,  166.7, 5.10, 0.850, 9.74,  3.221, 132.8, 0.523

The injected current spreads by 1.272 over the corners (largest at ff_hot,
least at ss_cold). The reference holds the quiescent current within 2.8 to
3.4 mA. The current into the load is least at the cold corners, where the
tank's lower loss makes the load largest (349 ohm against 167 to 241 ohm),
and the voltage across it is highest there. At 0.56 mA per mW at
ss_hot the preamplifier lies in the range that the plan's study measured
for the tuned inverter forms (0.53 to 0.58 mA per mW).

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
   gate tank, "L_t from the gate to the bias node, 30 pF of cap_cmim there, and the trim bank: three binary-weighted cap_cmim, each to VSS through 4 x 2^b fingers that TRIM b drives, with each off drain held at 1.2 V through 100 kohm of rppd from a divider that EN_BIAS feeds"
   bias, "an rppd from VDDH into the 2 um replica finger and 2 kohm of rppd to the bias node, fed through a PMOS of four 10 um fingers that EN_BIAS turns on; with EN_BIAS low an NMOS holds the bias node at VSS"
   preamplifier, "as sized (see The preamplifier), RFIN to the gate, with EN_INJ"
   decoupling, 20 pF of cap_cmim on VDDPA and 5 pF on VDDH

The EN_BIAS switches are the schematic's own. The sizing decks feed the
mirror and the divider straight from VDDH; the feed switch is wide enough
that its drop leaves the mirror's current within 0.5 % (7 mV, 0.31 %, in an
operating point of the schematic at tt). A driven run of the
schematic at tt, code 5, with the bench's supplies and load, gave 11.20 mW
of total output power against the 11.20 mW (10.44 dBm times 1.0120) of the
sizing's transient check (ngspice on the committed schematic, outside the
tests). ``blocks/ilpa/benches/sizing.ctl``, written with the schematic,
holds the sizing's figures that the benches compare with, eq. (3) at tt.

The freerun, fft, drain and lock benches, the trim search that chooses
their code, and their figures on the schematic are described in
Injection-locked Class-E stage: benches, which we cite as the bench document.

The transient check
-------------------

``transient.sp`` holds the whole stage: the switch finger by finger, every
spiral through ``models/inductor.lib``, the trim bank with its switches and
hold divider, the bias mirror of plain devices, the decoupling, VDDPA and VDDH
through their bond wires, and the preamplifier as devices (see The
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
   VDDH power, "VDDH times its mean current: the preamplifier, the bias mirror and the trim hold divider"
   preamplifier DC, VDDH times the preamplifier's own mean current
   PAE, "(Pout - Pin) / (P_PA + P_VDDH), with every supply's DC counted and Pin the available -6 dBm"
   preamplifier budget, "(Pout - Pin) / 0.25 - P_PA - P_other, and the same with 0.27, where P_other is the VDDH power less the preamplifier's. Below zero it is reported as none (G1)"
   injected current, "fundamental amplitude of the current through the coupling capacitor into the gate, and the part of it in phase with the gate's fundamental, which is the part that drives the tank"
   drain and drain-to-gate peaks, largest of v(drain) and of v(drain) - v(gate)
   gate swing, fundamental amplitude at the gate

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
orders.

The design at tt
----------------

Every figure from here on comes from ``make sizing`` on the committed
parameters (ngspice-45, the kit's corner libraries), the same run that
``tests/sizing.test.tcl`` makes, unless a row names another run.

.. csv-table::
   :header: part, hand (sizing), drawn or measured

   drain load, "39.0 ohm, ideal Class-E 28.3 mW and 31.4 mA at 0.9 V, peak 3.65 VDD", L-section and trap into 50 ohm
   "feed (3 turns, 15 um, d_in 120 um)", "27.71 ohm with its -4.25 ohm return, q = 1.426, X / R = -0.039", 2.12 nH (passives deck)
   shunt, 1176.3 fF, "drain 589.6 fF (extracted switch_ilpa) + feed end 64.9 fF + added cap_cmim 521.8 fF, 18.60 um square"
   "series spiral (3 turns, 15 um, d_in 125 um) and C0", 19.19 ohm of series reactance, "2.21 nH and C0 4.672 pF, 55.75 um square"
   "trap (4 turns, 15 um, d_in 98 um)", "359.9 fF, tuned to 4.8 GHz", 3.05 nH and a 15.44 um square
   load shunt, 79.5 fF, 7.23 um square
   mirror, 42.4 kohm from VDDH for 54.0 uA into the 2 um replica at 1.010 V, 19.66 mA of quiescent current in the switch
   "gate tank (L_t 3 turns, 15 um, d_in 87 um, TopMetal1 shunt, 1.52 nH, 30 pF bias capacitor)", 3205 fF to resonate at 2.4 GHz, "switch input 2.67 pF (stage deck), L_t end 90.9 fF, coupling 0.45 pF, trim bank, no fixed capacitor"
   trim unit, 144.4 fF for a 40 MHz step at tt, "9.76 um square, bit b switched by 4 x 2^b fingers"

The tank holds 643 fF more than L_t resonates at 2.4 GHz at the middle code, so
there is no fixed capacitor and every code sits below 2.4 GHz at tt by the hand
model. The hand model counts the coupling capacitor whole, as it is while the
driver drives it. With EN_INJ low only the weak clamp holds the driver's
output, so in a free run the coupling capacitor hangs in series with that node,
and the free runs sit 4.6 to 6.9 % above the hand model's codes at the cold
corners. L_t at 87 um of inner diameter puts the best driven code at ss_hot and
ff_hot in the middle of the bank (codes 4 and 3). The plan left two ways out
(Gate tank, injection and trim): a smaller L_t, or codes below 2.4 GHz with the
injection pulling the stage up. The transient check chose the second (the
record of attempts, section Attempts), because a smaller L_t lowers the tank's
impedance and with it the gate swing that the injection gives at 125 C.

The replica finger is 2 um wide against the switch's 10 um fingers and
runs at a higher gate voltage for the same density, so the switch settles
at 21.8 uA/um at tt, not the 27 uA/um of ``bias_ua_per_um``. A replica of
the switch's own finger width would cost 0.9 mW from VDDH.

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

   tt,      1.010, 19.66, -3.75, 4.15, 0.90, 12.5, 318.6
   ss_hot,  1.063, 16.57, -1.67, 6.00, 0.28, 7.9,  348.5
   ss_cold, 1.040, 15.37, -4.60, 2.86, 1.61, 17.5, 329.9
   ff_cold, 0.942, 21.96, -6.24, 2.86, 2.18, 19.6, 294.0
   ff_hot,  0.924, 18.08, -1.95, 6.00, 0.32, 8.4,  329.1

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

   tt,      1176.3, 15.13, 1.127, -13.63, -3.75, 4385, 4315, 4332
   ss_hot,  1236.3, 15.46, 1.055, -6.20,  -1.67, 4225, 4090, 4099
   ss_cold, 1127.8, 14.64, 1.192, -15.86, -4.60, 4524, 4486, 4524
   ff_cold, 1118.2, 14.64, 1.192, -23.95, -6.24, 4542, 4505, 4516
   ff_hot,  1225.6, 15.46, 1.055, -7.56,  -1.95, 4241, 4107, 4103

With the network's own equivalent, eq. (3) lands within 3.1 % of the AC run's
zero crossing at every corner (4385 against 4332 MHz at tt). The earlier form,
with C1 less the feed's susceptance and L_X the network's small excess at
2.4 GHz, put it at 7.8 to 10.5 GHz, where G1 is strongly positive. The band of
negative conductance thus runs from the carrier to about 4.1 to 4.5 GHz. The
solved form of eq. (2) is still 3.6 to 3.9 times the AC run's magnitude at
2.4 GHz, mostly because it takes one Cgd for both directions (see The gate tank's
loss and G1). The freerun row compares the free-running frequency with eq. (3)
at tt, 4385 MHz, which the schematic writes into ``sizing.ctl``.

Five corners in the transient check
-----------------------------------

The committed parameters, ``make sizing``, with the preamplifier as devices.

.. csv-table::
   :header: corner, "code, rule", Pout (dBm), DE (%), PAE (%), PA DC (mA), "injected, in phase (mA)", preamplifier DC (mW), budget for 25 % / 27 % PAE (mW), total over fundamental, drain peak (V), drain to gate (V), gate swing (V), runs free

   tt,      "5, driven", 10.69, 48.8, 32.6, 26.71, 6.91 / 5.35, 10.96, 21.67 / 18.27, 1.0133, 2.42, 2.52, 1.110, no
   ss_hot,  "4, driven", 8.11,  33.5, 21.4, 21.48, 5.96 / 5.24, 9.52,  5.40 / 3.55,   1.0074, 1.86, 1.55, 0.731, no
   ss_cold, "4, free",   10.92, 51.1, 35.1, 26.88, 8.50 / 2.04, 10.17, 24.07 / 20.48, 1.0171, 2.63, 2.46, 1.010, at 2394 MHz
   ff_cold, "2, free",   11.53, 53.7, 34.6, 29.41, 9.40 / 1.76, 13.54, 29.05 / 24.92, 1.0159, 2.78, 2.77, 1.038, at 2404 MHz
   ff_hot,  "3, driven", 8.63,  35.4, 22.8, 22.94, 6.15 / 5.29, 10.07, 7.40 / 5.31,   1.0082, 1.95, 1.82, 0.772, no

The preamplifier injects 5.96 mA at ss_hot and 6.15 mA at ff_hot, where the
stage is driven, most of it in phase with the gate (5.24 and 5.29 mA). At
ss_cold and ff_cold the stage runs free and locks to the input with most of the
current in quadrature, 8.50 and 9.40 mA of which 2.04 and 1.76 mA are in phase.
At ff_cold, with VDDH at 3.6 V (review finding G4), the total over fundamental
is 1.0159 (1.0171 at ss_cold, the highest), the PA draws 29.41 mA, and the
drain peaks at 2.78 V with 2.77 V from drain to gate, each within its limit:
1.02, 30 mA, the drain's 3.3 V and the model card's 3.0 V. These held with the
preamplifier as built, so it has no amplitude control and no bias that falls at
the cold corners.

At tt and the cold corners the preamplifier's DC, 10.17 to 13.54 mW, is 19 to
25 times the 0.54 mW that the injection-locked Class-E paper reports for its
preamplifier (section IV), because it is sized for the whole gate drive at
125 C.

DE at ss_hot is 33.5 %, which keeps the 2 points that the plan holds in hand
before layout (review finding R6). PAE misses at ss_hot and ff_hot (see The
gate tank's loss and G1 for what the preamplifier must reach, and the record
of attempts, section PAE at 125 C, for the earlier runs).

At ss_hot and ff_hot, driven at every code, one code of detuning from the
chosen one moves PAE by at most 0.6 points at ss_hot (codes 3 and 5) and 0.5
points at ff_hot (codes 2 and 4), within the 1 point of review finding D4.

.. csv-table::
   :header: code, "ss_hot: Pout (dBm), DE (%), PAE (%)", "ff_hot: Pout (dBm), DE (%), PAE (%)"

   0, "7.24, 29.0, 17.8", "8.13, 32.4, 20.5"
   1, "7.55, 30.5, 19.0", "8.37, 33.8, 21.5"
   2, "7.82, 31.8, 20.0", "8.55, 34.8, 22.3"
   3, "8.01, 32.8, 20.9", "8.63, 35.4, 22.8"
   4, "8.11, 33.5, 21.4", "8.60, 35.3, 22.8"
   5, "8.09, 33.5, 21.5", "8.43, 34.6, 22.3"
   6, "7.93, 32.8, 21.0", "8.12, 33.1, 21.1"
   7, "7.64, 31.5, 19.9", "7.70, 30.9, 19.4"

The free runs give 2525 to 2307 MHz at ss_cold and 2459 to 2268 MHz at
ff_cold, every code running free at both corners, with more than one step to
spare on both sides of 2.4 GHz; at tt no code runs free.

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
   :header: code, "tt: margin, free run", "ss_cold: margin, free run", "ff_cold: margin, free run"

   0, "0.90, decays", "1.61, 2525 MHz", "2.18, 2459 MHz"
   1, "0.87, decays", "1.54, 2491 MHz", "2.11, 2432 MHz"
   2, "0.84, decays", "1.48, 2458 MHz", "2.04, 2404 MHz"
   3, "0.81, decays", "1.43, 2427 MHz", "1.98, 2378 MHz"
   4, "0.78, decays", "1.38, 2394 MHz", "1.92, 2349 MHz"
   5, "0.75, decays", "1.33, 2365 MHz", "1.86, 2323 MHz"
   6, "0.73, decays", "1.29, 2335 MHz", "1.81, 2295 MHz"
   7, "0.70, decays", "1.24, 2307 MHz", "1.76, 2268 MHz"

The hand margin aims for 1.5 and reaches it at every code at ff_cold and at
codes 0 and 1 at ss_cold. The free runs are more generous than the hand
margin, since with EN_INJ low the coupling capacitor no longer loads the tank
in full: every code runs free at both cold corners, ss_cold code 7 with a
hand margin of 1.24 included. At tt no code runs free, so calibration at 27 C sees no frequency
at any code and must be driven there.

At ss_hot PAE is 21.45 % at code 4 against 20.88 % at code 3 and 21.53 % at
code 5, and at ff_hot 22.83 % at code 3 against 22.34 % at code 2 and
22.84 % at code 4, so one code of detuning costs at most 0.57 points.

The gate tank's loss and G1
---------------------------

The start-up margin is -G1 over the gate tank's conductance, and the same
conductance sets the gate drive at 125 C, so ``gate_budget.tcl`` takes it
apart at tt, ss_hot and ff_hot. Each case is the block's own netlist
(``cell.tcl``) in AC at 2.4 GHz, with 1 A into the gate and a probe between the
gate and each branch: L_t, the switch, the three trim bits and the
preamplifier's coupling capacitor. A share is the fall in the gate's
conductance when one element is made lossless. L_t becomes an ideal inductor
of the model's inductance with its end capacitances, and a trim bit or the
coupling branch an ideal capacitor of the susceptance that its probe measured.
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
the stage deck's G1 less the input conductance within 0.007 mS.

.. csv-table:: Gate tank conductance at 2.4 GHz, mS (share of the whole), make sizing on the committed parameters
   :header: corner, code, preamplifier, whole, L_t, bit 0, bit 1, bit 2, switch input, bias network, coupling branch, rest, G1_fb, margin

   tt,     5, on,  8.294, 4.011 (48.4), 0.163 (2.0), 0.014 (0.2), 0.658 (7.9), 0.611 (7.4), 0.127 (1.5), 2.707 (32.6), 0.000, -4.351, 0.53
   tt,     5, off, 5.695, 4.011 (70.4), 0.163 (2.9), 0.014 (0.2), 0.658 (11.6), 0.611 (10.7), 0.127 (2.2), 0.107 (1.9), 0.000, -4.351, 0.76
   tt,     2, off, 5.217, 4.011 (76.9), 0.010 (0.2), 0.328 (6.3), 0.020 (0.4), 0.611 (11.7), 0.127 (2.4), 0.107 (2.1), 0.000, -4.351, 0.83
   ss_hot, 4, on,  8.829, 5.866 (66.4), 0.010 (0.1), 0.014 (0.2), 1.201 (13.6), 0.557 (6.3), 0.121 (1.4), 1.054 (11.9), 0.000, -2.218, 0.25
   ss_hot, 4, off, 7.863, 5.866 (74.6), 0.010 (0.1), 0.014 (0.2), 1.201 (15.3), 0.557 (7.1), 0.120 (1.5), 0.087 (1.1), 0.000, -2.219, 0.28
   ss_hot, 3, off, 7.557, 5.866 (77.6), 0.298 (3.9), 0.599 (7.9), 0.023 (0.3), 0.557 (7.4), 0.121 (1.6), 0.087 (1.2), 0.000, -2.219, 0.29

Every case closes within 0.1 %. An on bit costs far more than an off one
(bit 2 on takes 0.66 mS at tt, off 0.02 mS), because its switch's 140 ohm a
finger sits in series with the whole unit capacitor. The hand loss of the
table above counted L_t, the trim bank and the MIM's series resistance, and
kept the switch's input conductance inside G1. The part of the whole that it
did not name (review finding H5) is the switch's input conductance, 10.7 % at
tt, with the bias network and the idle coupling branch at about 2 % each.
With the preamplifier on, its class-A driver loads the tank through the
coupling capacitor with 2.71 mS at tt, a third of the whole.

The gate takes 1.92 mW at ss_hot (half of 5.24 mA in phase times 0.731 V),
and the AC budget with the preamplifier on gives 1.77 mW for the same swing,
against the preamplifier's 9.52 mW of DC.

.. csv-table:: Gate drive at the chosen code, transient check and AC budget of make sizing on the committed parameters
   :header: corner, code, "injected in phase (mA)", gate swing (V), into the gate (mW), "same, AC budget (mW)", preamplifier DC (mW), budget for 25 % / 27 % (mW), mA per mW for 25 % / 27 %, mA that 1.2 mA per mW fits at 27 %

   ss_hot, 4, 5.24, 0.731, 1.92, 1.77, 9.52,  5.40 / 3.55, 0.97 / 1.47, 4.26
   ff_hot, 3, 5.29, 0.772, 2.04, 1.88, 10.07, 7.40 / 5.31, 0.71 / 1.00, 6.37

So a preamplifier of 1.0 mA per mW would reach 25 % at both hot corners, and
1.5 mA per mW would reach 27 %. At tt, free at code 5, -G1 / omega C_tank is
0.0818 and Q_tank 9.34, a margin of 0.76. L_t alone has a Q of 13.2 there, so
with every other loss gone the margin would still be 1.08. A margin of 1.2
needs -G1 / omega C_tank of 0.128 at today's Q_tank, 1.57 times today's, or
0.0907 if every loss but L_t's were removed.

``feedback.tcl`` puts a cap_cmim from drain to gate and measures G1 with L_t
removed, and, with the gate at AC ground, the drain's impedance Zd and the
gate current that the drain drives. The first-order figure G1 = -omega C gm
Im(Zd) + omega^2 C^2 Re(Zd) assumes one capacitance, while the device has two.
The gate's charge follows the drain through the reverse Cgd (0.34 pF at tt,
from that gate current), and the drain's current follows the gate through the
forward Cdg (0.89 pF, from ``devices.sp``). With Cgd in the first term and
Cgd Cdg in the second, the hand figure meets the AC run within 0.36 mS:

.. csv-table:: G1 with an added drain-to-gate capacitor, mS, make sizing on the committed parameters
   :header: corner, added (fF), "G1_fb, AC", hand, gm term, direct term, "hand, Cdg for both", Zd (ohm)

   tt,     0,   -4.358, -4.657, -6.376, 1.719, -12.034, 24.83 + j12.45
   tt,     200, -4.897, -5.228, -8.805, 3.577, -10.459, 26.64 + j10.86
   tt,     400, -3.339, -3.697, -9.848, 6.151, -6.401,  28.28 + j8.88
   ss_hot, 0,   -2.223, -2.433, -3.950, 1.516, -5.810,  24.75 + j10.86
   ss_hot, 200, -1.894, -2.127, -5.338, 3.211, -3.976,  26.30 + j9.20
   ss_hot, 400, 0.066,  -0.184, -5.743, 5.559, -0.301,  27.63 + j7.21

The drain at small signal is not purely inductive: Re(Zd) is about 25 ohm,
so the direct term grows as the square of the capacitance, while the gm term
stalls as the added capacitance pulls Im(Zd) down. That is what turns G1
positive at the hot corners, near 0.4 pF at ss_hot in this run. The most that
a drain-to-gate capacitor buys is 12 % more -G1 at tt (0.1 to 0.2 pF) and 1 %
at ss_hot, before the Miller capacitance that it adds to the tank.

L_t carries the TopMetal1 shunt of the inductor generator, which takes its Q
at tt from 9.62 to 13.23 (the inductor note, section TopMetal1 shunt).
Against the same ``make sizing`` with the unshunted L_t, it raised the hand
margin at tt from 0.67 to 0.90 and at ss_hot from 0.19 to 0.28, the AC margin
at tt code 5 from 0.61 to 0.76, DE at ss_hot from 30.6 to 33.5 % and PAE at
ss_hot from 19.2 to 21.4 % and at ff_hot from 20.7 to 22.8 %. Its end
capacitance rises from 52 to 91 fF, which the trim bank absorbs.

What stays open
---------------

- The stage does not run free at tt, where the hand margin is 0.90 to 0.70
  and the AC budget gives 0.76 at code 5, against the 1.5 aimed for. The
  cold corners hold 1.24 to 2.18. Calibration at room temperature and the
  lock rows at tt need the stage to run free there. Listed in
  signoff/pending as ``sizing_design_runs_free`` and
  ``sizing_design_code_margins``.
- By the hand model, which counts the coupling capacitor whole, the trim
  leaves less than one step to spare above 2.4 GHz at every corner. The
  free runs cover 2.4 GHz with steps to spare at ss_cold and ff_cold.
  Listed as ``sizing_design_trim_coverage``.
- The start-up margin at ss_hot is 0.28 against the 2 of review finding R4,
  which stays listed as ``sizing_design_startup_margin``. At 125 C the stage
  works as an injection-driven amplifier, and attempts 8 to 10 did not make it
  run free there (the record of attempts, section Running free at 125 C).
- PAE at ss_hot is 21.4 % and at ff_hot 22.8 %, against 25 % (27 % with
  the 2 points kept in hand), with 9.52 and 10.07 mW of preamplifier DC
  against budgets of 5.40 and 7.40 mW for 25 %. The preamplifier gives
  0.56 mA per mW where 0.97 is needed at ss_hot (see The gate tank's loss
  and G1). Listed as ``sizing_design_transient_pae`` and, for its ss_hot
  part, under ``sizing_design_budget_ss_hot``.
- The fft bench on the schematic gives the figures of the bench document,
  section Figures on the schematic. pae_pct stays listed in signoff/pending
  for the schematic and the layout, and pout_dbm, de_pct, vd_peak_v and
  de_agreement_pct for the layout only.

Run time
--------

On the 8-core machine with 8 workers ``make sizing``, 5 corners with 53
transient runs, 5 bench runs and the gate tank study's 101 AC runs, took
6 min 56 s of wall time and 35.3 min of CPU. The inductor model's elements
are constant at parse time (the inductor note, section Model), which keeps
the shunted L_t from slowing the transient runs.
