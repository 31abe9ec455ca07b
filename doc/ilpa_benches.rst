Injection-locked Class-E stage: benches
=======================================

The benches measure the stage as the specification asks, on the block's
schematic, and each runs under signoff from ``signoff/ilpa.toml``. Every
bench that needs a code takes it from the trim search, and the sizing whose
figures they are compared with is described in Injection-locked Class-E
stage: sizing (the sizing document).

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
are made, and CI within its 30 minutes. The coarser step cuts the
measured fundamental by up to 0.5 % (the test ``trim_driven_fundamental``).
The rule is the sizing's, but the frequencies are not. In the signoff run
of the TopMetal1-shunted L_t, which took 16 min 24 s on eight cores, the
search's shorter free runs put each code 19 to 23 MHz below the sizing's
free run at ss_cold and 1 to 10 MHz below it at ff_cold. The fft, drain and
lock benches therefore chose
code 3 at ss_cold (2404.0 MHz in the search), where the sizing's transient
check chose code 4 (2394 MHz), and the sizing's code at the other four
corners. The search prints ``trim_code`` and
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

The bench runs at tt in ``signoff run signoff/ilpa.toml``. In the signoff
run of the gate drive redesign no code ran free there (growth of 0.57 to
0.63 in the search, against 1.1), so the search fell back to the driven rule
and chose code 4, whose free periods ended with a growth of 0.0089, and
the bench printed no frequency. ``signoff sim signoff/ilpa.toml freerun
--corner NAME --schematic`` runs it at another corner, where its
eq3_error_pct is taken against eq. (3) at tt, which the row does not read.
At the corners other than tt the table gives the code and frequency that
the trim search of the fft, drain and lock benches found in the same
signoff run.

.. csv-table::
   :header: corner, code, chosen by, free-running frequency in the search (MHz), eq. (3) (MHz), start-up margin at the code (sizing), schematic runs free, sizing's transient check runs free

   tt,      4, driven, does not run free, 4385, 0.77, no,  no
   ss_hot,  3, driven, does not run free, 4237, 0.29, no,  no
   ss_cold, 2, free,   see the lock bench, 4525, 1.50, yes, "yes, 2419 MHz at code 2"
   ff_cold, 2, free,   see the lock bench, 4537, 1.74, yes, "yes, 2413 MHz at code 2"
   ff_hot,  2, driven, does not run free, 4249, 0.34, no,  no

At ss_cold and ff_cold the free-running frequency is about 47 % below the
corner's eq. (3) (in the signoff run of the TopMetal1-shunted L_t, 2404.0
and 2400.0 MHz), against the row's 10 %, and at tt there is none, so
freerun_eq3_pct stays listed (review finding R5). An earlier run of the
bench at tt, with the search's windows of 128 and 96 periods, took 8 min
2 s, past the 8 minutes that the plan allows one run.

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

Every figure of the two tables comes from the signoff run of the switch's
tie row on the committed schematic (ngspice-45, 8 cores), with the
split-biased preamplifier and the bias reference (the sizing document,
sections Bias and supplies and The preamplifier). The benches chose the
sizing's code at ss_hot, ff_cold and ff_hot; at tt the search chose code 4
where the sizing's transient check chose 5, and at ss_cold code 2 where the
check chose 3 (see The trim search and the freerun bench).

.. csv-table:: fft bench
   :header: corner, "code, rule", Pout (dBm), DE (%), PAE (%), H2 (dBc), preamplifier (mA), DE agreement (%), feed (mA), drift (deg)

   tt,      "4, driven", 10.97, 51.07, 33.86, -21.7, 3.40, 1.55, 27.18, 0.15
   ss_hot,  "3, driven", 8.91,  36.20, 25.52, -22.9, 2.52, 0.91, 23.86, 1.59
   ss_cold, "2, free",   11.04, 51.67, 38.74, -24.0, 2.38, 1.29, 27.32, 0.69
   ff_cold, "2, free",   11.46, 54.99, 36.76, -23.4, 3.16, 1.64, 28.26, 0.78
   ff_hot,  "2, driven", 9.26,  37.82, 26.84, -22.6, 2.58, 0.98, 24.78, 0.26

.. csv-table:: drain bench (peaks are the worse of the chosen code and code 000)
   :header: corner, drain peak (V), drain to gate (V), zvs at the chosen code (%), trim switch peak (V), drain peak at code 000 (V)

   tt,      2.51, 2.85, 37.3, 1.95, 2.33
   ss_hot,  2.01, 1.68, 41.9, 1.69, 1.97
   ss_cold, 2.60, 2.50, 32.3, 1.68, 2.40
   ff_cold, 2.75, 3.10, 32.7, 2.09, 2.55
   ff_hot,  2.08, 1.98, 42.7, 1.74, 2.04

Pout holds at every corner with more than the 1 dB in hand (8.91 dBm at
ss_hot against 5). DE holds at every corner, and at ss_hot, the least, by
6.20 points. PAE now holds 25 % at every corner on the schematic, 25.52 %
at ss_hot and 26.84 % at ff_hot, though not the 27 % that would keep 2
points in hand before layout. The drain peaks at 2.75 V at ff_cold against
3.3 V, and the two DE figures agree within 1.64 % against 2 %, the worst at
ff_cold. Of the stretch rows, the trim switch peaks hold 3.0 V, the
drain-to-gate peak misses it at ff_cold with 3.10 V, because the gate
swings further there with the stronger driver, and H2 (-21.7 to -24.0 dBc
against -30) and zvs (32 to 43 % against 10) miss, because the switch
conducts for more than half the period at this bias (ARLIC architecture,
section Power stage). zvs at ss_hot fell from 49.6 to 41.9 %, with the
larger gate swing. The phase still moves by 1.6 degrees over the window at
ss_hot. The preamplifier's bias servo, which moved for about 150 ns in a
200 ns run of the sizing's driven deck at ss_hot while PAE stayed within
0.3 points, may cause it; that was not checked.

The bench agrees with the sizing's transient check within 0.3 points of PAE
and 0.1 points of DE at ss_hot (36.20 against 36.1 % DE, 25.52 against
25.82 % PAE), and within 0.4 points of PAE at ff_cold (36.76 against
37.1 %). With one netlist, ff_cold draws 28.26 mA through the feed against
the regulator's 30 mA, and the preamplifier draws 2.52 mA at ss_hot and
3.16 mA at ff_cold, 1.26 times apart.

Switch faults
~~~~~~~~~~~~~

``tests/cases/switch_halved.patch`` halves the switch from 90 to 45 fingers
in ``blocks/ilpa/ilpa.params`` and in the drawn switch, whose strap current
and committed schematic it changes to match, because the sizing and the
switch's build refuse them otherwise. signoff plants it in a copy, where
``make schematic-ilpa`` writes the block's schematic again from the sizing,
and runs the fft bench at every corner. The faults ``switch_halved_pout``
and ``switch_halved_de`` were both caught in the signoff run of the
TopMetal1-shunted L_t, at ss_hot, with 4.51 dBm against 5 and 23.92 %
against 30. In the signoff run of the gate drive redesign the halved switch,
driven harder by the new preamplifier and bias, still gives 5.89 dBm at
ss_hot, so ``switch_halved_pout`` is no longer caught and stays listed in
signoff/pending, while ``switch_halved_de`` is caught with 27.47 % against
30. The sizing retunes the drain network and the gate tank around the
smaller switch, so the output at ss_hot falls by 3.0 dB rather than 6. The
design is unchanged by the faults.

Run times
~~~~~~~~~

The CI time document gives the present times of every part, held to two
cores, and the budget of the parts still to come. Each bench run is one
ngspice thread. The times are wall times of the
timed ``signoff run signoff/ilpa.toml`` with the lock bench on the 8-core
machine, with eight runs at once. At 125 C and at tt the search makes all
16 runs, 576 periods at 32 points a period, and the locked state adds 48
periods at 64.

.. csv-table::
   :header: check or run, wall time

   "fft, one corner", 85 s (ff_cold) to 143 s (tt)
   "drain, one corner", 110 s (ff_cold) to 160 s (tt)
   "lock, one corner", 239 s (ss_cold) to 340 s (ff_hot)
   freerun at tt, 232 s
   "spec, 16 runs", 512 s
   "faults, 3 rebuilds, 10 fft runs and 2 lock runs", 354 s
   whole ``signoff run signoff/ilpa.toml``, 867 s

The signoff run of the TopMetal1-shunted L_t, on the same machine, spent
601 s in its spec check and 381 s in its faults, with 79.3 minutes of user
CPU in all. The signoff run of the gate drive redesign took 8 min 21 s,
294 s in spec and 207 s in faults, with 43.6 minutes of user CPU.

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

.. csv-table:: lock bench on the schematic (the signoff run of the switch's tie row)
   :header: corner, code, runs free, lock or follow band (MHz), range (MHz), eq. (4) (MHz), I_inj / I_osc, steps

   tt,      4, no,  follows 2260 to 2630,     none, ,    ,     13
   ss_hot,  3, no,  follows 2230 to 2600,     none, ,    ,     15
   ss_cold, 2, yes, locks 2316.93 to 2726.93, 410,  553, 3.81, 14
   ff_cold, 2, yes, locks 2308.39 to 2588.39, 280,  494, 3.69, 14
   ff_hot,  2, no,  follows 2220 to 2600,     none, ,    ,     15

Where the stage runs free the range holds the rows with room: 410 and
280 MHz against 100, and 2.4 GHz lies 83 MHz inside the lower edge at
ss_cold and 92 MHz at ff_cold. These ranges are on the schematic's switch.
With the drawn switch in its place ss_cold does not run free, so the lock
rows fail there. The injection ratio is 3.7 to 3.8, so the stage is
injection-dominated there, as the plan expected, and Adler's form
of eq. (4) has no real value. The sizing's linear form gives 553 and
494 MHz, 1.3 and 1.8 times the measured ranges. In the signoff run of the
TopMetal1-shunted L_t, with the old preamplifier, the ranges were 190 MHz
at ss_cold and 480 MHz at ff_cold; the new preamplifier injects more at
ss_cold and less, relative to the free-running swing, at ff_cold.

At tt and at 125 C the chosen code does not run free, so the bench prints
the band over which the output follows the input, within 2220 to 2630 MHz
at every one of those corners, and the lock rows have no figure there.
They stay listed in signoff/pending with attempts 8 to 10 (the record of
attempts, section Running free at 125 C) and the gate tank study of the
sizing document (section The gate tank's loss and G1).

Gate capacitor fault
~~~~~~~~~~~~~~~~~~~~

``tests/cases/gate_cap_doubled.patch`` makes the schematic's generator add
a cap_cmim from the gate to VSS equal to the tank's whole capacitance at tt
at the hand model's code (3.44 pF, code 0), and signoff writes the schematic again with
``make schematic-ilpa`` in its copy. The locked lock rows stay unmet at tt
and 125 C, so the fault aims at a binding row of the project's own in
``signoff/ilpa.toml``, lock_high_free_mhz, which reads lock.high_mhz at
ss_cold and ff_cold, the corners where the stage runs free on the
schematic (review finding D2). The plan named tt as well, but the stage
does not run free there, so the row could not pass without the fault. In
the signoff run of the TopMetal1-shunted L_t the fault was caught. With the
tank doubled the search chose code 0, which ran free at 1884.9 MHz at
ss_cold and 1849.8 MHz at ff_cold, the stage did not lock at that
frequency, and the bench printed no lock figures, so the row had no
figure. In the signoff run of the gate drive redesign it was caught the
same way: the search chose code 0 at ss_cold and ff_cold and the bench
printed no lock figures.
