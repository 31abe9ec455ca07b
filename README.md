# ARLIC

ARLIC is a library of layout primitives for the thick-oxide 3.3 V devices of
IHP SG13G2, written in Magic Tcl. We are proving it on a 2.4 GHz
injection-locked Class-E transmitter stage for a duty-cycled sensor-node
radio, together with its supply regulator and enable sequencer. It is meant
for radio designers who tape out on a shuttle and care about enable-to-power
time and standby current as much as about efficiency.

Each primitive is a Tcl namespace under `lib/arlic` with a `defaults`, a
`check`, a `draw` and a `netlist` proc that all take the same parameter dict.
The generators paint their own geometry and call no device generator, PCell
or cell of the kit. A key that is missing, unknown, garbled or out of range
stops the build with a message that names the key and its range.

| primitive | parameters | built |
|---|---|---|
| switch | type (n or p), fingers, finger_width, length, strap_current_ma | yes |
| guard_ptap | inner_width, inner_height, ring_width | yes |
| cmim_array | rows, columns, unit_size, spacing | yes |
| rppd | segments, width, length | yes |
| guard_ntap | inner_width, inner_height, ring_width | yes |
| inductor | turns, width, spacing, inner_diameter, shield, tm1_shunt (0 when left out) | yes |
| pair | type, fingers, finger_width, length, dummies | yes |
| mirror | type, ratio, unit_fingers, finger_width, length, density_ua_um | yes |

The parameter dicts of the signed-off cells are in `prims/*.params`, and
their schematics, written from the dict by `scripts/write_schematic.tcl`
apart from the layout, are in `prims/*.spice`. The inductor cells also
carry their extracted netlists there (`prims/*.ext.spice`), because Magic
can't extract a spiral; the model they use is `models/inductor.lib`
(Spiral inductor model).
Besides a smallest and a largest cell of each primitive, `switch_ilpa` is
the transmitter stage's own power switch, 90 fingers of 10 um at
L = 0.45 um, whose extraction gives the stage's sizing its drain
capacitance.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the kit's `ihp-sg13g2.tech` | drawing every layout and writing GDS |
| ngspice 45, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` | benches and the project's simulation tests |
| KLayout and its Python module (`klayout.db`) | the kit's DRC deck, our own guard-ring check `rules/guard.py` and latch-up check `rules/latchup.py` |
| netgen | layout against schematic |
| Tcl 8.6 (`tclsh`) and GNU make | the build and the test runner |
| Python 3 with numpy | the second FFT that the fft bench's test compares with |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |

Magic, ngspice, netgen, KLayout, the kit under `PDK_ROOT` and `signoff` come
with the machine image, since no package registry that we reach serves them.
`.ci/run` installs the Debian and PyPI packages it needs and stops with a
message when one of the image's tools is missing.

## Use

On a fresh machine, from the repository root:

    make test   # our own tests; the last line reads "N passed, N failed"
    make        # layouts and netlists into build/, then signoff run on each configuration

`make` stops at once with a message when `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech`
is missing. `make layout` draws only the layouts, `make guard` runs
our guard-ring and shield check `rules/guard.py` on the drawn cells, and
`make latchup` runs our tie-reach check `rules/latchup.py` (LU.a and LU.b)
on them.
`make sizing` runs the sizing of the transmitter stage,
`blocks/ilpa/sizing.tcl` with its parameters in `blocks/ilpa/ilpa.params`,
at every corner of `signoff/ilpa.limits.toml` (Injection-locked Class-E
stage: sizing, sections Hand figures at every corner, The preamplifier,
The transient check and The gate tank's loss and G1): the hand figures, a
bench of the preamplifier alone, short transient runs of the whole stage
with the preamplifier as devices, and AC runs of the block that take the
gate tank's loss apart element by element. Its report,
`blocks/ilpa/sizing_report.txt`, ends with a MISS line for each target
that the design does not meet yet. Its ngspice runs go in parallel, one a
core; `ARLIC_WORKERS` sets how many. It also writes
`blocks/ilpa/benches/start.ic`, the .ic values from which the fft, drain
and lock benches start at each corner, and `blocks/ilpa/benches/tank.txt`,
the tank and injection at each corner's code that the lock bench puts into
eq. (4). These three files are committed with a digest of every file that
the sizing reads, and `make test` fails when the digest is stale, so a
change to the sizing's inputs needs `make sizing` before it is committed.
`make schematic-ilpa` writes the stage's schematic `blocks/ilpa/ilpa.spice`
from the sizing. `make mismatch` runs the mirror and pair benches of
`signoff/prims.toml` as a Monte Carlo of 100 fixed-seed samples with the
kit's mismatch models, outside CI (Layout primitives, section Figures,
gives the sigmas).

What is not met yet is listed, with its reason, in `signoff/pending`, which
CI prints. The specification tables in `signoff/*.limits.toml` are locked
copies and are never edited here.
