Design review
=============

The plan for ARLIC and its injection-locked Class-E stage had its first review
before any design work began. Three reviewers with no part in the plan read it
against the requirements, one for ordinary operation, one for the limits,
errors and mode changes, and one for the budgets. Each finding was checked
against the plan and the kit's models, and the plan was changed as the table
states. No requirement was eased.

At this stage the switch primitive, written finger by finger in its
schematic, the stage's own switch cell switch_ilpa, the substrate and n-well
guard rings, the MIM capacitor array, the rppd resistor, the spiral inductor
with its model, and the stage's sizing with its preamplifier as devices,
its preamplifier bench and its transient check (the sizing document), the
stage's schematic, and its freerun, fft, drain and lock benches with the
trim search, the switch faults and the gate capacitor fault (the bench
document) exist. Every other part named below is still to be built. The
sizing figures quoted below come from ``make sizing`` on the committed
parameters, and the bench figures from the signoff run of the
TopMetal1-shunted L_t, which took 16 min 24 s on eight cores. The MIM array
covers the plan's VDDPA decoupling of at least 20 pF, which case 5 and C2
below rely on: its largest size gives 78.9 pF extracted at cap_bcs (see the
primitives document), but the bank itself is drawn only with the block.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 23 15

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - R1
     - A self-biased inverter preamplifier on VDDH takes 0.7 mA at ss_hot but
       2.1 mA at ff_cold with 3.6 V. Sized for 100 MHz of lock at ss_hot
       (about 1.6 mA of injection, 5 mS), it burns 12 to 35 mW at ff_cold and
       PAE drops to 17 to 30 % against the 25 % row.
     - high
     - The preamplifier is a current-starved inverter whose current comes from
       the bias mirror. The sizing code derives that current from eq. (4) at
       ss_hot and prints the preamplifier power and PAE at ff_cold.
     - The fft bench prints i_preamp_ma. One schematic netlist at ss_hot and
       ff_cold must give lock_range_mhz of at least 100 and pae_pct of at
       least 25, with preamplifier currents within a factor of 1.3 of each
       other.
     - Open. G4's rule replaces the current-starved inverter. The
       preamplifier is built as devices and the sizing's transient check
       runs it at every corner: it injects 5.96 to 9.40 mA over the
       corners for 9.52 to 13.54 mW of VDDH, and PAE is 21.4 % at ss_hot
       (G1). The hand figures' eq. (4) still takes the 5.5 mA of
       ``injection_ma`` and gives 294.0 to 348.5 MHz. The fft bench on the
       schematic, one netlist, gives pae_pct 21.23 % at ss_hot and 33.79 %
       at ff_cold, and i_preamp_ma 3.20 and 3.92 mA, 1.22 times apart. PAE
       at ss_hot fails. The lock bench gives 480 MHz of range at ff_cold,
       and at ss_hot, where the stage does not run free, no range but a
       follow band of 2270 to 2620 MHz, so lock_range_mhz at ss_hot fails
       too.
   * - R2
     - The CI budget assumed one run per fault at one corner. signoff runs
       every fault's row at every corner, after the other checks and on shared
       cores. At the first rate the capacitor fault alone needs about 50
       minutes, and ilpa about 80 minutes on 8 cores.
     - high
     - Every fault is budgeted at every corner. Runs use 64 points a period,
       start from .ic values, and bisect each lock edge in three steps from
       the eq. (4) range. A single run stays under 8 minutes and CI under 30
       minutes on 8 cores. Corners and faults are never cut to fit.
     - A timed full signoff run of ilpa and a timed CI run, with the time of
       each check recorded in the project's documents.
     - Open. The fft, drain and freerun benches and the two switch faults
       run in CI on the schematic. In a timed ``signoff run
       signoff/ilpa.toml`` on 8 cores every single run took 91 to 228 s and
       the whole run 752 s, and CI's times are in the bench document
       (section Run times). The lock and enable benches and their fault are
       not built, so the budget is not closed. With the lock bench and
       gate_cap_doubled the whole run took 867 s, every single run 85 to
       340 s, and the search steps at 32 points a period to keep CI within
       its 30 minutes (the bench document, section Run times). A clean-clone
       CI run held to two cores, after the sizing's transient check left
       ``make test``, took 42 min 8 s and 72.7 core-minutes, and the CI time
       document holds its times by part and the budget of the parts still to
       come, which do not fit at today's rates.
   * - R3
     - A single switch instance with ng=130 applies the model's gate
       resistance once, about 36 ohm in series with 2 pF. The schematic then
       shows 16 mS of gate conductance against about 1 mS for the extracted
       fingers, so it cannot oscillate, and a tank tuned on it lands near
       1.9 GHz after extraction.
     - high
     - The switch is one instance per finger in every netlist. The sizing code
       takes gate C and G from an AC run at 2.4 GHz instead of the operating
       point.
     - Covered by tests/gate_admittance.test.tcl, an ngspice AC deck at
       2.4 GHz on the switch_ilpa schematic against its extracted netlist,
       which must agree within 10 % in gate capacitance and 2 mS in gate
       conductance.
     - The test passes. The extracted switch_max gives 7.34 pF and 5.70 mS
       against 7.23 pF and 3.94 mS for its schematic (tt, 27 C, gate at
       0.9 V), after the layout gained a gate strap (see the primitives
       document). The sizing code reads gate C and G from its own AC run at
       2.4 GHz on the stage's switch, switch_ilpa. The test has since moved
       to switch_ilpa, whose extracted gate gives 2.042 pF and 0.796 mS
       against 2.093 pF and 0.808 mS for its schematic, because switch_max
       is no longer extracted with its wiring resistance (CI time).
   * - R4
     - With a choke feed the drain side gives the gate at most 5.7 mS of
       negative conductance at tt and 3.0 mS at ss_hot, while the gate tank at
       Q = 10 loses 6.6 mS, so the oscillator never starts. Adding shunt
       capacitance to lower the drain peak turns G1 positive.
     - high
     - A Class-E network with a finite DC feed of about 10 nH, which gave about
       13 mS. The sizing code must show -G1 of at least twice the tank loss at
       ss_hot, and the drain peak is limited by conduction angle, not shunt
       capacitance.
     - G1 AC bench on the schematic and the extracted netlist at tt and
       ss_hot, with the sizing code failing below a factor of 2. The freerun
       bench at ss_hot must grow from a 1 mV kick.
     - Failed in the sizing. At code 0, the code that the hand model takes
       at every corner, -G1 from the AC run over the tank loss is 0.90 at
       tt, 0.28 at ss_hot, 1.61 at ss_cold, 2.18 at ff_cold and 0.32 at
       ff_hot. None of the recorded attempts reached 2 (the record
       of attempts, sections Attempts and Running free at 125 C); attempts 8
       to 10, a drain-to-gate capacitor and more bias density with the
       preamplifier as devices, reached 0.26 at best, and no free run at
       ss_hot or ff_hot grew. D3 and the record of attempts (section
       Running free at 125 C) give the reason. Listed in signoff/pending as
       the miss sizing_design_startup_margin. At 125 C the stage works as
       an injection-driven amplifier. The freerun bench runs at tt only,
       where no code runs free, and the extracted G1 run is not built.
   * - R5
     - Placing the gate tank at the eq. (3) frequency moves the carrier to
       about 3.5 GHz with Class-E values. G1 is zero there and the tank loss
       is not paid for.
     - high
     - The rule is dropped. L_t and the fixed capacitor are sized for 2.4 GHz
       at a middle code, and eq. (3) is printed beside the free-running
       frequency. freerun_eq3_pct keeps its limit, and if analysis and three
       attempts show it out of reach it is recorded as such.
     - The freerun bench at tt prints freq_mhz within one trim step of 2400
       and eq3_error_pct. The sizing code prints G1 at the eq. (3) frequency
       beside the AC run.
     - Open. With R and L_X taken as the series equivalent of the
       parallel-circuit network beyond the drain's shunt, eq. (3) lands at
       4225 to 4542 MHz over the corners, within 3.1 % of the AC run's zero
       crossing of G1, and the AC run there gives G1 of +0.11 to +12.80 mS,
       so no negative conductance is left at that frequency. The freerun
       bench runs on the schematic in
       ``signoff run signoff/ilpa.toml``: at tt no code runs free, the trim
       search falls back to the driven rule and picks code 5, and the bench
       prints no frequency, so freerun_eq3_pct stays listed.
   * - R6
     - The first study fed the gate from an ideal source. A self-oscillating
       stage spends about 2 mW in its own gate tank at Q = 10 and 1 V of
       swing, which at the study's weakest point leaves DE near 30 % and PAE,
       with the preamplifier, near 21 %.
     - medium
     - The study is redone as an oscillator before any margin is claimed. The
       sizing code prints the power budget, and layout starts only when it
       meets the binding rows at ss_hot and ff_cold with 2 points to spare.
     - fft bench at ss_hot and tt, where pae_pct and de_pct must match the
       sizing budget within 3 points.
     - Failed in the sizing for PAE, whose transient check replaces the
       first-order budget, with the preamplifier as devices. At ss_hot it
       gives 8.11 dBm, 33.5 % DE and 21.4 % PAE, so pout_dbm keeps its 1 dB
       in hand and de_pct its 2 points, but PAE misses 25 % (G1). At
       ff_cold it gives 11.53 dBm and 53.7 %. With the stand-in source, on
       the unshunted L_t, ss_hot gave 32.5 % DE. Listed in signoff/pending
       as sizing_design_transient_pae and sizing_design_budget_ss_hot. The
       fft bench on the schematic agrees within 0.9 points: 33.39 % DE and
       21.23 % PAE at ss_hot, 48.75 and 32.23 % at tt, 53.45 and 33.79 % at
       ff_cold. DE holds with 3.39 points, PAE fails.
   * - R7
     - An on-fraction above one half raises the drain peak (about 3.5 V at 0.55
       with 0.9 V). The 1.3 mm switch alone has more drain capacitance than
       the classical optimum shunt at 50 ohm, so the planned added shunt would
       be negative.
     - medium
     - On-fraction below one half, gate bias near threshold and the finite-feed
       network. The sizing code stops when the added shunt capacitor comes
       out negative.
     - A sizing test case with a negative shunt, which must fail, and
       vd_peak_v from the drain and enable benches at ff_cold.
     - The stop is built and tested. ``sizing_shunt_just_negative`` stops
       on an added shunt just below zero, and ``sizing_stops_negative_shunt``
       stops on the plan's first 7.8 nH feed on 900 um of switch. The
       committed 2.12 nH feed, counted with its return through the VDDPA
       decoupling and the 1 nH, 0.1 ohm bond wire (-4.25 ohm at
       2.4 GHz), gives q = 1.426 and a shunt of 1176.3 fF. The extracted
       drain of switch_ilpa (90 fingers of 10 um at L = 0.45 um) holds
       590.0 fF of it and the feed's end 64.9 fF, so 521.4 fF of cap_cmim is
       added. The transient check gives drain peaks of 1.86 to 2.78 V over
       the corners against 3.3 V. The drain bench on the schematic gives
       2.77 V at ff_cold, the highest, as the worse of the chosen code and
       code 000. The enable bench is not built.
   * - R8
     - An off trim switch with its drain at VDDH sees VDDH plus 0.85 of the
       gate swing, about 4.4 V at ff_cold, and no signoff check looks at
       device voltages.
     - high
     - Off drains sit near 1.2 V on a divider that EN_BIAS switches. The drain
       bench reports trim_v_peak_v, and stretch rows hold it and vdg_peak_v to
       the model card's 3.0 V.
     - Drain bench at the chosen code and at code 000 at every corner, and
       the standby bench at ff_hot.
     - Passed for the drain bench, open for the standby bench. The
       schematic holds every off trim drain at 1.2 V through 100 kohm of
       rppd from a divider that EN_BIAS feeds through a PMOS switch. The
       drain bench at the chosen code and at code 000 gives trim_v_peak_v
       of 1.52 to 1.97 V over the corners and vdg_peak_v of 1.55 to 2.79 V,
       both against 3.0 V. The standby bench is not built.
   * - R9
     - Doubling a small fixed gate capacitor shifts the locking range by only
       about 10 %, so lock_range_mhz can still pass. A bisection that assumes
       lock at 2.4 GHz collapses onto 2400 MHz, and a stage that has stopped
       oscillating but still amplifies looks locked at every frequency.
     - medium
     - The fault must fail spec:lock_high_mhz, and the fixed capacitor is at
       least a twelfth of the tank. The lock bench first checks free
       oscillation and lock at the code's own frequency, and prints no lock
       figures when either fails.
     - The faults run of signoff catches the fault at lock_high_mhz. A test
       case in which the resistance of L_t stops oscillation leaves the lock
       figures unmeasured.
     - Passed on the schematic. The plan withdrew the rule that the fixed
       capacitor be at least a twelfth of the tank, because it shaped the
       design so that a fault would be caught, and the stage has no fixed
       gate capacitor. gate_cap_doubled adds a capacitor as large as the
       whole tank and is caught at lock_high_free_mhz (D2). The lock bench
       prints no lock figures unless the code runs free and locks at its own
       frequency, and the test ``lock_standin_lossy``, with 10 ohm in series
       with the stand-in's inductor, leaves them unmeasured.
   * - R10
     - The benches' trim search takes 15 ns a code, which a 32 MHz sequencer
       whose register holds its code while enabled cannot reproduce.
     - medium
     - Choosing the code is the host's calibration, as the datasheet
       describes. The fft, lock and drain benches drive the TRIM pins as the
       host would, and the enable bench loads the chosen code through the
       co-simulated register before enabling. A search mode in the sequencer
       was not taken, because the host chooses the code and the block has no
       frequency counter.
     - Icarus test of the register's load and hold. The enable bench prints
       the code it loaded beside the code the fft bench chose.
     - Open until the control RTL and the co-simulated enable bench are
       built. Case 1 below adds a calibrate state.

Cases from the second review
----------------------------

A second reading of the plan raised six further cases. Nothing was simulated
for them. Each was judged against the plan and the locked limits by reading
and by hand calculation, and where a figure in the case did not match our
arithmetic the table says so. The rule in the fourth column is what the
design takes on, which is not always what the case suggested.

.. list-table::
   :header-rows: 1
   :widths: 5 17 27 25 16 10

   * - Case
     - What fails
     - Holds for the plan
     - Rule the design takes on
     - Row or test
     - Status
   * - 1
     - The host cannot run the datasheet's trim calibration through the
       control block. The only request raises EN_INJ a fixed count after
       EN_BIAS, so no state keeps the stage running free, and the plan also
       puts calibration in the disabled state, where nothing oscillates.
     - Holds. The plan's section Control has a single enable request, and its
       section Gate tank, injection and trim asks at once for a disabled stage
       and for EN_BIAS without EN_INJ. The benches pass because they drive
       EN_BIAS directly. A trim step is at most 100 / 2 = 50 MHz, so the
       nearest code is within 25 MHz and a 100 MHz range locks ±50 MHz. Three
       codes off lands 125 to 175 MHz away (the case's 150 MHz is right), and
       a single wrong code can already be 75 MHz away.
     - The sequencer gets a calibrate request. While it is held, EN_BIAS is
       asserted, EN_INJ stays low and ready is never given. The trim register
       loads whenever EN_INJ is low and holds while it is high, so the host
       can step through the codes. The datasheet describes calibration in
       this state. This is not the search mode that R10 declined, because the
       host still measures and chooses.
     - Icarus test of the calibrate state and of loads between codes. The
       enable bench runs the datasheet procedure through the co-simulated
       sequencer and register, enables with the code it found, and prints it
       beside the fft bench's code. Its added time goes into the R2 budget.
     - Not built yet (sequencer, trim register, co-simulation, enable bench,
       datasheet).
   * - 2
     - The inductor model's series R comes from one stated Q and has no
       temperature term, so ss_hot at 125 C is signed off with the loss of
       27 C.
     - Holds. The plan's section Primitives library gives R from one Q, and
       ngspice then uses it unchanged at -40, 27 and 125 C. SG13G2 Process
       Specification, section 2.13, gives TopMetal2 a TC1 of 3800 ppm/K about
       300 K, so R rises by 1 + 0.0038 × 98 = 1.37 at 125 C (the case's 38 %
       uses 0.39 %/K). With 11 mohm/sq and 3.0 um of metal (section 2.16) the
       skin depth at 2.4 GHz is about 1.9 um, close to the thickness, so the
       RF resistance rises between sqrt(1.37) = 1.17 and 1.37, and a Q of 15
       falls to 12.8 to 10.9, as the case says. At -40 C R falls to 0.75 and Q
       rises to about 20. The case leaves out that section 2.13 also spreads
       the sheet resistance from 7.5 to 14.5 mohm/sq, and the high end at
       125 C gives 1.32 × 1.37 = 1.81 times the loss, a Q of about 8.
     - The model's RF R is the stated Q's at -40 C and rmetal -1, scaled with
       temperature and rmetal as the metal's own RF resistance by the
       skin-depth law (2.42 times at ss_hot, where the DC coefficient in full
       would give 3.56). We keep the skin-depth law because the stated Q was
       derived from it. The DC R is the spiral's own and follows the
       coefficient in full. rmetal comes from the lock's corners, highest
       sheet resistance at the wcs corners and lowest at bcs, and the sizing
       code and every bench use the same model.
     - A project test runs the model at 2.4 GHz at -40, 27 and 125 C and
       checks R against the formula within 1 %. The sizing code prints Q at
       every corner, so the ss_hot rows of pout_dbm, de_pct and pae_pct and
       the start-up margin of R4 see the hot loss.
     - Built. R follows temperature and rmetal, and the tests
       ``inductor_model_feed_*`` hold R at the nine pairs of -40, 27 and
       125 C and rmetal -1, 0 and 1 to the hand formula within 1 %. Q = 17 at
       -40 C and rmetal -1 becomes 10.8 at tt and 7.0 at ss_hot, well under
       the 15 of the second study, and the sizing uses this model at every
       corner, so the start-up margin of R4 sees the hot loss.
   * - 3
     - The regulator has no enable. Left on between packets, its op-amp alone
       breaks the standby limit, and gated from outside, its start adds to the
       PA's own enable time.
     - Partly holds. The plan's section Regulator has no enable, although the
       regulator's own settle_us row already counts settling after enable.
       The op-amp may draw up to 20 uA (row iq_ua), 200 times the 100 nA of
       standby_na, so the standby part holds. The timing is overstated. Pout
       goes with VDDPA squared, so the envelope is within 1 dB once VDDPA is
       within 11 % (0.80 V), not 1 %. A single-pole regulator that reaches 1 %
       in 1.0 us (tau of 0.22 us) reaches 89 % in 0.48 us, and started with
       EN_BIAS it overlaps the 0.4 us bias budget. The serial 1.0 + 0.6 =
       1.6 us is a bound, and the real figure needs a bench.
     - The sequencer drives a regulator enable, asserted with EN_BIAS on an
       enable or calibrate request. With it low, the op-amp, its bias and the
       output divider are off and the pass device's gate is pulled to its
       source. The enable and standby benches also run with the regulator
       schematic feeding VDDPA, and the project's tests hold those runs to
       the same 1.0 us and 100 nA.
     - Icarus test that the regulator enable follows the requests and is low
       in standby. Enable and standby benches with the regulator feeding
       ilpa, and the regulator's settle_us row after enable.
     - Not built yet (regulator, sequencer, enable and standby benches).
   * - 4
     - The enable bench takes the envelope's final value from the end of its
       own 1.1 us run, so an envelope that is still rising at the end passes.
     - Holds as the plan is written, because the section Benches does not say
       where the final value comes from and the run is 1.1 us long (section
       CI time budget). For 1 - exp(-t / 1 us) the value at 1.1 us is 0.667,
       1 dB below that (× 0.891) is 0.594, reached at 0.90 us, and the true
       1 dB point at 0.891 of final comes at 2.2 us. The case's figures are
       right.
     - The final value is the output amplitude of the fft bench's locked
       steady state at the same corner, code and supply. The envelope must
       stay within 1 dB of it from the reported time to the end of the run,
       and when it never gets there or leaves again the bench prints no
       settle_us.
     - Own test cases of the envelope code in the benches' shared library. A
       synthetic 1 - exp(-t / 1 us) envelope ending at 1.1 us must print no
       settle_us, and one with a 0.1 us time constant must print 0.22 us.
     - Not built yet (enable bench, fft bench).
   * - 5
     - Each turn-off may drive VDDPA up to the regulator's input. When EN_BIAS
       falls the PA stops drawing current, the pass device keeps delivering it
       into the decoupling, and the idle switch ends with 0 V on its gate
       under a drain near the input supply.
     - Partly holds. The 9 mA fits the second study (6.5 dBm at 54 % DE is
       8.3 mW, or 9.2 mA at 0.9 V). 20 pF × (3.3 - 0.9) V = 48 pC, which 9 mA
       delivers in 5.3 ns, a rise of 0.45 V/ns. The 5 ns assumes the PA
       current stops at once, while in the plan it falls as EN_BIAS
       discharges the bias node, at a rate the plan does not bound. A
       two-stage Miller loop answers in tens to hundreds of ns, so unless the
       bias falls more slowly, VDDPA does climb toward the 3.0 to 3.6 V input.
       That puts 3.0 to 3.6 V from drain to gate against 3.0 V, and over
       3.3 V on the drain at the 3.6 V corner. No bench runs a turn-off, and
       vd_peak_enable_v covers only the enable.
     - On disable the sequencer drops EN_INJ and the regulator enable first,
       which pulls the pass gate to its source, and drops EN_BIAS two clock
       periods (62 ns) later. The still-biased PA, about 100 ohm of DC load,
       drains the 20 pF with a tau near 2 ns well inside that gap. The
       regulator's load-step bench also steps from 20 mA back to 0 mA.
     - Icarus test of the disable order. The enable bench with the regulator
       feeding ilpa runs a disable after the enable and prints the drain and
       drain-gate peaks over it, which the project's tests hold to 3.3 V and
       3.0 V.
     - Not built yet (sequencer, regulator, enable bench).
   * - 6
     - Ready comes from a fixed count, and nothing checks that the output is
       at power and locked when it arrives. The envelope row can also pass on
       an oscillator that runs free at full amplitude before it locks.
     - Holds. The enable row times the envelope, not ready. With ready at
       0.6 us and settling at 0.9 us the row passes while the host starts
       0.3 us early, and with ready at 1.5 us it passes while the host waits
       0.5 us past the limit. EN_BIAS alone brings full amplitude, and with
       the nearest code chosen and a step of at most 50 MHz the free-running
       frequency can be 25 MHz off, as the case says.
     - The enable bench reports the time of ready as settle_us, and only when
       from ready to the end of the run the envelope stays within 1 dB of the
       reference of case 4 and the input-to-output phase drifts less than the
       lock bench's stated angle. This is never below the row's own
       definition, and the enable_us limit of 1.0 us then applies to ready.
       The bench also prints the envelope and lock times, so the margin to
       ready is visible at each corner.
     - The enable_us row at every corner. Own test cases in which a shortened
       ready count puts ready before lock, and in which injection is absent,
       must both leave settle_us unmeasured.
     - Not built yet (sequencer, enable bench).

Cases from the review of the changes
------------------------------------

One more reading, of the answers to the second review, looked for faults at
mode changes and against the budgets. The lock gained the rows
vd_peak_enable_system_v (binding) and vdg_peak_enable_system_v (stretch) for
it, and the plan changed as listed. No limit changed. C4 is closed, and the
other cases wait for the regulator, the control RTL and the ilpa benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 25 15

   * - Case
     - What fails
     - Rule the design takes on
     - Row or test
     - Status
   * - C1
     - EN_REG and EN_BIAS rise together, so VDDPA has almost no load while
       the regulator starts. A saturated op-amp slews the pass gate, and a
       regulator that cannot sink overshoots towards VDDH, with the drain at
       up to 3.6 V and the gate near 0 V.
     - The regulator's reference ramps up from 0 V at EN_REG. enable_ldo
       starts from the standby DC state and prints the drain and drain-gate
       peaks of the enable.
     - vd_peak_enable_system_v, vdg_peak_enable_system_v and the regulator's
       enable step at zero load.
     - Not built yet (regulator, enable_ldo bench).
   * - C2
     - Calibrate went straight to off and dropped EN_REG and EN_BIAS on one
       edge. If the bias falls first, 9 mA into 20 pF takes VDDPA from 0.9 V
       to 3.6 V at the end of every calibration.
     - Every state with EN_REG high leaves through stop.
     - Icarus test of every path into off, and vd_peak_disable_v as the
       worse of a disable from on and from calibrate.
     - Not built yet (sequencer, enable_ldo bench).
   * - C3
     - Edge requests lose an enable raised during calibrate and a calibrate
       raised during on.
     - Both requests are levels, calibrate wins, on goes to stop when
       calibrate rises, and a request still high at the end of stop starts
       again.
     - Icarus tests of each of these sequences and of both requests on one
       clock.
     - Not built yet (sequencer).
   * - C4
     - A Q stated at 27 C rises to 20.3 at -40 C, and to 22.5 with the low
       sheet resistance, above the 20 that the requirement allows.
     - The stated Q, at most 20, is the model's highest, at -40 C with
       rmetal = -1.
     - The model test at -40, 27 and 125 C checks that no corner's Q exceeds
       the stated value.
     - Closed. The tests ``inductor_model_*`` run the feed at -40, 27 and
       125 C with rmetal -1, 0 and 1. Q is 17.00 at -40 C and rmetal -1 and
       lower everywhere else, 7.02 at ss_hot. The stated Q of 17 now rests
       on the drawn spirals. ``inductor_model_ilpa_spirals`` takes each
       spiral's metal, less a share of 7 to 10 % for the underpass and leads
       of its geometry, which supports 16.6 for the feed, 15.3 for the tank,
       17.5 for the series spiral and 19.3 for the trap. Each spiral below
       17 runs at its own figure. L_t now carries the TopMetal1 shunt, whose
       stated Q is 20 (the inductor note, section TopMetal1 shunt).
   * - C5
     - enable_ldo with its search and disables ran to 1.55 us, past the
       8-minute limit for a single run.
     - The disables are separate short runs from .ic states, and an enable
       run still too long ends 0.1 us after the latest allowed ready.
     - Timed signoff run of ilpa with each run's time recorded.
     - Not built yet (ilpa configuration and benches).

Cases from the review of the network change
-------------------------------------------

The hand sizing found no output at ss_hot with the series-spiral network, so
the plan moved to the parallel-circuit network, with the stage
injection-driven at 125 C, and a further review of that change raised the
five cases below. The sizing now takes that network, and its transient check
runs the whole stage at all five corners, with the switch finger by finger,
every spiral through the inductor model, the trim bank with its switches and
hold divider, a bias mirror of plain devices, the supplies through their bond
wires, and an ideal current source at the gate standing in for the
preamplifier, which the preamplifier as devices has since replaced.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 25 15

   * - Id
     - What fails
     - Rule the design takes on
     - Row or test
     - Status
   * - D1
     - With only C0 in the load branch, the harmonics reach the load. The
       studies found 5 to 19 % of the load's power above the fundamental, so
       DE from v times i reads that much higher than DE from the fundamental,
       while de_agreement_pct allows 2 %.
     - The load branch carries a filter, and the transient check prints the
       load's total power over its fundamental. F1 and G1 set how the filter
       is chosen. The design takes an L-section, a 2.21 nH series spiral with
       a C0 of 4.672 pF and 79.5 fF across the load, which presents the
       50 ohm load as 39 ohm at the drain, and a second-harmonic trap of
       3.05 nH and 359.9 fF across the load.
     - The transient check at every corner, with the total over fundamental
       under 1.02, and the fft bench's de_error_pct at every corner.
     - Passed. The transient check with the preamplifier as devices gives
       1.0074 to 1.0171 over the corners, and the fft bench on the
       schematic gives de_error_pct of 0.75 to 1.67 % against 2 %.
   * - D2
     - signoff counts a fault as caught only by a row that passes without it
       and fails with it, and it judges each row over all corners at once.
       While the lock rows fail at 125 C, gate_cap_doubled can never count
       as caught.
     - The project adds its own binding row, lock_high_free_mhz, which takes
       the upper lock edge at tt, ss_cold and ff_cold, where the stage runs
       free. The fault is aimed at that row, and the locked rows are kept.
     - ``signoff run`` catches gate_cap_doubled at lock_high_free_mhz.
     - Passed on the schematic. The row reads ss_cold and ff_cold only,
       because on the schematic the stage does not run free at tt either
       (hand margin 0.75 at the chosen code); there it holds with 2514.04
       and 2770.02 MHz. With the tank doubled, code 0 runs free at 1884.9
       and 1849.8 MHz but does not lock there, so the bench prints no lock
       figures, the row fails and the fault is caught.
   * - D3
     - The study's tank ran free well below 2.4 GHz at tt with nothing else
       on the gate, and the trim bank and coupling capacitor pull it lower.
       A tank centred on 2.4 GHz needs a smaller L_t, which raises the tank
       loss at ss_hot, asks for more injection, costs PAE and leaves a
       start-up margin near 1.0 at tt, so calibration at room temperature
       may fail.
     - The sizing prints the start-up margin at every code at tt and the
       cold corners and aims for 1.5. The codes may sit below 2.4 GHz, with
       the injection pulling the stage up. PAE at ss_hot and ff_hot keeps
       the 2 points of R6 before layout.
     - The transient check at every corner with the trim bank as devices,
       and the margin at every code (``sizing_design_code_margins`` and
       ``sizing_design_trim_coverage``).
     - Failed. Over codes 0 to 7 the margin falls from the figures of R4 to
       0.70 at tt, 1.24 at ss_cold and 1.76 at ff_cold. It goes as
       (-G1 / omega C_tank) × Q_tank, 0.0818 × 9.34 at tt code 5 in the
       gate tank study, and L_t's own Q of 13.2 caps it at 1.08 there (the
       sizing document, section The gate tank's loss and G1). The hand
       model leaves less than one step to spare above 2.4 GHz at every
       corner. The free runs, with the coupling capacitor in series with
       the preamplifier's clamped output, give 2525 to 2307 MHz at ss_cold
       and 2459 to 2268 MHz at ff_cold, covering 2.4 GHz with more than one
       step to spare on both sides. Every code runs free at both cold
       corners on the schematic's switch, and none at tt, which the sizing
       names code by code (``sizing_design_free_codes``). The three tests
       are listed as misses in signoff/pending.
   * - D4
     - At 125 C the benches kept the code with the largest output under
       injection, but calibration ran with EN_INJ low and the register held
       its code while EN_INJ was high, so no host could ever load that code.
       In the study, 50 MHz between tank and carrier cost 4 points of PAE at
       ff_hot.
     - Calibration may be driven. With the host's DRIVE level high, the
       calibrate state raises EN_INJ and the register still loads, and the
       host keeps the code with the largest output. The benches choose the
       same way, and one code of detuning costs at most 1 point of PAE at the
       hot corners.
     - Icarus test of the driven calibration through the sequencer. The
       sizing prints PAE at the chosen code and its neighbours at ss_hot and
       ff_hot.
     - Open. The transient check takes the free-running code nearest
       2.4 GHz, else the code with the largest driven fundamental, which is
       code 4 at ss_hot and code 3 at ff_hot with the preamplifier as
       devices. Driven at every code there, one code of detuning costs at
       most 0.57 points of PAE at ss_hot and 0.50 at ff_hot, within the
       1 point, and the sizing reports a miss past 1 point
       (``codes_judge_past``). The sequencer is not built.
   * - D5
     - The PA draws about 24 mA whenever EN_BIAS is high, but the
       regulator's locked rows stopped at 20 mA, so none of them saw its
       accuracy, loop margin or load step at the real load.
     - The regulator is specified and sized from 0 to 30 mA in
       vout_error_pct, pm_deg and settle_us.
     - The regulator's dc, loop and step benches at 30 mA.
     - Open. The locked rows now cover 0 to 30 mA, and the regulator is not
       built.

Findings of the filter study and the preamplifier review
--------------------------------------------------------

A fourth transient study put the filter of D1 into the stage and tried a
real preamplifier, and a review of the change that followed worked further
cases by hand. Their findings are below, with what the sizing's transient
check shows for each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 25 15

   * - Id
     - What fails
     - Rule the design takes on
     - Row or test
     - Status
   * - F1
     - A filter chosen at ss_hot fails the other corners, where the switch is
       driven harder. The best L-section at ss_hot went past 1.02 at tt,
       ss_cold and ff_cold.
     - The filter is chosen by its lowest PAE over the five corners, and it
       holds the total over fundamental under 1.02 at every corner.
     - The transient check at every corner, and the fft bench's
       de_error_pct at every corner.
     - Passed in the transient check and the fft bench at every corner,
       with the figures of D1.
   * - F2
     - A filter that holds the harmonics everywhere can stop the stage
       running free at tt, which calibration and the lock rows at tt need.
       In the study the pi section died out there with the injection off.
     - The filter keeps the start-up margin at tt, with the aim of D3.
     - The transient check's free run from a kick at every code at tt,
       ss_cold and ff_cold, long enough to tell growth from decay
       (``sizing_design_runs_free``).
     - Failed. At tt the free run decays at every code (a hand margin of
       0.90 to 0.70), so the check drives code 5 there. With the
       preamplifier as devices ss_cold runs free at every code and is
       driven at code 4, at 2394 MHz, and ff_cold at code 2, at 2404 MHz.
       The benches' trim search, with its shorter free runs, chose code 3
       at ss_cold and code 2 at ff_cold. Listed as a miss in
       signoff/pending.
   * - F3
     - A single current-starved inverter driven from -6 dBm in 50 ohm gave
       about a third of the gate swing that the needed injection gives at
       ss_hot, so the stage gave 2.6 to 4.1 dBm and under 10 % PAE.
     - A small first inverter for gain ahead of a driver sized for the
       injection at ss_hot, within the plan's DC budget. G1 and G2 replace
       this rule.
     - The transient check with the preamplifier as devices, printing its
       DC power and the gate swing at every corner.
     - Passed for the gate swing, failed for PAE. The preamplifier as
       devices gives a gate swing of 0.731 V at ss_hot to 1.110 V at tt,
       and the stage 8.11 to 11.53 dBm over the corners, against the 0.670
       to 1.009 V that the ideal stand-in gave on the unshunted L_t. Its DC
       of 9.52 mW at ss_hot keeps PAE at 21.4 % there (G1).
   * - F4
     - At ff_cold the L-section point drew more from VDDPA than the 30 mA
       the regulator is sized for.
     - The PA's DC current stays within 30 mA at every corner, and the
       check prints it.
     - The transient check at every corner.
     - Passed in the transient check with the preamplifier as devices,
       with 21.48 mA at ss_hot to 29.41 mA at ff_cold.
   * - G1
     - The preamplifier budget came from the L-section, which failed the
       harmonics at three corners. On the pi section, then the one network
       that held at every corner, 25 % PAE at ss_hot with 2 points in hand
       left less for all of VDDH than a driver alone needs.
     - The budget is worked out for each network from its own figures and
       counts every load on VDDH. The filter is chosen by the budget it
       leaves at ss_hot and ff_hot, with the harmonics held at every corner.
     - The sizing prints the budget beside the measured VDDH power at ss_hot
       and ff_hot, and the fft bench's pae_pct at ss_hot after extraction.
     - Failed. With the preamplifier as devices the transient check
       prints its DC beside the budget that the rest of the stage leaves:
       9.52 mW against 5.40 mW for 25 % and 3.55 mW for 27 % PAE at ss_hot,
       and 10.07 mW against 7.40 and 5.31 mW at ff_hot, so PAE is 21.4 % and
       22.8 % there. Meeting 25 % at ss_hot would take 0.97 mA per mW, 1.7
       times this preamplifier's 0.56 (the sizing document, section The
       gate tank's loss and G1). Before L_t carried the TopMetal1 shunt, six
       recorded runs of the preamplifier's sizing moved PAE at ss_hot
       between 17.9 and 19.2 % (the record of attempts, section PAE at
       125 C). Listed in signoff/pending as sizing_design_transient_pae.
       The fft bench gives pae_pct of 21.23 % at ss_hot and 22.66 % at
       ff_hot on the schematic.
   * - G2
     - An sg13_hv inverter has a gain near 1.5 at 2.4 GHz at ss_hot, so a
       small first inverter cannot lift the driver's gate to the swing it
       needs to switch, and two inverters that can would cost 9 to 14 mW.
     - The gain comes from an input L-match into the driver's gate or from
       a first stage tuned by a spiral. The driver is a plain voltage-mode
       inverter behind the smallest coupling capacitor that gives the
       injection.
     - A bench of the preamplifier alone at every corner, loaded with the
       gate tank's impedance, printing the injected fundamental current and
       the VDDH power.
     - Passed for the bench. The preamplifier has an input L-match into a
       first inverter whose output a spiral tunes, and a driver inverter
       whose output a spiral tunes behind a 0.306 pF coupling capacitor,
       each device's gate biased apart so that it conducts near its own
       peak. Alone, into the gate tank's loss at each corner, it injects
       3.76 to 5.23 mA for 6.43 to 9.49 mW of VDDH, 0.77 mA per mW at
       ss_hot (the sizing document, section The preamplifier).
   * - G3
     - A preamplifier that returns its current into VDDPA has too little
       headroom for a stack of four devices at ss_hot, and widening them
       costs more gate drive than the reuse saves. It also lowers the VDDPA
       current, so DE taken from that current reads high.
     - The preamplifier returns its current to VSS. Wherever a supply
       carries anything besides the feed, DE comes from the feed's own
       current.
     - The transient check and the fft bench print DE from the feed current.
     - Passed. The preamplifier returns its current to VSS. The transient
       check and the fft bench take DE from the feed spiral's own current,
       and the bench stops when that differs from VDDPA's by more than 1 %.
   * - G4
     - A preamplifier sized for ss_hot injects more at ff_cold, which raises
       the harmonics and the PA current, and a starving current that VDDH
       sets through a resistor differs by nearly a factor of two between
       those corners.
     - The preamplifier as built is checked at every corner, ff_cold with
       VDDH at 3.6 V included, with amplitude control or a bias that falls at
       the cold corners wherever that check fails. This replaces R1's rule.
       A constant-gm reference is no longer required.
     - The transient check at ff_cold with the preamplifier as devices,
       printing harmonics, PA current and the drain and drain-to-gate peaks,
       and the crossing at ff, -40 C and 3.6 V.
     - Failed for the injection's spread, open for the crossing run. At
       ff_cold with VDDH at 3.6 V the preamplifier as devices injects
       13.67 mA, 2.03 times its 6.74 mA at ss_hot (the split-biased driver
       has more gain at the cold corners and swings rail to rail there).
       The stage still gives a total over fundamental of 1.0162, 28.56 mA
       of PA current and a drain peak of 2.76 V at ff_cold, within their
       limits, but 3.13 V from drain to gate, past the model card's 3.0 V
       (a stretch row; the drain bench on the schematic gives 3.10 V). The
       fft and drain benches on the schematic give 1.64 %, 28.26 mA of
       feed current, 2.75 V and 3.10 V there. The amplitude control is the
       regulated preamplifier rail of H1, not built yet; the crossing run is
       not built.
   * - G5
     - With 3 to 4 mA of injection, I_inj/I_osc is about 1 to 5 where the
       stage runs free. Adler's form of eq. (4) then has no real value, and
       a bracket from its linear form is so wide that three steps leave each
       edge 80 MHz uncertain.
     - The lock bench first checks both ends of its bracket, one locked and
       one not, then narrows each edge to within 10 MHz, and prints
       I_inj/I_osc beside eq. (4).
     - A test of the edge search on a made-up phase-drift response with
       known edges at a ratio of 5, which must find both within 10 MHz, and
       the lock bench at tt.
     - Passed. ``edges_adler_ratio_5`` finds edges 183 MHz below and
       231 MHz above 2.4 GHz within 10 MHz from a 160 MHz bracket that it
       widens twice. The lock bench checks both ends of each bracket and
       prints I_inj/I_osc of 2.76 and 2.92 beside eq. (4) at ss_cold and
       ff_cold. At tt the stage does not run free, so the bench prints the
       follow band there (2260 to 2600 MHz).

Findings of the gate drive, layout and CI review
------------------------------------------------

The design as built ran free only at the cold corners and gave 19 % PAE at
ss_hot. A review of the plan's next steps (a gate tank study, a driver
inverter that conducts near its peaks, a bias that rises with temperature,
the layout and a CI budget held to two cores) worked the cases below from the
measured figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 25 15

   * - Id
     - What fails
     - Rule the design takes on
     - Row or test
     - Status
   * - H1
     - A driver biased near threshold swings its gates about 0.9 V at
       ff_cold while its tuned output nears 3.5 V, so a device can see 3.8
       to 3.9 V between drain and gate.
     - Every preamplifier device's peak Vgd, Vgs and Vds stays within 3.6 V
       at every corner, with a lower rail or a cascode as the remedy.
     - The preamplifier bench and the transient check print every
       preamplifier device's peaks at every corner.
     - Failed, printed. The driver is built, and the bench and the
       transient check print every device's peaks (sizing document, section
       Five corners in the transient check). With the preamplifier on VDDH
       the driver's ``|Vgd|`` reaches 3.80 V at tt, 3.69 V at ss_cold and 4.28 V
       at ff_cold; the hot corners hold (3.17 and 3.06 V). Three attempts
       (record of attempts, section The gate drive redesign) did not hold
       it; an ideal 3.0 V rail does, and needs a set point that is flat over
       temperature.
   * - H2
     - An aim of 1.2 mA per mW does not reach 25 % at ss_hot, where the
       stage needed 5.6 mA of injection and 25 % left 2.8 mW.
     - The aim is set from the budget: the sizing prints the injection
       needed, the budgets for 25 % and 27 % and the mA per mW that fit them.
     - The sizing's printout at ss_hot and ff_hot, and fft pae_pct.
     - Printed; 25 % met in the transient check, 27 % not. ``make sizing``
       on the committed parameters, with the split-biased preamplifier and
       the bias that rises with temperature, needs 5.60 mA in phase at
       ss_hot and 5.87 mA at ff_hot, within budgets of 8.12 and 10.12 mW for
       25 % and 5.89 and 7.67 mW for 27 %. The preamplifier draws 7.17 and
       7.68 mW, and PAE is 25.8 % at ss_hot and 27.0 % at ff_hot.
   * - H3
     - A bias that rises to 45 uA/um at 125 C draws 40.5 mA of quiescent
       current in a 900 um switch, undriven in the start state and through
       a free calibration.
     - The PA's quiescent and operating currents stay within 30 mA at all
       five corners, and the reference's slope is set by that.
     - The transient check prints both currents at every corner.
     - Passed in the transient check. A constant-gm reference of plain
       devices and rppd feeds the replica; the quiescent current is 15.7 mA
       at ss_cold, 16.3 at ff_cold, 19.3 at tt and 23.2 to 23.4 at the hot
       corners, and the operating current at most 28.56 mA (ff_cold). It
       settles within 1 % 67 to 161 ns after EN_BIAS.
   * - H4
     - 45 minutes on two cores does not fit the plan's table of 35 us of
       simulation at 0.34 s per ns, about 198 core-minutes.
     - The whole run is budgeted at 90 core-minutes, with shared locked
       runs, 32 points a period only where a comparison at 64 shows no
       change, short enable runs, and extraction measured first.
     - .ci/run prints each part's time and processor time, and the run held
       to two cores is recorded.
     - Passed for the parts built so far (the CI time document gives the
       two-core run).
   * - H5
     - Loss work alone cannot make tt run free, and the hand formula gives
       0.71 where the run gives 0.58, so about a fifth of the loss or of
       -G1 is not named.
     - The margin at tt also comes from -G1 / omega C_tank; the loss budget
       closes within 5 %; lock_high_free_mhz reads tt once the stage runs
       free there.
     - The gate tank study's loss budget and both factors of the margin at
       tt; the freerun bench at tt.
     - Budget passed, margin failed. The budget closes within 0.1 % at
       every case (sizing document, section The gate tank's loss and G1).
       The unnamed part was the switch's input conductance (10.7 % at tt),
       which the hand figure kept inside G1, and the bias network and idle
       coupling branch (about 2 % each). At tt code 5, free, -G1 / omega
       C_tank is 0.0818 and Q_tank 9.34, a margin of 0.76; L_t's own Q of
       13.2 caps it at 1.08, and 1.2 needs 1.57 times today's -G1 / omega
       C_tank. The stage still does not run free at tt. The redesign's
       attempts at tt (record of attempts, section The gate drive redesign)
       reach 1.2 only at code 0 with a higher bias and a drain-to-gate
       capacitor together, where the bank no longer reaches 2.4 GHz.

Keeping this table
------------------

This table is kept with the design, and a row's status changes to passed or
failed only when its part is built and its test runs. The sizing with its
transient check, the inductor model and the preamplifier as devices have
moved R4, R6, R7, case 2, D1, D3, F1 to F4 and G1 to G4 as far as the sizing
reaches, the gate tank study moved H2 and H5, and the gate drive redesign
moved G2, G4 and H1 to H3. The fft and drain
benches and the switch faults moved R1, R6, R8,
D1, F1, G3 and G4 on the schematic, and the lock bench and its fault moved
R9, D2 and G5; the layout will move them again. The enable and standby
benches move cases 4 and 6, R5 waits for a stage that runs free at tt, the
control RTL moves
R10, D4 and cases 1, 5 and 6, the regulator moves D5 and cases 3 and 5, and
the timed CI run moves R2.
