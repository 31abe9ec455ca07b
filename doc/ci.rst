CI time
=======

CI must end within 60 minutes on the machine where the work was done, and a
machine of this kind may have only two cores. We plan for 45 minutes with
the run held to two cores, which is at most 90 core-minutes of processor
time. ``.ci/run`` prints, for every run, the wall time and processor time of
each part, the time of each signoff check from its ``report.json``, the span
of each bench run and each fault from the first to the last file in its
folder (``scripts/ci_times.py``), and the processor time of the whole.

Run held to two cores
---------------------

The table below is the clean-clone run of commit 9ab1715 with an empty HOME,
held to two cores with ``taskset -c 0,1`` and ``ARLIC_WORKERS=2``, so that
signoff also used the two cores that nproc reported. That run's .ci/run
printed no processor time by part, because its times builtin ran in a
subshell (mended since), so the processor time is the whole run's user and
system time from ``time``.

.. list-table::
   :header-rows: 1

   * - part
     - wall time
   * - ``make test`` (747 passed, 0 failed, 9 listed misses)
     - 149 s
   * - ``make layout schematics`` (already built by the tests)
     - 0 s
   * - ``signoff run signoff/prims.toml``
     - 232 s
   * - its checks: drc, lvs, pex, spec, faults
     - 106, 82, 86, 103 and 125 s
   * - ``signoff run signoff/ilpa.toml``
     - 2144 s
   * - its spec check, 16 bench runs
     - 1379 s
   * - its faults, 3 rebuilds, 10 fft runs and 2 lock runs
     - 764 s
   * - whole ``.ci/run``
     - 42 min 8 s
   * - processor time, user and system
     - 72.7 core-minutes

The clean-clone run of commit a22db7e, held to two cores in the same way,
printed the processor time of each part. It took 39 min 0 s and 66.8
core-minutes: ``make test`` 138 s and 2.4 core-minutes (751 passed, 0
failed, 9 listed misses), ``signoff run signoff/prims.toml`` 213 s and 5.4
core-minutes, and ``signoff run signoff/ilpa.toml`` 1986 s and 59.0
core-minutes, with its spec check at 1186 s and its faults at 799 s.
Between the two runs only the tests of ``scripts/ci_times.py``, the CPU
count of ``.ci/run`` and a refactor of the library with the same netlists
were added, so the difference of three minutes is the machine's own
spread.

The clean-clone run of commit 2e78c3e, the gate drive redesign, held to two
cores in the same way, took 31 min 56 s and 55.6 core-minutes: ``make
test`` 134 s and 2.4 core-minutes (855 passed, 0 failed, 10 listed misses),
``signoff run signoff/prims.toml`` 271 s and 6.6 core-minutes, and
``signoff run signoff/ilpa.toml`` 1509 s and 46.5 core-minutes, with its
spec check at 1011 s (fft 374 s, drain 482 s, lock 938 s and freerun 134 s
over their corners) and its faults at 496 s. Its faults took 496 s against the
799 s of the run of a22db7e; the cause of the difference was not looked
into.

The clean-clone run of commit 377a97b, the switch's tie row, held to two
cores in the same way, spent 46 min 56 s in its parts and 83.2
core-minutes in all: ``make
test`` 184 s (891 passed, 0 failed, 10 listed misses), ``signoff run
signoff/prims.toml`` 315 s and 8.2 core-minutes with its new fault, and
``signoff run signoff/ilpa.toml`` 2317 s and 71.7 core-minutes, with its
spec check at 1592 s (fft 612 s, drain 671 s, lock 1603 s and freerun
184 s over their corners). The block's schematic changed only in the size
of four capacitors, by under 0.1 %. The lock bench at ss_cold, run twice
at the same time on one core each with ``signoff sim`` and the cores
swapped between the two pairs, took 265 and 265 s of processor time on
854d74b and 279 and 248 s on 377a97b, so the rise is the machine's own
spread, as between the runs of 9ab1715 and 2e78c3e. The run
stays within the 60 minutes and the 90 core-minutes, but over the 45
minutes planned.

Each ilpa bench run, from its first file to its last, in the run of
9ab1715:

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - sum
   * - fft
     - 112 s
     - 116 s
     - 79 s
     - 83 s
     - 117 s
     - 507 s
   * - drain
     - 147 s
     - 133 s
     - 95 s
     - 110 s
     - 145 s
     - 629 s
   * - lock
     - 293 s
     - 246 s
     - 223 s
     - 247 s
     - 264 s
     - 1272 s
   * - freerun
     - 196 s
     -
     -
     -
     -
     - 196 s

The faults took 314 s (gate_cap_doubled), 449 s (switch_halved_de) and
477 s (switch_halved_pout) from first file to last, sharing the two cores.
For comparison, the eight-core CI run of commit 011a921, before the cuts,
took 29 min 10 s and 117.2 core-minutes, with the prims run's pex check at
197 s and the ilpa run's spec and faults at 434 and 341 s.

The extractions were timed first, each with ``time signoff extract
signoff/prims.toml CELL`` on one core of the eight-core machine.

.. list-table::
   :header-rows: 1

   * - cell
     - parasitics
     - wall time
   * - switch_max, 160 fingers
     - rc
     - 183 s
   * - switch_max, 160 fingers
     - c
     - 5 s
   * - switch_ilpa, 90 fingers
     - rc
     - 22 s
   * - pair_max, mirror_max, pair_min and mirror_min together (pex)
     - rc, rc, c, c
     - 5 s

Cuts
----

Every corner, fault and row is kept. The cuts are these.

The sizing's transient check left ``make test``. ``make sizing`` now writes
its report into ``blocks/ilpa/sizing_report.txt`` beside ``start.ic`` and
``tank.txt``, all three with a digest of every file that it reads, and
``make test`` fails when the digest is stale (Injection-locked Class-E
stage: sizing, in its opening). The sizing's unit tests stay on short
decks. In a run of ``make test`` on six cores before the cut,
``tests/sizing.test.tcl`` took 541 s and the whole run 15 min and 42
core-minutes. ``make sizing`` by itself took 6 min 7 s and 33
core-minutes on eight cores then, and 6 min 56 s and 35.3 core-minutes
with the gate tank study's AC runs added. After the cut ``make test`` took 2 min 3 s on
eight cores with the extractions already built, and 149 s in the two-core
run. No figure moved: the committed start and tank values are the same, with
the digest line added.

switch_max is extracted with its wiring capacitance only, and the gate
admittance test of review finding R3 runs on switch_ilpa, the stage's own
switch, which is extracted with its wiring resistance and which the sizing's
unit tests extract anyway (Layout primitives, section Switch). The test file took 203 s
before and 22 s after. Its figures moved from switch_max's 7.34 pF and
5.70 mS extracted against 7.23 pF and 3.94 mS for the schematic to
switch_ilpa's 2.044 pF and 0.796 mS against 2.093 pF and 0.808 mS, within
10 % and 2 mS as before. The prims configuration's pex check took 197 s in
the eight-core CI run before the cut.

Three cuts were tried and not taken, because figures moved.

- Sharing one trim search and one locked run between the fft and drain
  benches. signoff runs every corner of every bench as a job of its own, in
  any order and several at once, so a bench could only take another's
  search by waiting on it.
- The search's free runs cut from 40 periods to 28, the shortest that its
  two windows allow. At ff_cold every code then measured some 20 MHz lower,
  because the oscillation is still growing, and the search chose code 0 at
  2400.2 MHz in place of code 1 at 2391.3 MHz. Pout at ff_cold moved from
  11.22 to 11.04 dBm, DE from 51.46 to 50.09 % and the upper lock edge from
  2851 to 2930 MHz (a signoff run of signoff/ilpa.toml with the cut, against
  the eight-core CI run of commit 011a921).
- 32 points a period in the locked runs and the lock steps, with the solver's
  largest step at a 32nd of a period and the waveform still on a grid of 64.
  The one-off comparison below, at every corner against the same CI run,
  was to keep the cut where Pout moved by under 0.05 dB, DE, PAE and DE
  agreement by under 0.2 points, the peaks by under 20 mV and the lock
  edges by under the bench's 10 MHz. DE moved by up to 0.77 points and the
  upper lock edge at ss_cold by 330 MHz, so every locked state and lock step
  stays at 64 points. The search already steps at 32.

.. list-table:: 32 points a period against 64, the figures that moved most
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pout_dbm
     - +0.016
     - +0.012
     - +0.089
     - +0.062
     - +0.006
   * - de_pct
     - +0.28
     - +0.09
     - +0.77
     - +0.74
     - +0.08
   * - pae_pct
     - +0.20
     - +0.07
     - +0.58
     - +0.47
     - +0.05
   * - de_error_pct
     - -0.07
     - -0.03
     - -0.12
     - -0.08
     - -0.03
   * - vd_peak_v
     - -0.027
     - -0.005
     - -0.007
     - +0.002
     - -0.007
   * - vdg_peak_v
     - -0.014
     - -0.002
     - +0.018
     - +0.022
     - -0.007
   * - zvs_pct
     - -0.61
     - -0.60
     - -1.30
     - -1.80
     - -0.30
   * - lock high_mhz (follow_high_mhz at tt and 125 C)
     - -10
     - -10
     - +330
     - -10
     - -10

No test repeats a simulation that signoff runs. The one piece of work that a
test repeated was switch_max's RC extraction, which the gate admittance test
no longer needs.

Budget for the parts still to come
----------------------------------

The rates come from the runs above. On one core the schematic of the stage
takes 6.3 ms a time step in the fft bench at tt (21,504 steps in 136 s),
which is 0.97 s for each simulated nanosecond at 64 points a period and
0.48 s at 32. The extracted switch_ilpa alone, driven at 2.4 GHz for 20 ns
at 64 points a period, took 10.9 s against 4.5 s for its schematic, so we
take the extracted block as twice as slow as its schematic until its own
netlist can be timed.

The run of a22db7e used 66.8 of the 90 core-minutes, and the one of
9ab1715 72.7. In the column of today's figures, those of the first run are
taken where its parts printed them, and the ilpa spec is the sum of its
single-threaded bench runs' spans in the second. The table gives what each
part needs at these rates once it is built, and the share of the 90 that
each can have. The needs add up to far more than 90, so every later part
must bring its own savings, and the ilpa benches too once they run on the
extracted block. The levers are those of the plan: a smaller switch, fewer
instances and shorter windows, never fewer corners or faults.

.. list-table::
   :header-rows: 1

   * - part
     - today (core-min)
     - need once built (core-min)
     - share (core-min)
   * - ``make test``
     - 2.4
     - 3 to 5
     - 4
   * - prims sign-off
     - 5.4
     - 8
     - 8
   * - ilpa spec, fft, drain, lock and freerun
     - 43.4
     - 87 on the extracted block
     - 32
   * - ilpa faults, their bench runs
     - about 16, 59.0 for the whole ilpa run less its spec
     - 32 on the extracted block
     - 18
   * - enable, 5 corners of a 0.24 us search at 32 points and 1.3 us at 64
     - none
     - 114 on the schematic, 228 extracted
     - 10
   * - enable_ldo, the same with two disables of 0.3 us
     - none
     - 163 on the schematic, 326 extracted
     - 12
   * - standby and standby_ldo, DC
     - none
     - under 1
     - 1
   * - the block's drc, lvs and RC extraction
     - none
     - about 3, from switch_ilpa's 22 s and the prims' checks
     - 3
   * - the block extracted again in each planted copy, 4 faults
     - none
     - about 2
     - 2

The shares ask the ilpa benches on the extracted block to be about 2.7
times cheaper than today's benches would be there, and the enable benches
20 to 27 times cheaper than the plan's windows would be on the extracted
block at today's rate. The
estimates for the block's layout checks and its extraction are scaled
from the primitives and have not been measured on a block.
