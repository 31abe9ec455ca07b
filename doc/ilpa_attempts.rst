Injection-locked Class-E stage: record of attempts
==================================================

We keep here the attempts and studies that led to the injection-locked
Class-E stage, in the order in which they were made, first with an ideal
source standing in for the preamplifier and then with the preamplifier as
devices. The design as it stands is described in Injection-locked Class-E
stage: sizing (the sizing document), and its benches and their figures in
Injection-locked Class-E stage: benches (the bench document).
Each figure below names the run that made it, and a row named committed is
``make sizing`` on the parameters committed when the runs were made.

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

In the run before the preamplifier was built the free run at code 0 at tt
decayed by about 1.7 times every 8 periods, which for a loaded Q of 9.2 is
a margin of about 0.8.

With the stand-in source ``make sizing`` took 2 min 41 s and 13.0 min of
CPU on the 8-core machine with 8 workers, when a driven run of 96 periods
took about 15 s and a free run of 128 periods about 20 s on one thread.
The free runs at the cold corners took up to 5 minutes each with the
inductor model's earlier series inductor of a few pH, and some stopped on
the time step. The model now has no such inductor (the inductor note,
section DC and RF split). The ideal current source that stood in for the
preamplifier before it was built is gone from the transient check.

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

PAE at 125 C
------------

PAE counts the PA's DC and all of VDDH. With the committed parameters, at
ss_hot it is 19.2 % with 9.52 mW of preamplifier DC, where 25 % leaves
3.00 mW for the preamplifier and 27 % leaves 1.39 mW; at ff_hot it is
20.7 % with 10.06 mW, against 4.88 and 3.03 mW. At 125 C the stage does not run free, so the injection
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
smaller L_t costs DE at ss_hot, as attempt 5 above found with the stand-in.

With a clamp of four 10 um fingers, as first drawn, its on-resistance sat
close to the coupling capacitor's reactance, where the series branch takes
the most loss from the tank. The free runs at ss_cold then ran free at
codes 3 to 5 only and at ff_cold from 2322 MHz down; with the committed
weak clamp, one 0.3 um finger at L = 1 um, ss_cold runs free at every code
from 2500 to 2291 MHz and ff_cold from 2425 to 2236 MHz.

L_t went from 90 to 87 um of inner diameter with the preamplifier, which
puts the best driven code at ss_hot and ff_hot in the middle of the bank
(codes 4 and 3).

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

The gate drive redesign
-----------------------

The preamplifier was redrawn as two split-biased inverters (see the sizing
document, section The preamplifier). Its form and sizes came from a study
deck outside the repository: the preamplifier alone at ss_hot, -6 dBm from
50 ohm, into 166.7 ohm through the coupling capacitor, its parameters
searched for the most injected current per mW at 5.3 mA, and then the
best candidates put into the sizing's driven run at ss_hot (codes 3 to 6)
and ff_hot (code 3) in place of the preamplifier. The figures of this
section come from those runs unless a row names ``make sizing``.

.. list-table::
   :header-rows: 1

   * - form
     - injected (mA), VDDH (mW), mA per mW, ss_hot
     - in the stage at ss_hot
   * - one split-biased inverter, input L-match, tuned output
     - 3.3, 3.3, 1.0 at best; never more than 3.3 mA, because the input
       spiral's Q of about 7 at ss_hot caps the driver's gate swing at
       0.6 V from -6 dBm
     - not run
   * - two split-biased inverters, tuned interstage and output, VDDH rail
     - 5.3, 6.3, 0.84
     - PAE 24.5 to 24.9 % (codes 3 to 6), ff_hot 25.9 %
   * - the same with the output switch, as built (``make sizing`` before the
       bias reference, ``--corners ss_hot``)
     - 5.09, 6.47, 0.79 (bench)
     - PAE 24.32 % at code 3, 24.45 % at code 4

The split-biased first inverter's output has no DC path but its spiral, so
its level drifted to a rail and took the driver's gate bias with it; a
divider of 400 kohm from each stage's output level to its NMOS gate, the
servo, holds that level. The output spiral with its capacitor grounded and
the coupling capacitor resonate in series near 2.65 GHz, so with EN_INJ low
they loaded the gate tank by 21.3 mS at tt (79 % of its loss; the stage's
own is 5.7 mS) and the stage ran free nowhere. The output switch floats that
capacitor with EN_INJ low, and the coupling branch's share fell back to 0.11
mS. With only 5 pF on VDDH, VDDH's bond wire resonated near 2.25 GHz under
the pulsed current, with 0.10 V of ripple at ss_hot and 0.70 V at ff_cold,
where the stage then failed to lock to the input at code 2 (Pout 4.81 dBm,
total over fundamental 3.79); 40 pF brings the ripple under 10 mV and the
lock back (``make sizing`` on the committed parameters).

The bias reference moved DE at the hot corners as the runs above
(Running free at 125 C) predicted: with the switch at 23.35 mA of quiescent
current at ss_hot instead of 16.57 mA, DE at code 3 rose from 34.9 to
36.2 % and PAE from 24.3 to 25.8 %, with the same preamplifier and 5 pF on
VDDH (two runs of ``blocks/ilpa/sizing.tcl --corners``, before and after the
reference).

Every preamplifier device within 3.6 V (review finding H1) was tried three
ways, none committed:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - H1-1
     - NMOS and PMOS cascodes on the driver, gates from a divider of VDDH
     - driver peaks 2.5 V at ff_cold, but 3.7 mA and 0.57 mA per mW at
       ss_hot; the first inverter still reaches 3.68 V at ff_cold
   * - H1-2
     - the first inverter fed from a current source of 0.35 to 0.55 mA
     - the driver still swings rail to rail at ff_cold, ``|Vgd|`` 4.0 to 4.1 V
   * - H1-3
     - the whole preamplifier fed from a current source of 1.6 to 2.5 mA
     - ``|Vgd|`` 3.73 to 4.25 V at ff_cold, the rail sagging only to 3.3 V

With an ideal 3.0 V rail every peak stays within 3.51 V at tt, ss_cold and
ff_cold, and the injection spreads by 1.17 over those corners and ss_hot.
The remedy is therefore a rail held at about 3.0 V below VDDH, whose set
point must not fall at 125 C, where VDDH is 3.0 V: a diode-stack reference
falls by about 0.6 V from -40 to 125 C, so it needs a reference flat over
temperature, which is not built yet.

More negative conductance at tt was tried with the hand figures of the
sizing at tt (``blocks/ilpa/sizing.tcl`` with ``-transient 0`` on a copy
of the parameters):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - tt margin at codes 0 and 5, tank frequency at code 0
   * - T1
     - bias density 35 uA/um at tt (26.1 mA of quiescent current)
     - 1.04 and 0.86, 2323 MHz
   * - T2
     - 0.15 pF of cap_cmim from drain to gate
     - 1.05 and 0.87, 2198 MHz
   * - T3
     - both
     - 1.20 and 1.00, 2147 MHz
   * - T4
     - trim switches of 8 x 2^b fingers
     - 0.90 and 0.79, 2331 MHz

The committed design gives 0.90 and 0.75 at 2375 MHz. Only T3 reaches 1.2,
at code 0 alone, with the bank then reaching no higher than 2147 MHz by the
hand model, so L_t would have to shrink, which costs the tank's Q and the
margin again (attempts 5 and 6). T1 also puts the quiescent current at tt
above the 24 mA that the bias reference holds to at 125 C.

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
