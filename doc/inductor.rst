Spiral inductor model
=====================

The PDK has no inductor model, so every inductor cell is simulated with our
own lumped model in ``models/inductor.lib``. It is a series L and R between
the two ports, with the capacitance of each end to the layer below. L comes
from a closed-form formula for octagonal spirals, R from one stated Q at
2.4 GHz unless the turns' own metal gives more, and the end capacitance from
Magic's own figures for TopMetal2. The model computes L and R from the
drawn geometry. The procs in ``lib/arlic/inductance.tcl`` (namespace
``arlic::inductor``) compute the same figures in Tcl for the netlists, the
tests and this note.

Model
-----

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports
     - parameters
   * - ``inductor2``
     - LA, LB, SUB
     - w, s, d, nr_r, turns, cs
   * - ``arlic_inductor``
     - LA, LB, SUB
     - l (H), r (ohm), cs (F, each end)

The cells' netlists name the spiral ``inductor2``, as the kit's LVS deck
does, so that the deck's extraction of the drawn spiral is compared with it.
The deck measures w, s and d on the layout and counts the pieces of
TopMetal2 as turns. Our spiral is drawn in one piece, so the deck reads
nr_r = 1 and takes d as the outer diameter across flats less two widths.
The netlists therefore give nr_r = 1 and that d, and carry our turn count in
``turns``, which the deck does not compare. From w, s, d and turns the
subcircuit finds the inner and outer diameters, L by the modified Wheeler
formula and R as below, and hands them to ``arlic_inductor``: L from LA to
an inner node, R from there to LB, and one capacitor of cs from each of LA
and LB to SUB. For example, the DC-feed geometry below is written as

::

    XL1 LA LB VSS inductor2 w=8u s=2u d=235u nr_r=1 turns=5 cs=71.73f

An l on the instance would be compared by the deck and fail LVS, which is
one more reason for the model to find L itself. Note that ngspice takes the
defaults without a warning when an instance leaves a parameter out, and
passes over parameters that the subcircuit does not have. The LVS check
holds w, s and d to the layout, and the test ``inductor_model_instance_*``
reads turns and cs back from the netlists of inductor_min and inductor_max.

Inductance
----------

We use the two expressions of Mohan et al., "Simple accurate expressions for
planar spiral inductances" (IEEE JSSC, 1999), with n the number of turns,
d_avg = (d_out + d_in) / 2 and the fill ratio rho = (d_out - d_in) / (d_out +
d_in).

::

    modified Wheeler  L = K1 mu0 n^2 d_avg / (1 + K2 rho)
                      K1 = 2.25, K2 = 3.55
    current sheet     L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)
                      c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19

Both diameters are taken across flats, from one side of the octagon to the
side parallel to it. The inner diameter is the ``inner_diameter`` key, and
d_out = d_in + 2 n w + 2 (n - 1) s. Across flats is the convention that the
coefficients follow. For the square the paper's d is the side, and c1 of
each polygon is close to its perimeter over pi d when d is taken across
flats (1.27 for the square, 1.10 for the hexagon and 1.06 for the octagon,
against 1.27, 1.09 and 1.07). Across corners would give 0.90, 0.95 and
0.97. Taking d across corners would raise L by 1 / cos(22.5 deg), or 8.2 %.

``inductance_h`` gives the modified Wheeler figure, which the model uses,
and ``inductance_sheet_h`` gives the current-sheet figure as a check. The
feed is the geometry we propose for the transmitter's 7.8 nH DC feed.

.. list-table::
   :header-rows: 1

   * - cell
     - turns
     - w (um)
     - s (um)
     - d_in (um)
     - d_out (um)
     - L, Wheeler (nH)
     - L, current sheet (nH)
   * - inductor_min
     - 2
     - 2.0
     - 2.0
     - 18.11
     - 30.11
     - 0.1448
     - 0.1447
   * - inductor_max
     - 6
     - 8.0
     - 2.0
     - 250.0
     - 366.0
     - 18.790
     - 18.673
   * - feed
     - 5
     - 8.0
     - 2.0
     - 155.0
     - 251.0
     - 7.801
     - 7.783

The two formulas agree within 0.7 % on all three. The test holds inductor_max
to hand figures of 18.790 nH and 18.673 nH within 0.1 %, which catches a
factor of 2, swapped diameters (94.6 nH) and d across corners.

Resistance and the metal's Q
----------------------------

The turns are TopMetal2, with a sheet resistance of 7.5, 11 and 14.5 mohm/sq
at the low end, typical and high end, a temperature coefficient of 3800 ppm/K
(SG13G2 Process Specification, section 2.13) and a thickness of 3.0 um
(section 2.16). The wire is the centre line of the turns, eight sides of
2 a_k tan(22.5 deg) for turn k, whose centre line lies at the apothem a_k =
d_in / 2 + w / 2 + k (w + s). ``dc_ohm`` is the turns' own DC resistance at
27 C and typical sheet resistance.

At 2.4 GHz the current flows in a skin depth delta = sqrt(rho / (pi f mu0)),
with rho the sheet resistance times the thickness. We take the usual
effective thickness for spirals, delta (1 - exp(-t / delta)), which puts the
current under one face of the metal and stands in for its crowding towards
the inner edges of the inner turns. The metal-limited Q is 2 pi f L / R_ac,
with L from the Wheeler formula and R_ac = rho / t_eff times the number of
squares. ``metal_q`` computes it for a place in the sheet-resistance range
(rmetal -1, 0 or 1) and a temperature, and every Q figure in this note comes
from it.

.. list-table::
   :header-rows: 1

   * - cell
     - wire (um)
     - R_dc at 27 C (ohm)
     - metal Q, -40 C, rmetal -1
     - metal Q, 27 C, typical
     - metal Q, 125 C, rmetal 1
   * - inductor_min
     - 159.8
     - 0.879
     - 1.94
     - 1.24
     - 0.80
   * - inductor_max
     - 6123.7
     - 8.420
     - 26.3
     - 16.7
     - 10.9
   * - feed
     - 3363.4
     - 4.625
     - 19.87
     - 12.65
     - 8.20

The skin depth is 1.33 um at -40 C and the low end, 1.87 um typical at 27 C
and 2.51 um at 125 C and the high end, so the 3 um metal is between one and
two skin depths thick and the RF sheet resistance (14.1, 22.1 and
34.1 mohm/sq) is 1.7 to 2.5 times the DC one.

Stated Q
--------

The stated Q is 17. It is meant as the model's best, for TopMetal2 at
-40 C and the low end of its sheet resistance, and it must be no higher than
20 and no higher than the metal-limited Q of the feed at that corner, 19.87.
We take 13 % more resistance than the turns' metal for what that figure
leaves out:

- 3 % for the TopMetal1 underpass and the leads. About 65 um of TopMetal1
  at the spiral's width (15 mohm/sq at the low end, 3700 ppm/K and 2.0 um,
  sections 2.13 and 2.16) and 15 um of TopMetal2 lead add 0.19 ohm at 2.4 GHz
  to the turns' 5.92 ohm.
- 5 % for the shield and the substrate. With the shield, the end
  capacitances return through Metal1 strips of a few ohm each, but some of
  the field passes through the slots into the substrate, and the strips carry
  small eddy currents.
- 5 % for current crowding that the effective thickness does not cover,
  mainly at the corners of the octagon and at the transitions between turns.

That gives 19.87 / 1.13 = 17.6, which we round down to 17. The test
``inductor_model_stated_q_bound`` checks both limits against the figure in
``models/inductor.lib``.

A spiral with less metal than the feed can't reach 17, so the model's R is
the larger of 2 pi f L / 17 and 1.13 times the turns' own R at 2.4 GHz, both
at -40 C and the low end of the sheet resistance
(``arlic_inductor_allowance`` in the library, ``model_series_ohm`` in Tcl).
No geometry is simulated with a better Q than its metal allows. The default
cell (3 turns of 8 um at 2 um round 150 um, 2.9 nH) gets 12.5 this way, and
inductor_min 1.72.

The stated Q holds for shield = 1 only. Without the shield, each end's
capacitance reaches the tap ring through the substrate (about 50 ohm cm,
section 2.13). By hand, the substrate under the feed spreads to about
1 kohm (rho / 4a for a disc of the spiral's area), which with 64 fF at
2.4 GHz is a shunt of about 2 kohm at the driven end, a Q of about 17 on its
own. That alone roughly halves the inductor's Q, so every inductor at an RF
node of the transmitter should be drawn with the shield.

Note that this Q is well under the 15 of the second oscillator study once the
metal is at its usual temperature. With R following the metal as in the
table above, Q = 17 at the best corner is 10.8 at 27 C typical and 7.0 at
125 C and the high end (the ss_hot corner). The gate tank then loses about
1.4 times what the study assumed at tt and about twice at ss_hot, where the
study had about 1 dB of room at Q = 15 and barely oscillated. We have not
simulated it, but with twice the tank loss the stage is unlikely to start at
ss_hot with inductors drawn like the feed. The sizing code must be run with
this model, and the gate tank will need a wider or larger L_t, or more
negative conductance from the drain side, before the start-up margin of the
design review's case R4 holds. The feed's own DC
resistance also grows from 4.6 ohm at 27 C to 8.4 ohm at ss_hot, which drops
75 mV of VDDPA at the PA's 9 mA, about 0.8 dB of output power.

Until R follows temperature and corner, every corner simulates Q = 17,
which is more than the study's 15 and more than the metal gives at any
corner but the coldest. Results at tt and ss_hot are therefore optimistic
for now.

End capacitance
---------------

``end_capacitance_f`` gives the capacitance of each end to the layer below,
half of the turns' area term plus half of the fringe of the two edges that
face no other turn (the inside of the innermost turn and the outside of the
outermost). An edge that faces a neighbouring turn 2 to 10 um away is
counted as shielded by it. The figures are those of the nominal variant of
the extract section of the kit's Magic technology, in aF/um2 and aF/um:

::

    defaultoverlap     allm7 metal7 pwell well  3.233      area, shield = 0
    defaultsideoverlap allm7 metal7 pwell well  31.175     fringe, shield = 0
    defaultoverlap     allm7 metal7 allm1 metal1 3.716     area, shield = 1
    defaultsideoverlap allm7 metal7 allm1 metal1 32.318    fringe, shield = 1

With the shield, part of the area lies over the slots between Metal1 strips
and sees the substrate, so the Metal1 figure is the upper one.

.. list-table::
   :header-rows: 1

   * - cell
     - shield
     - area (um2)
     - free edges (um)
     - cs, each end (fF)
   * - inductor_min
     - 0
     - 319.6
     - 159.8
     - 3.01
   * - inductor_max
     - 1
     - 48990
     - 2041.2
     - 124.01
   * - feed
     - 1
     - 26907
     - 1345.4
     - 71.73

With LB grounded, the feed's 71.73 fF at LA lowers its Q at 2.4 GHz from 17 to
14.8, and inductor_max resonates with its own end capacitance near 3.3 GHz.

Magic's extraction of the drawn cells depends on how the cell is read, and
our figure lies between its two readings. Loaded from the .mag, inductor_max
extracts to 440 fF in all against our 248 fF, and inductor_min to 12.5 fF
against 6.0 fF. Read back from the GDS that Magic writes, which is what
signoff extracts, they give 183 fF and 2.9 fF. The first keeps the whole
fringe on every 45 degree edge. In trials on parallel strips and on
concentric rings, Magic shielded an orthogonal edge 2 um from the next one
down to about 8 % of its fringe, but coupled the rings only along their
orthogonal sides and kept the full fringe on the diagonal ones. The second
keeps almost no fringe on inductor_max, whose area term alone is 159 to 183
fF, and we have not found why. The figures are from Magic's ``extract all``
with the ``ngspice()`` style, on the cells as drawn when the model was
written.

Tests
-----

``tests/inductor_model.test.tcl`` holds the formulas to hand figures for
inductor_max (L by both formulas, wire length, DC resistance and end
capacitance for both shield values), checks the stated Q against its two
limits, and reads turns and cs back from the cells' netlists. It runs ngspice
(one thread, a folder of its own under ``build/tests/inductor_model``) on the
feed through an ``inductor2`` instance and on inductor_min and inductor_max
through their own netlists. Each run gives the DC resistance with 1 mA
through the model, and the impedance at 2.4 GHz with LB and SUB grounded,
less the admittance of the capacitance at LA. L must be within 2 % of the
Tcl Wheeler figure, and Q and R within 2 % of ``model_q`` and
``model_series_ohm``, so the library's expressions are checked against a
second implementation. A log with a garbled figure, a missing figure or an
ngspice error, a missing log and a model that ngspice refuses must all fail.
The figures below are from that test.

.. list-table::
   :header-rows: 1

   * - run
     - L (nH)
     - R (ohm)
     - Q
     - Q with the end capacitance
     - spiral's DC R at 27 C (ohm)
   * - feed
     - 7.8010
     - 6.920
     - 17.000
     - 14.83
     - 4.625
   * - inductor_min
     - 0.1448
     - 1.271
     - 1.717
     - 1.717
     - 0.879
   * - inductor_max
     - 18.789
     - 16.67
     - 17.00
     - 7.96
     - 8.420

The model's DC resistance equals its R in every run.

Not modelled yet
----------------

- Temperature and corner. R is fixed at its 2.4 GHz value for Q = 17. When
  it follows the metal, it should scale as the RF sheet resistance,
  rho / t_eff, and not as the DC sheet resistance, because of the skin
  effect. Scaled by the DC sheet resistance, Q = 17 would fall to 8.6 at 27 C
  typical and 4.8 at ss_hot instead of 10.8 and 7.0.
- The DC resistance. The model's DC resistance is its RF R (6.9 ohm for the
  feed), where the spiral's own is 4.6 ohm at 27 C typical, 2.3 ohm at -40 C
  and the low end, and 8.4 ohm at ss_hot. The DC path will be split off.
- The capacitance between turns and between the underpass and the turns it
  crosses, which joins LA to LB, and the self-resonance that it sets.
- Substrate loss without the shield, as estimated above.
