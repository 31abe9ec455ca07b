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
It writes its run folders and ``report.txt`` under ``build/sizing`` and ends
with a MISS line for every target that the design does not meet. The test
file ``tests/sizing.test.tcl`` runs the same sizing, transients included,
as part of ``make test``.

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
   * - ``transient.tcl``
     - the transient decks, the free and driven runs and the choice of code
   * - ``report.tcl``
     - the report, and the list of targets missed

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
   * - ``transient.sp``
     - the whole stage (see The transient check)
     - the waveforms of the load, drain, gate, feed current and both supply
       currents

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

The transient check
-------------------

``transient.sp`` holds the whole stage: the switch finger by finger, every
spiral through ``models/inductor.lib``, the trim bank with its switches and
hold divider, the bias mirror of plain devices, the decoupling, and VDDPA
and VDDH through their bond wires. The preamplifier is not built yet, so
an ideal current source at the gate stands in for its injected
fundamental, at ``injection_ma`` and at 1.1 times that at ff_cold (review
finding G4), and the coupling capacitor returns to ground as if the
driver's output were stiff. The stand-in lives in the sizing decks only.
Every run starts from its operating point, steps at 64 points a carrier
period with one ngspice thread, and writes its waveforms at those points.
The runs go in parallel, one a worker, each in its own folder.

A driven run lasts 96 periods and is measured over its last 32. A free run
has the injection off, a 1 mA, 0.2 ns kick into the gate, and lasts 128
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
     - the bias mirror and the trim hold divider
   * - preamplifier budget
     - (Pout - Pin) / 0.25 - P_PA - P_VDDH, and the same with 0.27, where
       Pin is the available -6 dBm. Below zero it is reported as none (G1)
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
harmonic on both sides of 1.02, the budget by hand, and the free-run verdict
on decaying, growing and saturated envelopes in both orders.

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
   * - gate tank (L_t 3 turns, 15 um, d_in 90 um, 1.57 nH, 30 pF bias
       capacitor)
     - 3087 fF to resonate at 2.4 GHz
     - switch input 2.67 pF (stage deck), L_t end 53.4 fF, coupling 0.3 pF,
       trim bank, no fixed capacitor
   * - trim unit
     - 139.5 fF for a 40 MHz step at tt
     - 9.59 um square, bit b switched by 4 x 2^b fingers

The tank holds 556 fF more than L_t resonates at 2.4 GHz at the middle
code, so there is no fixed capacitor and every code sits below 2.4 GHz at
tt. The plan left two ways out (Gate tank, injection and trim): a smaller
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
loss at the chosen code, and eq. (4) uses the stand-in's injection.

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
     - 5.31
     - 0.71
     - 9300
     - 337.1
   * - ss_hot
     - 1.063
     - 16.57
     - -1.67
     - -11.03
     - 8.14
     - 0.20
     - 7818
     - 357.3
   * - ss_cold
     - 1.040
     - 15.37
     - -4.60
     - -19.22
     - 3.53
     - 1.30
     - 9440
     - 348.1
   * - ff_cold
     - 0.942
     - 21.96
     - -6.24
     - -28.70
     - 3.53
     - 1.77
     - 10510
     - 308.4
   * - ff_hot
     - 0.924
     - 18.08
     - -1.95
     - -13.25
     - 7.85
     - 0.25
     - 8040
     - 350.5

The margin at every code falls from code 0 to code 7 as the trim bank's
on-resistance adds loss: 0.71 to 0.58 at tt, 1.30 to 1.07 at ss_cold and
1.77 to 1.50 at ff_cold, against the 1.5 aimed for (review finding D3).

Five corners in the transient check
-----------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - code, rule
     - Pout (dBm)
     - DE (%)
     - budget for 25 % / 27 % PAE (mW)
     - total over fundamental
     - PA DC (mA)
     - drain peak (V)
     - drain to gate (V)
     - gate swing (V)
     - start-up margin
     - runs free
   * - tt
     - 3, driven
     - 10.59
     - 47.8
     - 20.61 / 17.29
     - 1.0134
     - 26.64
     - 2.42
     - 2.35
     - 1.009
     - 0.65
     - no
   * - ss_hot
     - 2, driven
     - 7.95
     - 32.5
     - 4.59 / 2.82
     - 1.0073
     - 21.31
     - 1.84
     - 1.41
     - 0.670
     - 0.20
     - no
   * - ss_cold
     - 1, free
     - 10.60
     - 48.2
     - 20.94 / 17.61
     - 1.0136
     - 26.47
     - 2.49
     - 2.10
     - 0.823
     - 1.26
     - at 2389 MHz
   * - ff_cold
     - 0, free
     - 11.49
     - 52.7
     - 28.29 / 24.19
     - 1.0139
     - 29.69
     - 2.74
     - 2.60
     - 0.952
     - 1.77
     - at 2369 MHz
   * - ff_hot
     - 1, driven
     - 8.42
     - 34.1
     - 6.24 / 4.25
     - 1.0079
     - 22.64
     - 1.92
     - 1.66
     - 0.693
     - 0.24
     - no

The injection is 5.5 mA, and 6.05 mA at ff_cold. The VDDH loads that the
budget counts are the mirror and the hold divider, 0.15 to 0.30 mW. The
harmonics stay under 1.015 of the fundamental at every corner, the PA's DC
current stays under 30 mA at ff_cold by 0.31 mA, and the drain peaks at
2.74 V. Pout and DE meet their rows at every corner, with the 1 dB and 2
points that the plan keeps in hand before layout (review finding R6) at
ss_hot by 0.5 points of DE.

At ss_hot and ff_hot, where the code comes from the driven rule, one code
of detuning from the chosen one moves DE by at most 0.6 points at ss_hot
(codes 1 and 3) and 0.6 points at ff_hot (codes 0 and 2), and Pout by at
most 0.14 dB (review finding D4).

.. list-table::
   :header-rows: 1

   * - code
     - ss_hot: Pout (dBm), DE (%), 25 % budget (mW)
     - ff_hot: Pout (dBm), DE (%), 25 % budget (mW)
   * - 0
     - 7.81, 31.6, 3.88
     - 8.40, 33.8, 6.07
   * - 1
     - 7.93, 32.3, 4.47
     - 8.42, 34.1, 6.24
   * - 2
     - 7.95, 32.5, 4.59
     - 8.29, 33.5, 5.66
   * - 3
     - 7.81, 31.9, 4.06
     - 7.96, 31.8, 4.17
   * - 4
     - 7.47, 30.2, 2.69
     - 7.39, 28.8, 1.72
   * - 5
     - 6.97, 27.7, 0.79
     - 6.78, 25.6, none
   * - 6
     - 6.36, 24.7, none
     - 6.14, 22.4, none
   * - 7
     - 5.76, 21.9, none
     - 5.54, 19.7, none

The free runs at every code give 2420 to 2222 MHz at ss_cold and 2369 to
2177 MHz at ff_cold. The hand tank model puts the same codes 1 to 4 % lower,
because it takes the switch's input capacitance at its quiescent point.

Choice of the filter
--------------------

The filter is chosen by the preamplifier budget it leaves at ss_hot and
ff_hot, with the total over fundamental under 1.02 at every corner and the
start-up margin at tt kept (review findings D1, F1, F2 and G1). Both forms
below are the committed design with only ``filter`` changed, run with
``tclsh blocks/ilpa/sizing.tcl --params`` on a copy of the parameters.

.. list-table::
   :header-rows: 1

   * - filter
     - ss_hot: Pout (dBm), DE (%), budget for 25 % / 27 % (mW)
     - ff_hot: the same
     - total over fundamental over the corners
     - tt margin at code 0
   * - L-section with the trap (committed)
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
whatever the width. At tt -G1 / omega C_tank is 0.077 (3.75 mS against
48.9 mS for the 3.24 pF tank at code 0), and the loaded tank has a Q of
9.2, which gives the 0.71 of the table. The transient check agrees. The
free run at code 0 at tt decays by about 1.7 times every 8 periods, which
for a loaded Q of 9.2 is a margin of about 0.8. A margin of 1.5 at tt would
need a tank Q near 20 at 27 C, which is about 30 at -40 C with rmetal -1,
past the 20 that the inductor model may state and past what the metal
supports (the inductor note, section Stated Q). The cold corners run free, where the metal's lower
resistance gives L_t a Q of 13.4 (ss_cold) and 15.1 (ff_cold).

Attempts
--------

Each attempt is a full run of ``blocks/ilpa/sizing.tcl`` with the
parameters changed as stated from the row before, unless the row names
another run.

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
   * - 4 (committed)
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

The stated Q
------------

The inductor model's stated Q stays 17. It was justified again from the
spirals that this design draws, with the underpass and lead of each
geometry counted (the inductor note, section Stated Q). At -40 C and
rmetal -1 the feed's metal supports 17.2, L_t's 15.3, the series spiral's
17.5 and the trap's 19.3, so L_t runs at its own lower figure and the other
three at 17. Only the trap would support more, and a TopMetal1 shunt
beneath the turns, which the generator does not draw, would support about
26 for a spiral like the feed. At 125 C with rmetal 1 the model gives L_t
a Q of 6.3.

What stays open
---------------

- The stage does not run free at tt, where the margin is 0.71 against the
  1.5 aimed for, and the cold corners hold 1.07 to 1.77. Calibration at
  room temperature and the lock rows at tt need the stage to run free
  there. Listed in signoff/pending as ``sizing_design_runs_free`` and
  ``sizing_design_code_margins``.
- The codes sit below 2.4 GHz. By the hand model the trim leaves less than
  one step to spare above 2.4 GHz at every corner. The free runs at ss_cold
  reach 2420 MHz, 20 MHz above with a 32 MHz step, and at ff_cold only
  2369 MHz. Listed as
  ``sizing_design_trim_coverage``.
- The start-up margin at ss_hot is 0.20 against the 2 of review finding R4,
  which stays listed as ``sizing_design_startup_margin``. At 125 C the
  stage works as an injection-driven amplifier.
- The preamplifier budget at ss_hot is 4.59 mW for 25 % PAE and 2.82 mW for
  27 %, for 5.5 mA of injection. The preamplifier forms of the plan give
  0.53 to 0.58 mA per mW, so 5.5 mA would need about 10 mW. The pae_pct row
  at ss_hot therefore waits on a preamplifier that the plan does not yet
  know, and the next issue's preamplifier will show it.

Run time
--------

On the 8-core machine with 8 workers ``make sizing``, 5 corners with 52
transient runs, took 2 min 41 s of wall time and 13.0 min of CPU. A driven
run of 96 periods takes about 15 s and a free run of 128 periods about 20 s
on one thread. The free runs at the cold corners took up to 5 minutes each
with the inductor model's earlier series inductor of a few pH, and some
stopped on the time step. The model now has no such inductor (the inductor
note, section DC and RF split).
