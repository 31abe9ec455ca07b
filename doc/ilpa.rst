Injection-locked Class-E stage: sizing
======================================

The transmitter stage is one thick-oxide switch (sg13_hv_nmos, 90 fingers of
10 um at L = 0.45 um) whose drain drives a parallel-circuit Class-E network
into the 50 ohm load, and whose gate is the tank of an oscillator. The
switch's own Cgd feeds the drain swing back to the gate, where the spiral
L_t resonates the gate capacitance, the preamplifier's coupling capacitor
and a three-bit trim bank. The preamplifier injects the RF input into that
tank, so the stage locks to the input where it runs free and works as an
injection-driven amplifier where it does not. L_t returns to a bias node
held at RF ground by a cap_cmim, and a mirror of plain devices from VDDH
sets the bias node.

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

The code is split along its steps:

.. list-table::
   :header-rows: 1

   * - file
     - step
   * - ``sizing.tcl``
     - decks, the order of the runs, the command line
   * - ``params.tcl``
     - the parameter file, and the corners and rows of the locked
       specification
   * - ``classe.tcl``
     - the ideal Class-E solution for a finite feed
   * - ``network.tcl``
     - the load network, the filter and the gate tank at tt
   * - ``figures.tcl``
     - eq. (2) to (4), the start-up margin and the trim at every corner
   * - ``waveform.tcl``
     - the figures of a transient run, read from its waveform
   * - ``preamp.tcl``
     - the preamplifier as devices, written as its own subcircuit
   * - ``preamp_bench.tcl``
     - the bench of the preamplifier alone, its figures and their spread
   * - ``transient.tcl``
     - the transient decks, the free and driven runs and the choice of code
   * - ``report.tcl``
     - the report, and the list of targets missed
   * - ``schematic.tcl``
     - the block's schematic and the sizing figures for the benches
   * - ``codes.tcl``
     - the figures at every trim code: margin and free run where the stage
       should run free, PAE at the neighbouring codes where it is driven

What the sizing measures
------------------------

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - figures
   * - ``bias.sp``
     - one replica finger fed with the quiescent density, tt only
     - the replica's gate voltage, from which the mirror's rppd is sized
   * - ``devices.sp``
     - the switch finger by finger at the bias that the rppd-fed replica
       sets, a threshold finger, one trim finger
     - bias voltage, reference and quiescent current, threshold (100 nA x W
       / L), gate C and G, gm and Cgd from an AC run at 2.4 GHz,
       on-resistance, trim finger on-resistance
   * - ``drain.sp``
     - the extracted switch_ilpa cell and the switch as written, gates off
     - drain capacitance at VDDPA, and a trim finger's at its 1.2 V hold
   * - ``passives.sp``
     - two cap_cmim squares and the four spirals through
       ``models/inductor.lib``
     - MIM area and edge terms, each spiral's L and R at 2.4 GHz and its DC R
   * - ``stage.sp``
     - the switch with the bias mirror, the supplies through their bond
       wires, the decoupling and the whole load network, L_t removed, the
       gate driven through an AC source on the bias
     - G1 and the input capacitance at 2.4 GHz and at the eq. (3) frequency
   * - ``preamp.sp``
     - the preamplifier alone from VDDH, -6 dBm available at RFIN from
       50 ohm, into a resistor for the gate tank (see The preamplifier)
     - the injected fundamental, the VDDH power, the quiescent current and
       the standby current with EN_INJ low
   * - ``transient.sp``
     - the whole stage with the preamplifier (see The transient check)
     - the waveforms of the load, drain, gate, feed current, both supply
       currents, the preamplifier's VDDH current and the current it injects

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

.. list-table::
   :header-rows: 1

   * - q
     - omega C R
     - omega L_feed / R
     - X / R
     - P R / VDD^2
     - peak / VDD
   * - 0 (choke)
     - 0.1836
     - Inf
     - 1.1525
     - 0.5768
     - 3.562
   * - 0.5
     - 0.2115
     - 18.916
     - 1.0580
     - 0.6347
     - 3.571
   * - 1.0
     - 0.3495
     - 2.8613
     - 0.7093
     - 0.8998
     - 3.601
   * - 1.3
     - 0.5865
     - 1.0088
     - 0.2591
     - 1.2743
     - 3.632
   * - 1.412
     - 0.6841
     - 0.7332
     - -0.0002
     - 1.3632
     - 3.647

The table comes from ``classe::solve``. The test ``classe_choke_figures``
holds the choke case to the classical figures within 0.2 %,
``classe_parallel_figures`` holds q = 1.412 to the parallel-circuit figures
(omega C R 0.685, omega L / R 0.732, P R / VDD^2 1.365, peak 3.647 VDD)
within 0.5 %, and
``classe_bench_10nh`` runs a 10 nH design in ngspice with an ideal switch
and a loaded Q of 50. That run agreed within 0.4 % in output power, 0.4 % in
supply current and 0.6 % in drain peak, with the drain 1 % of VDD from zero
at turn-on. Above q = 1.412 X turns capacitive, and omega L / R has its least
value, 0.6316, at q = 1.532, so the solver covers q from 0 to 1.53.

The parallel-circuit network
----------------------------

The sizing takes the feed spiral's L at tt and adds the reactance of its
return to ground, the 1 nH and 0.1 ohm bond wire of VDDPA in parallel with
the block's 20 pF of decoupling. At 2.4 GHz that return is -4.25 ohm
(``sizing_return_hand``), so it shortens the feed's reactance by about
13 %. The feed then gives omega L / R at the drain load that the filter
presents, and ``classe::for_feed`` finds q, the shunt and the excess
reactance. The added shunt cap_cmim is the network's shunt less the
extracted drain capacitance and the feed's drain-end capacitance, and the
sizing stops when that comes out negative (review finding R7). A q above
1.412 asks for a small capacitive excess, which the filter's series
reactance takes up.

The filter
----------

The load branch is C0, a series spiral and a shunt cap_cmim across the
load, an L-section that brings the 50 ohm load down to the drain load
(``drain_ohm``) and filters the harmonics. A second-harmonic trap, a spiral
and a cap_cmim tuned to 4.8 GHz, sits across the load, where the
fundamental voltage is lowest. At 2.4 GHz the trap is a capacitor of 4/3 of
its own, so the load shunt capacitor is what remains of the L-section's
susceptance after the trap and the spiral ends. The series spiral and C0
give the L-section's reactance plus the network's excess reactance, so C0
is set from the drawn spiral and is no longer a DC block of fixed size.
The test ``sizing_filter_hand`` holds these values to a hand calculation,
and ``sizing_filter_input`` checks that the section's input is the drain
load with no reactance.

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

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - job
   * - input L-match
     - 0.3 pF cap_cmim in series from RFIN, and a spiral of 6 turns, 5 um,
       d_in 130 um (9.43 nH) from the gain inverter's gate to a node that
       5 pF of cap_cmim holds at RF ground
     - the voltage gain ahead of the first inverter, and its DC bias
   * - gain inverter
     - NMOS 2 and PMOS 4 fingers of 10 um at L = 0.45 um
     - the first gain, its output tuned by the interstage spiral
   * - interstage spiral
     - 6 turns, 5 um, d_in 175 um (13.18 nH), from the gain inverter's
       output to the same RF-ground node
     - resonates the driver's gate, and at DC holds both inverters at the
       gain inverter's trip point
   * - driver inverter
     - NMOS 4 and PMOS 8 fingers of 10 um at L = 0.45 um
     - drives the gate through the coupling capacitor, and returns its
       current to VSS (review finding G3)
   * - coupling capacitor
     - 0.45 pF cap_cmim, the smallest that gave the injection
       (``coupling_capacitor_f``)
     - the only path from the preamplifier to the gate
   * - rail
     - PMOS mirror of 140 fingers of 10 um from VDDH, 10 pF of cap_cmim
     - feeds both inverters; its current is the preamplifier's whole
       current and so limits the injection
   * - reference
     - beta multiplier: a one-finger PMOS pair, an NMOS of 10 um at L =
       1 um and one of 4 such fingers over a 5 kohm rppd
     - the mirror's current, from plain devices and an rppd
   * - start-up
     - a 200 kohm rppd from EN_INJ to a node that turns on an NMOS from the
       PMOS gate to VSS; an NMOS on the reference's NMOS gate pulls that
       node low once the reference runs
     - starts the reference at every enable and then draws nothing
   * - enable
     - an inverter of EN_INJ (2 um NMOS, 4 um PMOS), a PMOS that pulls the
       mirror's gate to VDDH and an NMOS that pulls the reference's NMOS
       gate to VSS with EN_INJ low, and a clamp of one 0.3 um finger at
       L = 1 um from the driver's output to VSS
     - EN_INJ low leaves only leakage, and holds the driver's output at VSS
       through a resistance far above the coupling capacitor's 147 ohm of
       reactance, so that in a free run the clamp adds little loss to the
       tank

With a clamp of four 10 um fingers, as first drawn, its on-resistance sat
close to the coupling capacitor's reactance, where the series branch takes
the most loss from the tank. The free runs at ss_cold then ran free at
codes 3 to 5 only and at ff_cold from 2322 MHz down; with the weak clamp
ss_cold runs free at every code from 2500 to 2291 MHz and ff_cold from
2425 to 2236 MHz.

``preamp_bench.tcl`` runs ``preamp.sp`` at every corner: VDDH at the
corner's value, EN_INJ at VDDH, -6 dBm available at RFIN from 50 ohm, and
the coupling capacitor into a resistor that stands for the gate tank at
resonance, the tank's loss at the hand code. It prints the fundamental
current into that resistor over the last 32 of 96 periods, the VDDH power,
the quiescent current without RF, the standby current with EN_INJ low and
the spread of the injected current over the corners. The test
``preamp_bench_hand`` runs the bench's own deck with a known source in
place of the preamplifier, a 1 V sine through 0.45 pF into 200 ohm and
1.65 kohm across VDDH, and compares the figures with the hand calculation
(4.0255 mA, 0.8051 V, 6.6 mW).

.. list-table::
   :header-rows: 1

   * - corner
     - load (ohm)
     - injected (mA)
     - load voltage (V)
     - VDDH power (mW)
     - quiescent (mA)
     - standby (nA)
     - mA per mW
   * - tt
     - 178.1
     - 5.57
     - 0.992
     - 10.48
     - 3.160
     - 0.2
     - 0.531
   * - ss_hot
     - 116.4
     - 5.53
     - 0.643
     - 9.36
     - 2.821
     - 21.6
     - 0.590
   * - ss_cold
     - 267.4
     - 4.71
     - 1.260
     - 8.37
     - 2.925
     - 0.0
     - 0.563
   * - ff_cold
     - 267.4
     - 4.71
     - 1.261
     - 11.63
     - 3.442
     - 0.7
     - 0.405
   * - ff_hot
     - 120.8
     - 5.57
     - 0.673
     - 9.92
     - 3.221
     - 132.8
     - 0.561

The injected current spreads by 1.182 over the corners (largest at ff_hot,
least at ss_cold). The reference holds the quiescent current within 2.8 to
3.4 mA. The current into the load is least at the cold corners, where the
tank's lower loss makes the load largest (267 ohm against 116 to 178 ohm),
and the voltage across it is highest there. At 0.59 mA per mW at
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

.. list-table::
   :header-rows: 1

   * - part
     - in the schematic
   * - power switch
     - 90 fingers of 10 um at L = 0.45 um, each its own instance
   * - load network
     - the feed from VDDPA, the shunt cap_cmim, C0, the series spiral to
       RFOUT, the load shunt and the second-harmonic trap, as sized
   * - gate tank
     - L_t from the gate to the bias node, 30 pF of cap_cmim there, and the
       trim bank: three binary-weighted cap_cmim, each to VSS through
       4 x 2^b fingers that TRIM b drives, with each off drain held at
       1.2 V through 100 kohm of rppd from a divider that EN_BIAS feeds
   * - bias
     - an rppd from VDDH into the 2 um replica finger and 2 kohm of rppd to
       the bias node, fed through a PMOS of four 10 um fingers that EN_BIAS
       turns on; with EN_BIAS low an NMOS holds the bias node at VSS
   * - preamplifier
     - as sized (see The preamplifier), RFIN to the gate, with EN_INJ
   * - decoupling
     - 20 pF of cap_cmim on VDDPA and 5 pF on VDDH

The EN_BIAS switches are the schematic's own. The sizing decks feed the
mirror and the divider straight from VDDH; the feed switch is wide enough
that its drop leaves the mirror's current within 0.5 % (7 mV, 0.31 %, in an
operating point of the schematic at tt). A driven run of the
schematic at tt, code 5, with the bench's supplies and load, gave 11.20 mW
of total output power against the 11.20 mW (10.44 dBm times 1.0120) of the
sizing's transient check (ngspice on the committed schematic, outside the
tests). ``blocks/ilpa/benches/sizing.ctl``, written with the schematic,
holds the sizing's figures that the benches compare with, eq. (3) at tt.

The trim search and the freerun bench
-------------------------------------

Every bench that needs a code takes it from the trim search in
``benches/lib/``, which applies the host's two calibrations. With EN_BIAS
high, EN_INJ low and no RF, it kicks the gate (1 mA for 0.2 ns) and runs
each code free for 40 periods at 32 points a period. A code runs free when
the gate's envelope grows by 1.1 times from periods 4 to 11 to the last 16,
or ends above 0.2 V, and its frequency comes from the rising crossings of
RFOUT's mean over the last 16 periods. The code running free nearest
2.4 GHz is chosen. Where no code runs free, each code is driven for 32
periods with EN_INJ high and -6 dBm available at RFIN, and the code with
the largest fundamental at RFOUT over the last 16 periods is chosen. The
windows are shorter than the sizing's transient check (128 and 96 periods),
and the search steps at half the benches' 64 points a period, so that a
bench with the search stays under 8 minutes at 125 C, where all 16 runs
are made, and CI within its 30 minutes. The coarser step shifts every
code's frequency alike and cuts the measured fundamental by up to 0.5 %
(the test ``trim_driven_fundamental``), and the fft, drain and lock benches
chose the sizing's code at every corner with it. The rule is the same, and on the schematic the fft and
drain benches chose the sizing's code at every corner (the timed signoff
run below). The search prints ``trim_code`` and
``trim_free`` (1 for the free rule, 0 for the driven one), and leaves the
trim inputs at the chosen code.

.. list-table::
   :header-rows: 1

   * - file
     - step
   * - ``trim_settings.ctl``
     - the windows, thresholds, kick and RF level
   * - ``trim_search.ctl``
     - the free runs at every code, the driven runs where none runs free,
       and the chosen code set on the trim inputs
   * - ``trim_free.ctl``, ``trim_driven.ctl``
     - the figures of one free or driven run
   * - ``trim_set.ctl``
     - the trim inputs at one code
   * - ``trim_choose.ctl``
     - the choice from the eight codes' figures, refusing an incomplete set

A bench includes ``trim_search.ctl`` inside its control section, from
``$ROOT``, because ngspice's ``source`` would replace the circuit. The deck
must name its sources ``Vvddh``, ``Vtrim0`` to ``Vtrim2``, ``Ven_bias``,
``Ven_inj``, ``Vrf`` (the EMF behind the 50 ohm of ``Rrf``) and ``Ikick``
(into ``xdut.gate``). The tests ``trim_*`` check the choice on made-up
vectors (the nearer code in both orders, a code that does not oscillate,
the fall-back to the driven rule, the larger output in both orders, and
incomplete sets), the crossing frequency of a made-up growing sine against
ngspice's FFT peak of the same waveform (2.30996 against 2.30653 GHz, two
bins of 9.4 MHz), flat and short waveforms, which must fail, and the whole
search on a stand-in oscillator whose codes are known by hand.

``blocks/ilpa/benches/freerun.sp`` runs the search, then the chosen code
free for 240 periods, and prints ``freq_mhz`` and ``eq3_error_pct``
against eq. (3) at tt from the sizing. It prints neither where the stage
does not run free, so that the row fails. The row reads tt only.

The bench on the schematic, ``signoff run signoff/ilpa.toml`` at tt and
``signoff sim signoff/ilpa.toml freerun --corner NAME --schematic`` at the
other corners, chose the same code by the same rule as the sizing's
transient check at every corner. At the corners other than tt its
eq3_error_pct is taken against eq. (3) at tt, which the row does not read.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - chosen by
     - free-running frequency (MHz)
     - eq. (3) (MHz)
     - start-up margin at the code (sizing)
     - schematic runs free
     - sizing's transient check runs free
   * - tt
     - 5
     - driven
     - does not run free
     - 9300
     - 0.58
     - no
     - no
   * - ss_hot
     - 4
     - driven
     - does not run free
     - 7818
     - 0.17
     - no
     - no
   * - ss_cold
     - 3
     - free
     - 2406
     - 9440
     - 1.12
     - yes
     - yes, 2404 MHz
   * - ff_cold
     - 1
     - free
     - 2396.5
     - 10510
     - 1.63
     - yes
     - yes, 2395 MHz
   * - ff_hot
     - 3
     - driven
     - does not run free
     - 8040
     - 0.21
     - no
     - no

At ss_cold and ff_cold the free-running frequency is 74 % below eq. (3),
against the row's 10 %, and at tt there is none, so freerun_eq3_pct stays
listed (review finding R5). The table's runs were made with the search's
earlier windows of 128 and 96 periods, with which the signoff run at tt took
8 min 2 s, past the 8 minutes that the plan allows one run.

The fft and drain benches
-------------------------

The fft and drain benches measure the stage as the specification asks, on
the block's schematic at every corner. Each runs the trim search, then the
locked steady state at the chosen code, 2.4 GHz and -6 dBm available from
50 ohm, for 16 periods of settling and 32 measured periods at 64 points a
period (``benches/lib/locked.ctl``). The locked run starts from the .ic
values that ``make sizing`` writes into ``blocks/ilpa/benches/start.ic``:
VDDPA and VDDH below their sources by the bond wire's DC drop, and the gate
and L_t's bias node at the gate's mean in the sizing's transient check at
the chosen code. The bias node settles through the 2 kohm rppd and the
30 pF bias capacitor with a time constant of about 120 ns, so a start from
the operating point would drift by 0.1 dB and 1.5 % of the PA current over
the first 200 periods. A deck alone cannot tell ss_hot from ff_hot, whose
parameters are the same, so both benches run as signoff commands
(``blocks/ilpa/benches/run.tcl fft`` or ``drain``), which write the deck
``fft.sp`` or ``drain.sp`` into the run folder with the corner's .ic line,
run ngspice on one thread and measure the waveform that it writes.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``pout_dbm``
     - fundamental at RFOUT into the 50 ohm load, from the bin of a coherent
       transform over the 32 periods (whole periods, no window function)
   * - ``de_pct``
     - Pout over VDDPA times the feed spiral's own DC current (review
       finding G3); the bench stops when that current and VDDPA's differ
       by more than 1 %, because VDDPA feeds nothing else in this block
   * - ``pae_pct``
     - Pout less the 0.251 mW available at the input, over the DC power of
       every source of the bench: VDDPA, VDDH, EN_BIAS, EN_INJ and TRIM0 to
       TRIM2
   * - ``h2_dbc``
     - second harmonic at RFOUT against the fundamental
   * - ``i_preamp_ma``
     - VDDH's DC current in the locked state less VDDH's current in an
       operating point with EN_INJ low at the same code, which is what
       EN_INJ turns on
   * - ``de_error_pct``
     - DE from the time average of v*i at the load against DE from the
       fundamental, relative, in %
   * - ``vd_peak_v``, ``vdg_peak_v``
     - largest drain voltage and drain-to-gate voltage of the switch, the
       worse of the chosen code and code 000
   * - ``zvs_pct``
     - drain voltage at turn-on over the drain's peak, at the chosen code,
       the worst period. Turn-on is the gate's rising crossing of its own
       mean, which is L_t's bias node, the level at which the switch carries
       its quiescent current
   * - ``trim_v_peak_v``
     - largest drain-to-source or drain-to-gate voltage of the three trim
       switches (drain on the trim capacitor's plate, gate on TRIMn), the
       worse of the chosen code and code 000 (review finding R8)

The peaks are maxima of signed differences, drain less source or gate. An
on trim switch has its gate at VDDH and its drain near VSS, which is a
gate-to-drain stress that the rows do not read.

Both benches print no figure of the locked state unless RFOUT follows the
input. The 32 periods are cut into quarters, and the phase of each
quarter's fundamental against the source must move by less than 3 degrees
in all from quarter to quarter, with every quarter's fundamental within
1 dB of the whole window's. A stage 1 MHz off the carrier moves 3.6
degrees over the three steps. At ss_hot and ff_hot, where the stage is driven, this is
the check that the bench makes. Code 000 in the drain bench is a stress
case, and its waveform is not held to the input.

The tests ``bench_fft_*`` and ``bench_drain_*`` run the measurement on
made-up waveform files. They hold Pout, DE, PAE, the harmonic, the
preamplifier current and the agreement to hand figures, Pout of a pure sine
to the mean of v squared over R within 1e-6, and both FFT figures of a
waveform with three harmonics to numpy's FFT of the same file
(``tests/cases/bench_fft_numpy.py``) within 1e-6 dB. A stage 10 MHz off the
carrier, phase drifts of 2.9 and 3.1 degrees, a last quarter 0.95 and
1.04 dB above the rest, and a feed 0.99 and 1.04 % off VDDPA each land on
their side of the limit. The drain figures are held to a hand waveform with
a known peak and turn-on instant, and to the same waveform with the gate
turned over, which moves turn-on to the drain's peak. The trim peak and
the worse of two codes are checked in both orders, and missing, garbled
and short waveform files, a start file without the corner and a run
outside signoff all fail.

Figures on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of the two tables comes from one ``signoff run
signoff/ilpa.toml`` on the committed schematic (ngspice-45, 8 cores, the
timed run below). The bench chose the sizing's code by the sizing's rule at
every corner.

.. list-table:: fft bench
   :header-rows: 1

   * - corner
     - code, rule
     - Pout (dBm)
     - DE (%)
     - PAE (%)
     - H2 (dBc)
     - preamplifier (mA)
     - DE agreement (%)
     - feed (mA)
     - drift (deg)
   * - tt
     - 5, driven
     - 10.41
     - 46.86
     - 30.77
     - -22.6
     - 3.38
     - 1.23
     - 26.04
     - 0.08
   * - ss_hot
     - 4, driven
     - 7.50
     - 30.56
     - 19.05
     - -25.7
     - 3.20
     - 0.55
     - 20.43
     - 0.05
   * - ss_cold
     - 3, free
     - 10.45
     - 48.15
     - 32.02
     - -23.9
     - 3.53
     - 1.62
     - 25.60
     - 1.39
   * - ff_cold
     - 1, free
     - 11.22
     - 51.46
     - 32.35
     - -23.6
     - 3.91
     - 1.48
     - 28.59
     - 1.28
   * - ff_hot
     - 3, driven
     - 8.09
     - 32.61
     - 20.56
     - -24.9
     - 3.39
     - 0.63
     - 21.96
     - 0.12

.. list-table:: drain bench (peaks are the worse of the chosen code and code 000)
   :header-rows: 1

   * - corner
     - drain peak (V)
     - drain to gate (V)
     - zvs at the chosen code (%)
     - trim switch peak (V)
     - drain peak at code 000 (V)
   * - tt
     - 2.36
     - 2.32
     - 37.5
     - 1.73
     - 2.17
   * - ss_hot
     - 1.76
     - 1.32
     - 50.7
     - 1.49
     - 1.66
   * - ss_cold
     - 2.50
     - 2.20
     - 37.9
     - 1.58
     - 2.24
   * - ff_cold
     - 2.68
     - 2.54
     - 32.1
     - 1.95
     - 2.60
   * - ff_hot
     - 1.84
     - 1.59
     - 47.8
     - 1.55
     - 1.79

Pout holds at every corner with more than the 1 dB in hand (7.50 dBm at
ss_hot against 5). DE holds, but at ss_hot only by 0.56 points, short of
the 3 points that the row's margin asks and the 2 of review finding R6.
PAE misses 25 % at ss_hot and ff_hot (see PAE at 125 C below). The drain
peaks at 2.68 V at ff_cold against 3.3 V, and the agreement of the two DE
figures is within 1.62 % against 2 %, the worst at ss_cold, where the
harmonics are highest. Of the stretch rows, the drain-to-gate and trim
switch peaks hold 3.0 V with 0.46 V and 1.05 V to spare, and H2 (-22.6 to
-25.7 dBc against -30) and zvs (32 to 51 % against 10) miss, because the
switch conducts for more than half the period at this bias (ARLIC
architecture, section Power stage). At ss_cold and ff_cold, where the stage runs free and the
injection pulls it in, the phase still moves by 1.3 to 1.4 degrees over the
window, the slow settling of the bias node from the sizing's start, which
the schematic's EN_BIAS switch moves by a few mV.

The bench agrees with the sizing's transient check, which has no EN_BIAS
switches and ideal levels on the trim gates, within 0.8 points of PAE and
0.2 points of DE at every corner (30.56 against 30.60 % DE and 19.05
against 19.22 % PAE at ss_hot, 51.46 against 51.6 % and 32.35 against
33.1 % at ff_cold), so the sizing needed no mending for review findings R1,
R6 and G4. With one netlist, ss_hot gives 19.05 % and ff_cold 32.35 % of
PAE against the 25 % of R1, ff_cold draws 28.59 mA through the feed against
the regulator's 30 mA and agrees within 1.48 %, and the preamplifier draws
3.20 mA at ss_hot and 3.91 mA at ff_cold, 1.22 times apart against R1's 1.3.

Switch faults
~~~~~~~~~~~~~

``tests/cases/switch_halved.patch`` halves the switch from 90 to 45 fingers
in ``blocks/ilpa/ilpa.params`` and in the drawn switch, whose strap current
and committed schematic it changes to match, because the sizing and the
switch's build refuse them otherwise. signoff plants it in a copy, where
``make schematic-ilpa`` writes the block's schematic again from the sizing,
and runs the fft bench at every corner. The faults ``switch_halved_pout``
and ``switch_halved_de`` were caught in the timed run, at ss_hot, with
3.52 dBm against 5 and 20.8 % against 30. The sizing retunes the drain
network and the gate tank around the smaller switch, so the output falls
by 4 dB rather than 6. The design is unchanged by the faults.

Run times
~~~~~~~~~

The CI time document gives the present times of every part, held to two
cores, and the budget of the parts still to come. Each bench run is one
ngspice thread. The times are wall times of the
timed ``signoff run signoff/ilpa.toml`` with the lock bench on the 8-core
machine, with eight runs at once. At 125 C and at tt the search makes all
16 runs, 576 periods at 32 points a period, and the locked state adds 48
periods at 64.

.. list-table::
   :header-rows: 1

   * - check or run
     - wall time
   * - fft, one corner
     - 85 s (ff_cold) to 143 s (tt)
   * - drain, one corner
     - 110 s (ff_cold) to 160 s (tt)
   * - lock, one corner
     - 239 s (ss_cold) to 340 s (ff_hot)
   * - freerun at tt
     - 232 s
   * - spec, 16 runs
     - 512 s
   * - faults, 3 rebuilds, 10 fft runs and 2 lock runs
     - 354 s
   * - whole ``signoff run signoff/ilpa.toml``
     - 867 s

``.ci/run`` on a clean clone with an empty HOME took 27 min 40 s on the
same machine with the lock bench and its fault, against the 30 minutes
planned: the prims configuration's lvs 15 s, drc 64 s, pex 168 s and
faults 72 s, the ilpa configuration's spec 416 s and faults 306 s, and
``make test``, with its full sizing, most of the remaining 9 to 10
minutes. Each check's time is the one that signoff printed in that run.
In that run ``lock_standin_free`` failed while the runner reported no
failure, because a test's own variable named ``failed`` reset the count;
the counts now live in a namespace of their own (``tests/harness.test.tcl``),
and the case is listed in signoff/pending.

The lock bench
--------------

The lock bench measures the locking range at the code that the trim search
chooses, and so at the code that the fft bench judges. It runs as a signoff
command (``blocks/ilpa/benches/run.tcl lock``) because each step is a run of
its own: ``lock.sp`` makes the search, then ``lock_step.sp`` drives the
chosen code at one injection frequency, -6 dBm available, from the corner's
.ic start, for 16 periods of settling and 16 measured periods at 64 points a
period of that frequency. A step counts as locked when the phase of RFOUT
against the source moves by less than 3 degrees from quarter to quarter of
the measured periods, every quarter's fundamental stays within 1 dB of the
whole window's, and the fundamental is within 1 dB of the one at 2.4 GHz.
With 16 measured periods a stage 1.7 MHz off the input moves the 3 degrees.

The bench first drives 2.4 GHz, whose fundamental is the reference and which
must itself follow. Where the chosen code runs free, the stage must then
lock at the code's own free-running frequency from the search, and only
then is each edge searched outward from there. A stage that does not
oscillate but amplifies would follow the input everywhere, so where the
code does not run free the bench prints no lock figures (review finding
R9) and searches outward from 2.4 GHz for ``follow_low_mhz`` and
``follow_high_mhz``, the band over which the output follows the input in
phase within 1 dB of its power at 2.4 GHz. No row reads that band.

Each edge search (``edges.tcl``) checks both ends of its bracket first, the
inner end locked and the outer end 160 MHz further out not locked. An outer
end that still locks moves the bracket out and doubles it, at most twice,
and a bracket that locks at its widest leaves the edge unmeasured, never
bisected. The bisection then takes as many steps as bring the bracket under
10 MHz (four from 160 MHz), and the edge is the last frequency that locked,
so the measured range is never wider than the true one by the bench's
criterion (review finding G5). The bench prints ``low_mhz``,
``high_mhz``, ``range_mhz``, ``code`` and, beside them, eq. (4) of the
injection-locked Class-E paper (section III) in the sizing's form, with
the injected current and the tank's capacitance and Q that the sizing finds
at the chosen code (``blocks/ilpa/benches/tank.txt``, written by ``make
sizing``) and the gate swing of the locked step at the free-running
frequency. ``injection_ratio`` is I_inj over I_osc, I_osc being the current
that this swing drives through the tank's loss.

The tests ``lock_*`` and ``edges_*`` hold the step's phase drift to a hand
figure for an output 1 MHz off the input (1.8 degrees) and at no offset,
the power criterion at 0.9, 1.1 and 2 dB below the reference, a 2 MHz beat,
the edge search on made-up responses with unequal edges in both orders and
on Adler's phase drift at an injection ratio of 5 (edges 183 MHz below and
231 MHz above 2.4 GHz, both found within 10 MHz), a bracket whose outer end
locks, which is widened and then refused, eq. (4) and the ratio against a
hand figure, and missing and garbled waveforms. They run the whole bench on
the trim search's stand-in oscillator: running free at code 3 it locks
over 20 MHz, against 22.9 MHz by Adler's form for its 0.317 mA into a 500
ohm tank with a Q of 33 and 0.5 V of swing, and with 10 ohm in series with
its inductor, which stops the oscillation, it prints the follow band and no
lock figures. The stand-in grows and pulls in slowly, so its steps settle
for 240 periods in the test.

.. list-table:: lock bench on the schematic (the timed signoff run of the lock bench)
   :header-rows: 1

   * - corner
     - code
     - runs free
     - lock or follow band (MHz)
     - range (MHz)
     - eq. (4) (MHz)
     - I_inj / I_osc
     - steps
   * - tt
     - 5
     - no
     - follows 2250 to 2610
     - none
     - 
     - 
     - 13
   * - ss_hot
     - 4
     - no
     - follows 2250 to 2620
     - none
     - 
     - 
     - 13
   * - ss_cold
     - 3
     - yes
     - locks 2319.1 to 2529.1
     - 210
     - 430
     - 2.37
     - 12
   * - ff_cold
     - 1
     - yes
     - locks 2291.3 to 2851.3
     - 560
     - 438
     - 2.72
     - 14
   * - ff_hot
     - 3
     - no
     - follows 2240 to 2620
     - none
     - 
     - 
     - 15

Where the stage runs free the range holds the rows with room: 210 and
560 MHz against 100, and 2.4 GHz lies 81 MHz inside the lower edge and
129 MHz inside the upper one at ss_cold. The injection ratio is 2.4 to
2.7, so the stage is injection-dominated there, as the plan expected, and
Adler's form of eq. (4) has no real value. The sizing's linear form gives
430 and 438 MHz, about twice the measured range at ss_cold and three
quarters of it at ff_cold, where the range reaches up to 2851 MHz, because
at that corner the switch is driven hardest and the output holds within
1 dB over a wide band. The hand figures' eq. (4), at the 5.5 mA that the
parameters assume, gives 334 MHz at ss_cold and 297 MHz at ff_cold.

At tt and at 125 C the chosen code does not run free, so the bench prints
the band over which the output follows the input, 2240 to 2620 MHz at
every one of those corners, and the lock rows have no figure there. They
stay listed in signoff/pending with attempts 8 to 10 and the analysis of
Running free at 125 C and Why the stage does not run free at tt.

Gate capacitor fault
~~~~~~~~~~~~~~~~~~~~

``tests/cases/gate_cap_doubled.patch`` makes the schematic's generator add
a cap_cmim from the gate to VSS equal to the tank's whole capacitance at tt
at the hand model's code (3.40 pF, code 0), and signoff writes the schematic again with
``make schematic-ilpa`` in its copy. The locked lock rows stay unmet at tt
and 125 C, so the fault aims at a binding row of the project's own in
``signoff/ilpa.toml``, lock_high_free_mhz, which reads lock.high_mhz at
ss_cold and ff_cold, the corners where the stage runs free on the
schematic (review finding D2). The plan named tt as well, but the stage
does not run free there, so the row could not pass without the fault. In
the timed run the fault was caught: with the tank doubled no code ran free
at either corner, and the bench printed only the follow band, so the row
had no figure.

The transient check
-------------------

``transient.sp`` holds the whole stage: the switch finger by finger, every
spiral through ``models/inductor.lib``, the trim bank with its switches and
hold divider, the bias mirror of plain devices, the decoupling, VDDPA
and VDDH through their bond wires, and the preamplifier as devices (see
The preamplifier) from VDDH, its RFIN driven from a 50 ohm source that
makes -6 dBm available. An ammeter in series with the coupling capacitor
gives the current that the preamplifier injects into the gate, and one in
its VDDH branch gives its DC. The ideal current source that stood in for
the preamplifier before it was built is gone. Every run starts from its operating point, steps at 64 points a carrier
period with one ngspice thread, and writes its waveforms at those points.
The runs go in parallel, one a worker, each in its own folder.

A driven run lasts 96 periods and is measured over its last 32, with
EN_INJ at VDDH. A free run has EN_INJ low and no RF at RFIN, as in the
host's free calibration, a 1 mA, 0.2 ns kick into the gate, and lasts 128
periods. Its envelope, half the peak-to-peak of each period at the gate, is
averaged over periods 8 to 23 and over the last 32. The stage runs free
when the envelope grows by 1.1 times from the first window to the second,
or ends above 0.2 V, which the kick's 24 mV never reaches unaided. The
frequency comes from the crossings of the last 32 periods.

.. list-table::
   :header-rows: 1

   * - figure
     - how the check takes it
   * - Pout
     - fundamental of the load voltage, V^2 / 2R
   * - total over fundamental
     - mean of v^2 / R at the load over Pout (review finding D1)
   * - DE
     - Pout over VDDPA times the feed's own mean current (G3)
   * - PA DC current
     - mean current of the VDDPA supply (F4)
   * - VDDH power
     - VDDH times its mean current: the preamplifier, the bias mirror and
       the trim hold divider
   * - preamplifier DC
     - VDDH times the preamplifier's own mean current
   * - PAE
     - (Pout - Pin) / (P_PA + P_VDDH), with every supply's DC counted and
       Pin the available -6 dBm
   * - preamplifier budget
     - (Pout - Pin) / 0.25 - P_PA - P_other, and the same with 0.27, where
       P_other is the VDDH power less the preamplifier's. Below zero it is
       reported as none (G1)
   * - injected current
     - fundamental amplitude of the current through the coupling capacitor
       into the gate, and the part of it in phase with the gate's
       fundamental, which is the part that drives the tank
   * - drain and drain-to-gate peaks
     - largest of v(drain) and of v(drain) - v(gate)
   * - gate swing
     - fundamental amplitude at the gate

The code follows the host's calibration. At tt and the cold corners the
check runs free at every code and chooses the code running free nearest
2.4 GHz. Where
no code runs free, every code is driven and the one with the largest
fundamental is chosen, as the driven calibration does. At ss_hot and
ff_hot the check drives every code (review finding D4) and runs free at the
code that the hand tank model picks. The chosen code is then driven. The
tests ``waveform_*`` check each figure on hand-made waveforms: Pout against
mean(v^2) / R for a pure sine, the total over fundamental for a known second
harmonic on both sides of 1.02, the budget, PAE and the injected current
with its in-phase part by hand, and the free-run verdict on decaying,
growing and saturated envelopes in both orders.

The design at tt
----------------

Every figure from here on comes from ``make sizing`` on the committed
parameters (ngspice-45, the kit's corner libraries), the same run that
``tests/sizing.test.tcl`` makes, unless a row names another run.

.. list-table::
   :header-rows: 1

   * - part
     - hand (sizing)
     - drawn or measured
   * - drain load
     - 39.0 ohm, ideal Class-E 28.3 mW and 31.4 mA at 0.9 V, peak 3.65 VDD
     - L-section and trap into 50 ohm
   * - feed (3 turns, 15 um, d_in 120 um)
     - 27.71 ohm with its -4.25 ohm return, q = 1.426, X / R = -0.039
     - 2.12 nH (passives deck)
   * - shunt
     - 1176.3 fF
     - drain 589.6 fF (extracted switch_ilpa) + feed end 64.9 fF + added
       cap_cmim 521.8 fF, 18.60 um square
   * - series spiral (3 turns, 15 um, d_in 125 um) and C0
     - 19.19 ohm of series reactance
     - 2.21 nH and C0 4.672 pF, 55.75 um square
   * - trap (4 turns, 15 um, d_in 98 um)
     - 359.9 fF, tuned to 4.8 GHz
     - 3.05 nH and a 15.44 um square
   * - load shunt
     - 79.5 fF
     - 7.23 um square
   * - mirror
     - 42.4 kohm from VDDH for 54.0 uA into the 2 um replica at 1.010 V
     - 19.66 mA of quiescent current in the switch
   * - gate tank (L_t 3 turns, 15 um, d_in 87 um, 1.52 nH, 30 pF bias
       capacitor)
     - 3205 fF to resonate at 2.4 GHz
     - switch input 2.67 pF (stage deck), L_t end 52.2 fF, coupling
       0.45 pF, trim bank, no fixed capacitor
   * - trim unit
     - 144.4 fF for a 40 MHz step at tt
     - 9.76 um square, bit b switched by 4 x 2^b fingers

The tank holds 605 fF more than L_t resonates at 2.4 GHz at the middle
code, so there is no fixed capacitor and every code sits below 2.4 GHz at
tt by the hand model. The hand model counts the coupling capacitor whole,
as it is while the driver drives it. With EN_INJ low only the weak clamp
holds the driver's output, so in a free run the coupling capacitor hangs
in series with that node, and the free runs sit 4.6 to 6.9 % above the
hand model's codes at the cold corners. L_t went from 90 to 87 um of inner
diameter with the preamplifier, which puts the best driven code at ss_hot
and ff_hot in the middle of the bank (codes 4 and 3). The plan left two ways out (Gate tank, injection and trim): a smaller
L_t, or codes below 2.4 GHz with the injection pulling the stage up. The
transient check chose the second (see Attempts), because a smaller L_t
lowers the tank's impedance and with it the gate swing that the injection
gives at 125 C.

The replica finger is 2 um wide against the switch's 10 um fingers and
runs at a higher gate voltage for the same density, so the switch settles
at 21.8 uA/um at tt, not the 27 uA/um of ``bias_ua_per_um``. A replica of
the switch's own finger width would cost 0.9 mW from VDDH.

Hand figures at every corner
----------------------------

G1 is the real part of the gate admittance with L_t removed, from the AC
run of ``stage.sp``. Beside it the sizing prints eq. (2) of the
injection-locked Class-E paper, section II, as printed (for its sign only,
because its units do not reduce to siemens) and solved for the paper's
equivalent circuit (``sizing_eq2_against_ngspice``), with C1 the drain's
total capacitance less 1 / (omega^2 L_feed) and L_x the network's small
excess. The solved form is four to five times the AC run's magnitude,
because it leaves out the feed's loss, the gate's own conductance and the
switch's output conductance. In the parallel-circuit network L_x is close
to zero, so eq. (3) reduces to the bracket gm / (Cgd R) and lands at 7.8 to
10.5 GHz, where G1 is +33 to +58 mS. The margin is -G1 over the tank's
loss at the chosen code, and eq. (4) uses the injection that the
parameters assume for the hand figures (``injection_ma``, 5.5 mA); the
transient check drives the preamplifier as built instead.

.. list-table::
   :header-rows: 1

   * - corner
     - bias (V)
     - quiescent (mA)
     - G1, AC (mS)
     - G1, eq. (2) solved (mS)
     - tank loss (mS)
     - margin
     - eq. (3) (MHz)
     - eq. (4) range (MHz)
   * - tt
     - 1.010
     - 19.66
     - -3.75
     - -19.21
     - 5.62
     - 0.67
     - 9300
     - 322.2
   * - ss_hot
     - 1.063
     - 16.57
     - -1.67
     - -11.03
     - 8.59
     - 0.19
     - 7818
     - 338.5
   * - ss_cold
     - 1.040
     - 15.37
     - -4.60
     - -19.22
     - 3.74
     - 1.23
     - 9440
     - 333.8
   * - ff_cold
     - 0.942
     - 21.96
     - -6.24
     - -28.70
     - 3.74
     - 1.67
     - 10510
     - 297.1
   * - ff_hot
     - 0.924
     - 18.08
     - -1.95
     - -13.25
     - 8.28
     - 0.24
     - 8040
     - 332.9

The margin at every code falls from code 0 to code 7 as the trim bank's
on-resistance adds loss: 0.67 to 0.55 at tt, 1.23 to 1.01 at ss_cold and
1.67 to 1.41 at ff_cold, against the 1.5 aimed for (review finding D3).

Five corners in the transient check
-----------------------------------

The committed parameters, ``make sizing``, with the preamplifier as devices.

.. list-table::
   :header-rows: 1

   * - corner
     - code, rule
     - Pout (dBm)
     - DE (%)
     - PAE (%)
     - PA DC (mA)
     - injected, in phase (mA)
     - preamplifier DC (mW)
     - budget for 25 % / 27 % PAE (mW)
     - total over fundamental
     - drain peak (V)
     - drain to gate (V)
     - gate swing (V)
     - runs free
   * - tt
     - 5, driven
     - 10.44
     - 46.9
     - 31.1
     - 26.22
     - 6.69 / 5.77
     - 10.96
     - 19.45 / 16.25
     - 1.0120
     - 2.36
     - 2.30
     - 0.956
     - no
   * - ss_hot
     - 4, driven
     - 7.54
     - 30.6
     - 19.2
     - 20.60
     - 5.84 / 5.59
     - 9.52
     - 3.00 / 1.39
     - 1.0054
     - 1.76
     - 1.32
     - 0.604
     - no
   * - ss_cold
     - 3, free
     - 10.54
     - 48.4
     - 32.8
     - 26.00
     - 8.38 / 2.00
     - 10.16
     - 20.74 / 17.46
     - 1.0154
     - 2.51
     - 2.17
     - 0.853
     - at 2404 MHz
   * - ff_cold
     - 1, free
     - 11.28
     - 51.6
     - 33.1
     - 28.92
     - 9.27 / 1.84
     - 13.51
     - 26.41 / 22.50
     - 1.0143
     - 2.69
     - 2.51
     - 0.896
     - at 2395 MHz
   * - ff_hot
     - 3, driven
     - 8.12
     - 32.6
     - 20.7
     - 22.09
     - 5.97 / 5.68
     - 10.06
     - 4.88 / 3.03
     - 1.0062
     - 1.85
     - 1.58
     - 0.637
     - no

The preamplifier injects 5.84 mA at ss_hot and 5.97 mA at ff_hot, where
the stage is driven, nearly all of it in phase with the gate (5.59 and
5.68 mA). At ss_cold and ff_cold the stage runs free and locks to the
input with most of the current in quadrature, 8.38 and 9.27 mA of which
2.00 and 1.84 mA are in phase. At ff_cold, with VDDH at 3.6 V (review
finding G4), the total over fundamental is 1.0143 (1.0154 at ss_cold, the
highest), the PA draws 28.92 mA, and the drain peaks at 2.69 V with
2.51 V from drain to gate, each within its limit: 1.02, 30 mA, the
drain's 3.3 V and the model card's 3.0 V. These held with the
preamplifier as built, so it has no amplitude control and no bias that
falls at the cold corners.

At tt and the cold corners, where the stage runs free or nearly so and
needs only a small injection, the preamplifier's DC is 10.96 mW at tt,
10.16 mW at ss_cold and 13.51 mW at ff_cold, 19 to 25 times the 0.54 mW
that the injection-locked Class-E paper reports for its preamplifier
(section IV). It is sized for the whole gate drive at 125 C, and its
reference holds its current over the corners.

DE at ss_hot is 30.6 %, within the row but 1.4 points short of the 2 points
that the plan keeps in hand before layout (review finding R6). PAE misses
at ss_hot and ff_hot (see PAE at 125 C).

At ss_hot and ff_hot, driven at every code, one code of detuning from the
chosen one moves PAE by at most 0.2 points at ss_hot (codes 3 and 5) and
0.2 points at ff_hot (codes 2 and 4), within the 1 point of review finding
D4.

.. list-table::
   :header-rows: 1

   * - code
     - ss_hot: Pout (dBm), DE (%), PAE (%)
     - ff_hot: Pout (dBm), DE (%), PAE (%)
   * - 0
     - 6.93, 27.5, 16.8
     - 7.82, 30.7, 19.3
   * - 1
     - 7.19, 28.7, 17.7
     - 8.00, 31.7, 20.0
   * - 2
     - 7.39, 29.7, 18.5
     - 8.10, 32.4, 20.5
   * - 3
     - 7.51, 30.3, 19.0
     - 8.12, 32.6, 20.7
   * - 4
     - 7.54, 30.6, 19.2
     - 8.03, 32.3, 20.5
   * - 5
     - 7.47, 30.4, 19.1
     - 7.84, 31.4, 19.8
   * - 6
     - 7.28, 29.6, 18.4
     - 7.54, 30.0, 18.7
   * - 7
     - 6.99, 28.2, 17.4
     - 7.16, 28.1, 17.3

The free runs give 2500 to 2291 MHz at ss_cold and 2425 to 2236 MHz at
ff_cold, every code running free at both corners; at tt no code runs free.
At ff_cold code 0 sits 24.8 MHz above 2.4 GHz, under one step of the free
runs there (29.3 MHz).

Margin and frequency at every code
----------------------------------

Calibration needs a frequency at every code where the stage runs free
(review finding D3), and the driven calibration needs PAE to hold at the
codes next to the chosen one at 125 C (D4). ``codes.tcl`` prints, at tt and
the cold corners, the hand start-up margin of every code beside its free
run, and names every code whose free run does not oscillate. At ss_hot and
ff_hot it prints PAE at the chosen code and at its neighbours, and reports
a miss where one code of detuning costs more than 1 point. The tests
``codes_*`` check both rules on made-up sets: a neighbour that loses more
on either side, a loss of exactly 1 point and one of 1.01, and a set where
one code stops oscillating.

.. list-table::
   :header-rows: 1

   * - code
     - tt: margin, free run
     - ss_cold: margin, free run
     - ff_cold: margin, free run
   * - 0
     - 0.67, decays
     - 1.23, 2500 MHz
     - 1.67, 2425 MHz
   * - 1
     - 0.65, decays
     - 1.19, 2467 MHz
     - 1.63, 2395 MHz
   * - 2
     - 0.63, decays
     - 1.16, 2434 MHz
     - 1.59, 2367 MHz
   * - 3
     - 0.61, decays
     - 1.12, 2404 MHz
     - 1.55, 2340 MHz
   * - 4
     - 0.60, decays
     - 1.09, 2373 MHz
     - 1.51, 2312 MHz
   * - 5
     - 0.58, decays
     - 1.06, 2345 MHz
     - 1.48, 2286 MHz
   * - 6
     - 0.57, decays
     - 1.03, 2317 MHz
     - 1.44, 2260 MHz
   * - 7
     - 0.55, decays
     - 1.01, 2291 MHz
     - 1.41, 2236 MHz

The hand margin aims for 1.5 and reaches it only at ff_cold codes 0 to 4.
The free runs are more generous than the hand margin, since with EN_INJ
low the coupling capacitor no longer loads the tank in full: every code
runs free at both cold corners, ss_cold code 7 with a hand margin of 1.01
included. At tt no code runs free, so calibration at 27 C sees no frequency
at any code and must be driven there.

At ss_hot PAE is 19.22 % at code 4 against 18.98 % at code 3 and 19.05 % at
code 5, and at ff_hot 20.70 % at code 3 against 20.52 % at code 2 and
20.46 % at code 4, so one code of detuning costs at most 0.24 points.

PAE at 125 C
------------

PAE counts the PA's DC and all of VDDH. At ss_hot it is 19.2 % with
9.52 mW of preamplifier DC, where 25 % leaves 3.00 mW for the preamplifier
and 27 % leaves 1.39 mW; at ff_hot it is 20.7 % with 10.06 mW, against
4.88 and 3.03 mW. At 125 C the stage does not run free, so the injection
is its whole gate drive: the 5.6 mA in phase at ss_hot for a 0.60 V gate
swing would need about 1.9 mA per mW to fit 3.00 mW, three times the 0.59
of this preamplifier, past the 0.53 to 0.58 that the plan's study found for
the tuned inverter forms and past the 1.06 of its class-C stage. The row
is therefore out of reach at 125 C with a preamplifier that supplies the
whole gate drive; what moves it is a stage that runs free at 125 C and
needs only a small injection there, which attempts 8 to 10 tried for
and did not reach (see Running free at 125 C).

Each of the runs below is ``tclsh blocks/ilpa/sizing.tcl`` on a copy of
the parameters as stated, with ``--corners`` as named (tt is always run).

.. list-table::
   :header-rows: 1

   * - run
     - change from the committed parameters
     - corners
     - ss_hot: injected (mA), DE (%), PAE (%), preamplifier (mW)
     - other
   * - P1
     - rail mirror of 110 fingers, clamp of four 10 um fingers
     - all five
     - 4.98, 28.6, 18.6, 8.12
     - ff_hot 30.1 % DE, 20.1 % PAE; ss_cold runs free at codes 3 to 5
   * - P2
     - clamp of four 10 um fingers
     - all five
     - 5.70, 30.3, 19.0, 9.54
     - ff_cold free from 2322 MHz down
   * - P3
     - P1 with a 0.6 pF coupling capacitor
     - ss_hot, ff_cold
     - 5.21, 29.2, 19.1, 8.14
     - ff_cold free from 2280 MHz down
   * - P4
     - P2 with the driver at 6 and 12 fingers
     - ss_hot
     - 5.93, 30.2, 18.4, 10.26
     - 
   * - P5
     - P2 with L_t at d_in 83 um
     - ss_hot, ff_cold
     - 5.89, 29.0, 17.9, 9.62
     - ff_cold free from 2355 MHz down
   * - committed
     - 
     - all five
     - 5.84, 30.6, 19.2, 9.52
     - ff_hot 20.7 % PAE

Before these, the plan's own study had tried a single current-starved
inverter (finding F3: a third of the gate swing needed) and the two tuned
inverter forms of its table. A larger rail current buys injection at about
0.5 mA per mW, a larger driver or coupling capacitor buys little, and a
smaller L_t costs DE at ss_hot, as attempt 5 below found with the stand-in.

Choice of the filter
--------------------

The filter is chosen by the preamplifier budget it leaves at ss_hot and
ff_hot, with the total over fundamental under 1.02 at every corner and the
start-up margin at tt kept (review findings D1, F1, F2 and G1). Both forms
below are the design as it stood before the preamplifier was built, with
the ideal stand-in source injecting 5.5 mA, and only ``filter`` changed, run
with ``tclsh blocks/ilpa/sizing.tcl --params`` on a copy of the parameters.

.. list-table::
   :header-rows: 1

   * - filter
     - ss_hot: Pout (dBm), DE (%), budget for 25 % / 27 % (mW)
     - ff_hot: the same
     - total over fundamental over the corners
     - tt margin at code 0
   * - L-section with the trap (kept)
     - 7.95, 32.5, 4.59 / 2.82
     - 8.42, 34.1, 6.24 / 4.25
     - 1.0073 to 1.0139
     - 0.71
   * - L-section alone
     - 7.92, 33.3, 5.01 / 3.25
     - 8.33, 34.6, 6.39 / 4.45
     - 1.0207 to 1.0781
     - 0.89

The L-section alone leaves 0.4 mW more budget at ss_hot and a little more
start-up margin at tt, but passes 2 to 8 % of the load's power in
harmonics at every corner, so it fails the agreement row of D1
everywhere. The trap holds the harmonics under 1.4 % at the cost of
0.18 of the margin at tt, where neither form runs free. The run of the
L-section alone was made before the trim hold divider was sized at tt's
VDDH, a change that moved the committed design's budgets by at most
0.03 mW.

Why the stage does not run free at tt
-------------------------------------

The start-up margin is -G1 over omega C_tank / Q_tank. Both -G1 and C_tank
grow with the switch's width, because the switch's input capacitance is
most of the tank, so the margin is close to (-G1 / omega C_in) Q_tank
whatever the width. At tt -G1 / omega C_tank is 0.074 (3.75 mS against
51.1 mS for the 3.39 pF tank at code 0), and the loaded tank has a Q of
9.1, which gives the 0.67 of the table. The transient check agrees: the
free run decays at every code at tt, to under 0.005 of its early envelope
by its last 32 periods. In the run before the preamplifier was built the
free run at code 0 at tt decayed by about 1.7 times every 8 periods, which
for a loaded Q of 9.2 is a margin of about 0.8. A margin of 1.5 at tt would
need a tank Q near 20 at 27 C, which is about 30 at -40 C with rmetal -1,
past the 20 that the inductor model may state and past what the metal
supports (the inductor note, section Stated Q). The cold corners run free, where the metal's lower
resistance gives the loaded tank a Q of 13.2 (ss_cold) and 14.9 (ff_cold).

Attempts
--------

Each attempt is a full run of ``blocks/ilpa/sizing.tcl`` with the
parameters changed as stated from the row before, unless the row names
another run. These ran before the preamplifier was built, with the ideal
stand-in source at the gate, 4 or 5.5 mA as stated and 1.1 times that at
ff_cold, and L_t at d_in 90 um unless stated.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt margin at code 0, runs free at tt
     - ss_hot: Pout, DE, 27 % budget
     - other
   * - 1
     - first point: 37 ohm drain load, 1.93 nH feed, L_t 1.57 nH, 4 mA
     - 0.67, no
     - 6.93 dBm, 26.8 %, none
     - ff_cold PA 29.91 mA
   * - 2
     - 5 um replica, L_t 1.40 nH (d_in 80 um), 0.15 pF coupling
     - not printed, the run stopped on the time step in a free run at
       ss_cold (the inductor model's earlier form)
     - 5.90 dBm, 21.7 % at the best code
     - the swing that 4 mA gives at ss_hot falls from 0.51 to 0.39 V
   * - 3
     - attempt 1 with 5.5 mA of injection
     - 0.67, no
     - 7.83 dBm, 30.9 %, 1.77 mW
     - ff_cold PA 30.58 mA, over 30
   * - 4 (kept)
     - 39 ohm drain load, 2.12 nH feed
     - 0.71, no
     - 7.95 dBm, 32.5 %, 2.82 mW
     - ff_cold PA 29.69 mA
   * - 5
     - L_t 1.49 nH (d_in 85 um)
     - 0.64, no
     - 7.60 dBm, 30.7 %, 1.51 mW
     - ff_cold code 0 runs free at 2394 MHz
   * - 6
     - attempt 5 with a 30 MHz trim step
     - 0.64, no
     - 7.65 dBm, 31.1 %, 1.72 mW
     - ff_cold code 0 at 2395 MHz
   * - 7, stage deck only
     - the feed swapped for smaller spirals in the stage deck of attempt 1,
       without resizing the shunt
     - -G1 from 3.58 to 4.72 mS (1.66 nH) and 5.07 mS (1.48 nH), so about
       0.95 by hand
     - not run
     - the drain is no longer tuned for Class-E

Side runs of the hand figures alone at tt and ss_hot gave 0.77 at tt with
35 uA/um of bias and 0.79 with a 42 ohm load and 35 uA/um, where the higher
bias takes the PA past 30 mA at ff_cold.

Running free at 125 C
---------------------

The lock rows at ss_hot and ff_hot count only where the stage runs free,
and so does a smaller injection there, which is what PAE at 125 C needs.
Attempts 8 to 10 tried for it with the preamplifier as devices. Each is a
full run of ``blocks/ilpa/sizing.tcl`` on a copy of the committed
parameters with one change, and none ran free at ss_hot or ff_hot: the
envelope of the free run fell to 0.01 to 0.04 of its early value in every
one.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - hand margin: tt, ss_hot, ss_cold, ff_cold, ff_hot
     - Pout (dBm): tt, ss_hot, ss_cold, ff_cold, ff_hot
     - DE (%): the same
     - PAE (%): the same
     - PA DC at ff_cold (mA)
   * - committed
     - none
     - 0.67, 0.19, 1.23, 1.67, 0.24
     - 10.44, 7.54, 10.54, 11.28, 8.12
     - 46.9, 30.6, 48.4, 51.6, 32.6
     - 31.1, 19.2, 32.8, 33.1, 20.7
     - 28.92
   * - 8
     - a 0.1 pF cap_cmim from drain to gate, L_t retuned to d_in 80 um
       (the smallest that 3 turns of 15 um allow)
     - 0.66, 0.18, 1.25, 1.69, 0.21
     - 10.22, 7.23, 10.37, 10.90, 7.83
     - 47.2, 29.7, 49.2, 50.8, 31.8
     - 30.7, 18.3, 32.8, 31.7, 19.8
     - 26.91
   * - 9
     - 35 uA/um of bias density
     - 0.76, 0.24, 1.45, 1.91, 0.27
     - 10.77, 8.13, 10.88, 11.57, 8.64
     - 47.8, 31.6, 49.5, 52.5, 33.5
     - 32.2, 20.6, 34.1, 34.2, 22.0
     - 30.37
   * - 10
     - 45 uA/um of bias density
     - 0.84, 0.26, 1.64, 2.10, 0.30
     - 11.09, 8.63, 11.22, 11.96, 9.08
     - 48.9, 32.2, 50.6, 54.5, 33.9
     - 33.6, 21.8, 35.4, 36.1, 22.9
     - 32.01

Attempt 8 fell short because the added feedback raises -G1 only where the
drain swings against the gate. A hand sweep of the capacitor (stage deck,
L_t unchanged) gave -G1 at ss_hot of 1.67 mS with none and with 0.1 pF,
1.22 mS with 0.2 pF, and +1.23 and +12.68 mS, a loss, with 0.4 and
0.8 pF; at tt -G1 rose from 3.75 to 4.29 mS at 0.2 pF and then fell. Its
Miller capacitance also asked for a smaller L_t, whose loss at ss_hot rose
from 8.59 to 9.44 mS. Attempts 9 and 10 raise gm and with it -G1, by 17
and 29 % at ss_hot, and the margin follows, but it stays near a quarter of
what running free needs, while the PA's DC at ff_cold passes the 30 mA that
the regulator is sized for (review finding F4). Attempt 10 is the only
design of all the attempts whose DE at ss_hot keeps the 2 points in hand
(32.2 %), and PAE there still misses 25 % by 3.2 points.

A side run at 31 uA/um, the most bias that keeps the PA under 30 mA at
ff_cold by the trend of attempts 9 and 10, gave hand margins of 0.72,
0.22, 1.35, 1.80 and 0.26, DE of 31.2 % and PAE of 20.0 % at ss_hot
(33.1 % and 21.4 % at ff_hot), and 29.52 mA at ff_cold. It meets the same
rows as the committed design and misses the same ones, and leaves 0.48 mA
to the regulator's 30 mA against the committed design's 1.08 mA, before
extraction and mismatch have moved the PA's current. We keep the committed
design, at 27 uA/um, for that margin.

The start-up margin is (-G1 / omega C_tank) Q_tank, and at ss_hot it is
0.19, a factor of five short of running free and ten short of the 2 of
review finding R4. The tank cannot grow its Q much. The switch's input
capacitance (2.67 pF at tt) is most of the tank, so L_t cannot be larger
at 2.4 GHz, and the inductor model holds every spiral to its stated Q of
17 at -40 C, which limits L_t to 7.0 at 125 C and rmetal 1 whatever its
size (6.2 at d_in 87 um). A TopMetal1 shunt beneath the turns would raise
what the metal supports to about 26 for a spiral like the feed (section
The stated Q), at most 1.5 times the Q, which would give a margin near
0.29; the generator does not draw that shunt, and the model would need a
stated Q past 20, so it was not run. The feed cannot be detuned within the
sizing: its Class-E solution covers q up to 1.53, and the smaller feeds
that raised -G1 in attempt 7 (d_in 100 and 90 um) fall outside it. Taken
together, a Q 1.5 times higher, the bias of attempt 10 and a feed like
attempt 7's would multiply the margin by about 1.5 x 1.4 x 1.4, near 0.55
at ss_hot, still under 1. Running free at 125 C is therefore out of reach
with this switch, tank and model, and the lock rows at ss_hot and ff_hot
stay open with these attempts named. What the runs show instead is that
DE at the hot corners follows the bias, so a bias that rises with
temperature, and falls at ff_cold, would trade the PA's current at ff_cold
for DE at ss_hot.

The stated Q
------------

The inductor model's stated Q stays 17. It was justified again from the
spirals that this design draws, with the underpass and lead of each
geometry counted (the inductor note, section Stated Q). At -40 C and
rmetal -1 the feed's metal supports 17.2, L_t's 15.1, the series spiral's
17.5 and the trap's 19.3, so L_t runs at its own lower figure and the other
three at 17. Only the trap would support more, and a TopMetal1 shunt
beneath the turns, which the generator does not draw, would support about
26 for a spiral like the feed. At 125 C with rmetal 1 the model gives L_t
a Q of 6.2.

What stays open
---------------

- The stage does not run free at tt, where the margin is 0.67 against the
  1.5 aimed for, and the cold corners hold 1.01 to 1.67. Calibration at
  room temperature and the lock rows at tt need the stage to run free
  there. Listed in signoff/pending as ``sizing_design_runs_free`` and
  ``sizing_design_code_margins``.
- By the hand model, which counts the coupling capacitor whole, the trim
  leaves less than one step to spare above 2.4 GHz at every corner. The
  free runs cover 2.4 GHz with steps to spare on both sides at ss_cold
  (2500 to 2291 MHz), and at ff_cold code 0 sits 24.8 MHz above, under
  the 29.3 MHz step there. Listed as ``sizing_design_trim_coverage``.
- The start-up margin at ss_hot is 0.19 against the 2 of review finding R4,
  which stays listed as ``sizing_design_startup_margin``. At 125 C the
  stage works as an injection-driven amplifier.
- PAE at ss_hot is 19.2 % and at ff_hot 20.7 %, against 25 % (27 % with
  the 2 points kept in hand), with 9.52 and 10.06 mW of preamplifier DC
  against budgets of 3.00 and 4.88 mW for 25 % (see PAE at 125 C). Listed
  as ``sizing_design_transient_pae`` and, for its ss_hot part, under
  ``sizing_design_budget_ss_hot``.
- DE at ss_hot is 30.6 %, within the row but 1.4 points short of the 2
  points kept in hand. Listed as ``sizing_design_transient_de``.
- On the schematic the fft bench gives the same picture: PAE 19.05 % at
  ss_hot and 20.56 % at ff_hot, DE 30.56 % at ss_hot (see Figures on the
  schematic). pae_pct stays listed in signoff/pending for the schematic and
  the layout, and pout_dbm, de_pct, vd_peak_v and de_agreement_pct for the
  layout only.

Run time
--------

On the 8-core machine with 8 workers ``make sizing``, 5 corners with 53
transient runs and 5 bench runs, took 5 min 19 s of wall time and 28.4 min
of CPU with the preamplifier as devices. With the stand-in source it took
2 min 41 s and 13.0 min of CPU, when a driven run of 96 periods took about
15 s and a free run of 128 periods about 20 s on one thread. The free runs at the cold corners took up to 5 minutes each
with the inductor model's earlier series inductor of a few pH, and some
stopped on the time step. The model now has no such inductor (the inductor
note, section DC and RF split).
