Spiral inductor model
=====================

The PDK has no inductor model, so every inductor cell is simulated with our
own lumped model in ``models/inductor.lib``. Between the two ports it holds
the spiral's L with a loss network whose resistance is the spiral's own at
DC and that of a stated Q at 2.4 GHz, and each end has its capacitance to
the layer below. L comes from a closed-form formula for octagonal spirals
and the end capacitance from Magic's own figures for TopMetal2. Both
resistances follow the temperature and the corner's TopMetal2 sheet
resistance. The model computes all of this from the drawn geometry. The
procs in ``lib/arlic/inductance.tcl`` (namespace ``arlic::inductor``)
compute the same figures in Tcl for the netlists, the tests and this note.

Model
-----

.. list-table::
   :header-rows: 1

   * - subcircuit
     - ports
     - parameters
     - set by the deck
   * - ``inductor2``
     - LA, LB, SUB
     - w, s, d, nr_r, turns, cs, tm1_shunt
     - rmetal, temperature

The cells' netlists name the spiral ``inductor2``, as the kit's LVS deck
does, so that the deck's extraction of the drawn spiral is compared with it.
The deck measures w, s and d on the layout and counts the pieces of
TopMetal2 as turns. Our spiral is drawn in one piece, so the deck reads
nr_r = 1 and takes d as the outer diameter across flats less two widths.
The netlists therefore give nr_r = 1 and that d, and carry our turn count in
``turns``, which the deck does not compare. A spiral drawn with the
TopMetal1 shunt carries ``tm1_shunt=1``, which the deck does not compare
either, and with the default of 0 the library evaluates the unshunted
spiral's expressions as before. From w, s, d and turns the
subcircuit finds the inner and outer diameters, L by the modified Wheeler
formula and the two resistances as below. Between LA and LB it places R_dc
in series with L_p, which has R_p across it, and one capacitor of cs from
each of LA and LB to SUB. For example, the DC-feed geometry below is written
as

::

    XL1 LA LB VSS inductor2 w=8u s=2u d=235u nr_r=1 turns=5 cs=71.73f

An l on the instance would be compared by the deck and fail LVS, which is
one more reason for the model to find L itself. Note that ngspice takes the
defaults without a warning when an instance leaves a parameter out, and
passes over parameters that the subcircuit does not have. The LVS check
holds w, s and d to the layout, and the test ``inductor_model_instance_*``
reads turns and cs back from the netlists of inductor_min and inductor_max.

The deck must set rmetal, the place in the TopMetal2 sheet-resistance range,
with ``.param rmetal = -1``, ``0`` or ``1`` for the low end, typical and high
end. signoff does this at every ilpa corner. The library leaves rmetal
undefined, so a deck that forgets it stops in ngspice with ``Undefined
parameter [rmetal]`` and the runner in ``scripts/spice.tcl`` fails. A value
in between is interpolated, at 11 + 3.5 rmetal mohm/sq at 27 C. signoff
writes rmetal before the model's include and again at the end of the deck,
and ngspice takes the last one. A deck that includes the model but has no
inductor needs no rmetal, which matters because signoff includes the model
in every prims run and the prims corners set none.

The temperature is the deck's own (``.temp``), but the model does not read
it through ``temper``. ngspice turns every element whose value depends on
``temper`` into a B-source and evaluates its whole expression at every time
step, which made the stage's transient runs about a third slower. Instead
the library works out R_dc, L_p and R_p (section DC and RF split) at -40, 27
and 125 C, the corner temperatures of the specification, and gives each
element its value at 27 C with the tc1 and tc2 of the quadratic through the
three points. ngspice applies these about its nominal temperature, which is
27 C because the kit's ``.spiceinit`` leaves tnom unset. Every element is
therefore exact at the three corners and a quadratic between them. The
unshunted spiral's R_dc is linear in temperature and so exact throughout.
At 60 C the shunted gate tank at typical sheet resistance has R at 2.4 GHz
0.22 % above the exact figure, the reactance 0.002 % below and R_dc
0.00014 % above (test ``inductor_model_warm_tank``). inductor_shunt_min is
the exception, because its R_x reaches X / 2 between the corners and the
quadratic can't follow that bend, so its R_dc at 60 C is up to 3.3 % off
(ngspice, both forms of the library at rmetal -1, 0 and 1). The
sizing's driven run at tt (``driven5``, three runs at a time) took 42 and
45 s with ``temper`` and 34 and 32 s with the quadratic. The test
``inductor_model_no_b_source`` holds the expanded listing free of B-sources.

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
feed is the 7.8 nH DC feed of the stage's earlier network. The stage no
longer draws it, but the tests keep it as their reference geometry.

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
d_in / 2 + w / 2 + k (w + s). ``dc_ohm`` gives the turns' own DC resistance,
by default at 27 C and typical sheet resistance.

At 2.4 GHz the current flows in a skin depth delta = sqrt(rho / (pi f mu0)),
with rho the sheet resistance times the thickness. We take the usual
effective thickness for spirals, delta (1 - exp(-t / delta)), which puts the
current under one face of the metal and stands in for its crowding towards
the inner edges of the inner turns. The metal-limited Q is 2 pi f L / R_ac,
with L from the Wheeler formula and R_ac = rho / t_eff times the number of
squares. ``metal_q`` computes it for a place in the sheet-resistance range
(rmetal from -1 to 1) and a temperature.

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

The stated Q is 17 (``arlic_inductor_q`` in the library). It is the model's
best, for TopMetal2 at -40 C and the low end of its sheet resistance, and it
may not exceed 20. At that corner the model's R is the larger of
2 pi f L / 17 and the allowance a times the turns' own R at 2.4 GHz, so a
spiral whose metal supports less than 17 is simulated at its own figure,
and no spiral with a better Q than its metal supports. The allowance adds to the
turns' metal what that figure leaves out.

- The TopMetal1 underpass and the TopMetal2 lead, for each geometry. The
  underpass runs at the spiral's width from the centre of the via at the
  inner end across all turns and on to the port, turns (w + s) + w / 2 +
  15 um. The lead runs from the centre of the outer turn to the port,
  w / 2 + 15 um. The 15 um is the run that the generator draws past the
  spiral's outer edge, through the marker margin, the ring clearance and
  the ring, and the leads' overhang (``lead_um``). TopMetal1 has 15 mohm/sq
  at the low end, 3700 ppm/K and a thickness of 2.0 um (SG13G2 Process
  Specification, sections 2.13 and 2.16). At -40 C its skin depth is
  1.54 um and its sheet resistance at 2.4 GHz is 20.13 mohm/sq, against
  14.08 mohm/sq for TopMetal2. ``leads_ohm`` gives the two together.
- 5 % for the shield and the substrate (``arlic_inductor_substrate``). With
  the shield, the end capacitances return through Metal1 strips of a few
  ohm each, but some of the field passes through the slots into the
  substrate, and the strips carry small eddy currents.
- 5 % for current crowding that the effective thickness does not cover,
  mainly at the corners of the octagon and at the transitions between turns
  (``arlic_inductor_crowding``).

::

    a = 1 + R_leads / R_ac(-40 C, rmetal -1) + 0.05 + 0.05

The library computes a from the instance's w, s and turns, and
``allowance`` does the same in Tcl. The supported Q is the metal Q over a
(``supported_q``). The table gives the stage's spirals, all at 2 um
spacing with the shield, of 15 um except the preamplifier's two of 5 um,
and the tank at both ends of its range and at the 87 um of
``blocks/ilpa/ilpa.params``. The figures were computed by
``supported_q`` and the procs that it calls, and test
``inductor_model_ilpa_spirals`` prints them for the spirals of that file,
with the model's Q from an ngspice run of each.

.. list-table::
   :header-rows: 1

   * - spiral
     - turns
     - d_in (um)
     - L (nH)
     - wire (um)
     - metal Q, -40 C, rmetal -1
     - underpass and lead
     - allowance
     - supported Q
     - model's Q
   * - feed
     - 3
     - 120
     - 2.119
     - 1680.1
     - 20.26
     - 7.6 %
     - 1.176
     - 17.23
     - 17.00
   * - tank
     - 3
     - 80
     - 1.398
     - 1282.4
     - 17.51
     - 10.0 %
     - 1.200
     - 14.60
     - 14.60
   * - tank
     - 3
     - 87
     - 1.519
     - 1352.0
     - 18.04
     - 9.4 %
     - 1.194
     - 15.10
     - 15.10
   * - tank
     - 3
     - 100
     - 1.749
     - 1481.2
     - 18.97
     - 8.6 %
     - 1.186
     - 15.99
     - 15.99
   * - series
     - 3
     - 125
     - 2.214
     - 1729.8
     - 20.56
     - 7.4 %
     - 1.174
     - 17.52
     - 17.00
   * - trap
     - 4
     - 98
     - 3.055
     - 2173.8
     - 22.57
     - 7.0 %
     - 1.170
     - 19.29
     - 17.00
   * - preamplifier input
     - 6
     - 130
     - 9.428
     - 3380.0
     - 14.94
     - 3.0 %
     - 1.130
     - 13.21
     - 13.21
   * - preamplifier interstage
     - 6
     - 175
     - 13.180
     - 4274.7
     - 16.51
     - 2.4 %
     - 1.124
     - 14.69
     - 14.69

The earlier justification took 3 % for the underpass and leads of the
7.8 nH feed, whose 420 squares of turns make them small (3.5 % as computed
now, allowance 1.135, supported Q 17.5). The stage's spirals are wide and
short, with 85 to 145 squares, so their underpass and lead are 7 % to 10 %
of the turns' resistance. A fixed allowance of 1.13 would have given the
tank at 90 um 16.2, where its metal supports 15.3 (L_t's diameter before
the preamplifier was built).

The stage's tank and the preamplifier's two spirals support less than 17
and are simulated at their own supported Q. The feed, the series spiral and the trap support more and are
held to the stated 17. The earlier rule, the supported Q rounded down,
gives 17 for the feed and the series spiral and 19 for the trap. We keep 17. A higher stated Q would
rest on the trap alone, and the allowance's 10 % for the shield, the
substrate and crowding is an estimate, where only the underpass share is
computed. At 17 the trap is simulated with 13.5 % more loss than its metal
supports at the best corner, on the safe side. The test
``inductor_model_stated_q_bound`` holds the stated Q to 20 and to the 7.8 nH
feed's metal Q, and ``inductor_model_ilpa_spirals`` holds every spiral of
``blocks/ilpa/ilpa.params`` to its supported Q.

Of the signed-off cells, inductor_max (supported Q 23.4) is held to 17. The
default cell (3 turns of 8 um at 2 um round 150 um, 2.9 nH) gets 12.2 at the
best corner, and inductor_min 1.37, whose narrow underpass and lead add
31 % to its turns.

A spiral with the TopMetal1 shunt has a stated Q of its own, 20 (section
TopMetal1 shunt below).

The stated Q holds for shield = 1 only. Without the shield, each end's
capacitance reaches the tap ring through the substrate (about 50 ohm cm,
section 2.13). By hand, the substrate under the feed spreads to about
1 kohm (rho / 4a for a disc of the spiral's area), which with 64 fF at
2.4 GHz is a shunt of about 2 kohm at the driven end, a Q of about 17 on its
own. That alone roughly halves the inductor's Q, so every inductor at an RF
node of the transmitter should be drawn with the shield.

Resistance at the corners
-------------------------

The model's R at 2.4 GHz is set at the best corner and scaled from there as
the metal's own RF resistance. The DC resistance is the spiral's own.

::

    R_best = max(2 pi f L / 17, a R_ac(-40 C, rmetal -1))
    R_rf   = R_best R_ac(T, rmetal) / R_ac(-40 C, rmetal -1)
    R_dc   = RSTM2(rmetal) (1 + 3800e-6 (T - 27)) wire / w
    RSTM2  = 11 + 3.5 rmetal mohm/sq

``model_series_ohm``, ``model_q`` and ``model_dc_ohm`` give these figures in
Tcl for a given rmetal and temperature (C). Every other corner has more
loss, so the stated Q is the model's highest and no corner simulates a
better inductor. We keep the skin-depth law at every corner, because the
stated Q itself was derived from it. From the best corner to 125 C and
rmetal 1 it raises R 2.42 times, where the DC sheet resistance rises 3.56
times. Applying the DC factor in full would be the linear bound, with Q = 4.78
at ss_hot in place of 7.02 (test ``inductor_model_hot_hand``).

The table gives the feed at the five ilpa corners, from the ngspice runs of
the test cases ``inductor_model_feed_*``.

.. list-table::
   :header-rows: 1

   * - corner
     - T (C)
     - rmetal
     - R at 2.4 GHz (ohm)
     - Q
     - Q with the end capacitance
     - R_dc (ohm)
   * - tt
     - 27
     - 0
     - 10.866
     - 10.83
     - 9.44
     - 4.625
   * - ss_hot, ff_hot
     - 125
     - 1
     - 16.758
     - 7.02
     - 6.11
     - 8.366
   * - ss_cold, ff_cold
     - -40
     - -1
     - 6.920
     - 17.00
     - 14.83
     - 2.350

At ss_hot the PA's 9 mA drops 75.3 mV across the feed's DC resistance, 8.4 %
of the 0.9 V supply and about 0.8 dB of output power. At the RF R it would
drop 150.8 mV, or 16.8 % (test ``inductor_model_dc_rf_split``).

Note that these Q figures are well under the 15 of the second oscillator
study. The gate tank loses about 1.4 times what the study assumed at tt and
about twice at ss_hot, where the study had about 1 dB of room at Q = 15 and
barely oscillated. We have not simulated it, but with twice the tank loss
the stage is unlikely to start at ss_hot with inductors drawn like the feed.
The sizing code must be run with this model, and the gate tank will need a
wider or larger L_t, or more negative conductance from the drain side,
before the start-up margin of the design review's case R4 holds.

DC and RF split
---------------

One network gives both resistances. R_dc is in series with L_p, and R_p is
across L_p. At DC L_p is a short and the model's resistance is R_dc. At
2.4 GHz, with X = 2 pi f L and R_x = R_rf - R_dc, the parallel pair is
sized to be exactly R_x + jX.

::

    R_p = (R_x^2 + X^2) / R_x
    L_p = (R_x^2 + X^2) / (2 pi f X)

The real part at 2.4 GHz is then R_rf and the reactance 2 pi f L. The
network is made of plain resistors and an inductor, so op, AC and transient
runs all see it. For the 7.8 nH feed at tt, R_p is 2224 ohm and L_p
7.823 nH. ``model_network`` gives the three elements in Tcl. An earlier form
kept the full L across R_p and put back the lost reactance with a series
inductor of a few pH. That inductor stalled ngspice's time step in the
stage's transient runs at the cold corners, where it was smallest.

We keep R_x at most X / 2. Any spiral whose Q at the corner is 2 or more
meets this, because R_x is less than R_rf. Where a geometry can't, R_x
takes X / 2 and the rest stays in series, so R_rf still holds but the DC
resistance is higher than the spiral's own. Of our cells only inductor_min
is affected, wherever R_x is above its X / 2 of 1.09 ohm. At ss_hot its DC
resistance is 2.76 ohm against the spiral's 1.59 ohm.

The network matches the metal at 2.4 GHz only. Below it the loss falls
towards R_dc. Above it the loss of the parallel form rises as f^2 while X is
well under R_p, faster than the metal's sqrt(f). At the second harmonic the
f^2 law gives about four times the 2.4 GHz loss above R_dc, where the metal
gives at most 1.4 times, so harmonic loss is overstated. The inductance well
below 2.4 GHz is L_p, 0.3 % above L for the 7.8 nH feed at tt and 1.25 L
for inductor_min at ss_hot.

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
14.8 at -40 C and rmetal -1, and from 7.0 to 6.1 at ss_hot. inductor_max
resonates with its own end capacitance near 3.3 GHz.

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

TopMetal1 shunt
---------------

With ``tm1_shunt 1`` the generator draws TopMetal1 under the TopMetal2
turns and joins the two with TopVia2, so that the turns have the two metals
in parallel. A dict may leave the key out, and 0, the default, draws and
writes exactly what a dict without it does.

The TopMetal1 follows every piece of the turns. It must keep TM1.b
(1.64 um, SG13G2 Layout Rules, section 5.22) from the underpass, so it
breaks across the bottom runs of turns 1 to turns - 1, which the underpass
crosses, for the underpass's width and 1.64 um on either side. At the inner
end it joins the underpass, which is the same node. The last bottom run
ends one spacing left of the underpass, and the outer lead stays on
TopMetal2 alone. Where a break falls within 2.32 um of the outer corner of
the diagonal beside it, a square end across the run would leave a wedge of
TopMetal1 narrower than TM1.a (1.64 um), so the TopMetal1 ends across the
diagonal at right angles instead. The shunt's diagonal width is rounded
down to 10 nm so that this end lies on the grid. TopVia2 arrays (section
5.24) run along each orthogonal run and, as squares placed corner to
corner, along the inner edge of each diagonal that is wide enough for a
square of 1.9 um, which takes a width of 2.69 um. Magic centres the cuts in
each array, and two arrays that touched along an edge could bring cuts
1.0 um apart, under TV2.b (1.06 um), so the arrays are kept 0.1 um apart.
The density rules TM1.c and TM1.d hold for the whole chip and are not
checked on the cells.

The kit's LVS deck measures w, s and d on TopMetal2 alone, so it can't tell
a shunted spiral from an unshunted one. The instance carries
``tm1_shunt=1`` and the GDS label ``tm1_shunt=1``, and the test
``inductor_drawn_shunt_*`` checks the built cells instead. A tm1_shunt of 2,
yes or nothing must fail with a message that names the key. TopMetal1 lies
under 99.5 % of inductor_shunt_max's TopMetal2 in 6 pieces with 7348
TopVia2 cuts, and under 88.7 % of inductor_shunt_min's in 2 pieces with 25
cuts, where the lead and the ends at the break take a larger share. In
inductor_max and inductor_min there is no TopMetal1 off the underpass.

TopMetal1 has 15, 18 and 21 mohm/sq at the low end, typical and high end,
3700 ppm/K (SG13G2 Process Specification, section 2.13) and a thickness of
2.0 um (section 2.16). The deck's rmetal sets the place in both ranges.
Each layer carries its current in its own skin depth, as in the turns and
the underpass above, and the two sheets at 2.4 GHz are taken in parallel.
The table gives the sheet resistances in mohm/sq, as computed by
``sheet_ohm``, ``tm1_sheet_ohm``, ``ac_sheet_ohm`` and
``tm1_ac_sheet_ohm``.

.. list-table::
   :header-rows: 1

   * - T (C)
     - rmetal
     - TopMetal2, DC
     - TopMetal2, 2.4 GHz
     - TopMetal1, DC
     - TopMetal1, 2.4 GHz
     - TopMetal1 skin depth (um)
     - the two at 2.4 GHz
   * - -40
     - -1
     - 5.59
     - 14.08
     - 11.28
     - 20.13
     - 1.54
     - 8.29
   * - 27
     - 0
     - 11.00
     - 22.11
     - 18.00
     - 28.79
     - 1.95
     - 12.51
   * - 125
     - 1
     - 19.90
     - 34.11
     - 28.62
     - 41.82
     - 2.46
     - 18.79

The breaks leave (turns - 1) (w + 3.28 um) of the centre line on TopMetal2
alone, and the model takes the rest as shunted.

::

    gap    = (turns - 1) (w + 2 x 1.64 um)
    R_ac   = (R_pair (wire - gap) + R_TM2 gap) / w
    R_pair = R_TM2 R_TM1 / (R_TM2 + R_TM1)

with each sheet at 2.4 GHz, and R_dc the same with the DC sheets. The
underpass and lead are as before. Of the allowance, the 5 % for crowding
stays a share of the turns' metal, but the shield and substrate lose as
much under a shunted spiral as under TopMetal2 alone, so their 5 % is taken
of the unshunted turns. For the gate tank that is 8.3 % of the shunted
turns.

The stated Q of a shunted spiral is 20 (``arlic_inductor_q_shunt``), the
limit. The unshunted 17 rests on the 7.8 nH feed, and the shunt raises the
feed's metal Q at -40 C and rmetal -1 from 19.87 to 33.46, 1.684 times,
which would scale 17 to 28.6. The shunted feed's own supported Q, with its
allowance of 1.193, is 28.0. Both are well above 20. The shield's loss
grows with the square of the end capacitance, which the shunt raises about
1.7 times, and with three times the shield and substrate term the shunted
feed still supports 24.6 and the gate tank 20.6. These figures are from
test ``inductor_model_shunt_stated_q``.

The gate tank, 3 turns of 15 um at 2 um round 87 um with the shield, at
tt (27 C, typical sheet resistance) and at the best corner:

.. list-table::
   :header-rows: 1

   * - gate tank
     - L (nH)
     - R_dc at tt (ohm)
     - R at 2.4 GHz, tt (ohm)
     - Q, tt
     - Q, -40 C, rmetal -1
     - cs, each end (fF)
   * - without the shunt
     - 1.5185
     - 0.9915
     - 2.3805
     - 9.62
     - 15.10
     - 52.24
   * - with the shunt
     - 1.5185
     - 0.6256
     - 1.7313
     - 13.23
     - 20.00
     - 90.87

The shunted figures are from the ngspice runs of tests
``inductor_model_shunt_tank_tt`` and ``inductor_model_shunt_tank_best``,
and the unshunted ones from the procs, which that test prints, and from
``inductor_model_ilpa_spirals``. The shunted tank supports 23.3 at the best
corner and is held to 20 there. At tt its Q is 13.23, where the
skin-depth law scales the pair's RF sheet by 1.51 against 1.57 for
TopMetal2 alone. With the end capacitance at LA, ngspice gives 12.81.

TopMetal1 lies nearer the shield, so each end's capacitance grows.
``end_capacitance_f`` takes the area and the free edges of a shunted spiral
at Magic's nominal TopMetal1 figures for the covered share of the centre
line and at TopMetal2's for the breaks.

::

    defaultoverlap     allm6 metal6 pwell well  5.649      area, shield = 0
    defaultsideoverlap allm6 metal6 pwell well  37.383     fringe, shield = 0
    defaultoverlap     allm6 metal6 allm1 metal1 7.304     area, shield = 1
    defaultsideoverlap allm6 metal6 allm1 metal1 39.678    fringe, shield = 1

The process specification gives no TopMetal1 capacitance to Metal1 or to
the substrate, but its stack agrees with these. CATOPMET1 (42.5 aF/um2
across the 0.85 um to Metal5) and CATOPMET2 (13 aF/um2 across the 2.8 um to
TopMetal1) both give a relative permittivity of 4.1 (section 2.17). Across
the 4.97 um from TopMetal1 down to Metal1 (section 2.16) that is
7.3 aF/um2, and across the 6.43 um to the substrate under the field oxide
5.6 aF/um2. The gate tank's cs rises from 52.24 to 90.87 fF
(``inductor_model_shunt_end_capacitance``), and inductor_shunt_max's from
124.0 to 218.5 fF, which with its 18.8 nH resonates near 2.48 GHz by hand.
Its Q with the end capacitance at LA is 0.48 at ss_hot
(``inductor_model_impedance_inductor_shunt_max``), so the shunt suits the
small spirals of the stage and not the largest cells of the range.

In a run of ``signoff run signoff/prims.toml`` inductor_shunt_min and
inductor_shunt_max passed drc, lvs and pex. Their extracted netlists hold
7.72 fF and 437 fF of wiring capacitance, the two end capacitances.

Tests
-----

``tests/inductor_model.test.tcl`` holds the formulas to hand figures for
inductor_max (L by both formulas, wire length, DC resistance and end
capacitance for both shield values), checks the stated Q against its two
limits, and reads turns and cs back from the cells' netlists. It holds the
underpass and lead of the stage's feed to a hand figure of 0.11976 ohm, its
allowance to 1.18070 and its supported Q to 16.629, each within 0.5 %,
which catches a factor of 2 on the share (1.261) and the underpass left out
(1.114). The model's lead must be the 15 um that the generator draws. A
spiral without its spacing, a garbled width and a library without one of
the allowance's terms must fail.

``inductor_model_ilpa_spirals`` reads every top-level value of
``blocks/ilpa/ilpa.params`` that holds turns or inner_diameter, which must
be a whole inductor dict, and runs each spiral in ngspice at -40 C and
rmetal -1. The stated Q must be no higher than 20, and no spiral's Q, from
the procs or from ngspice, may exceed its metal Q over its allowance. A
missing file, a file that is no Tcl dict, one without spirals, a garbled
spiral and a spiral without its spacing must fail, as must a Q just past
its supported figure, a stated Q of 20.01 and a garbled Q. It runs ngspice
(one thread, a folder of its own under ``build/tests/inductor_model``) on the
feed through an ``inductor2`` instance at -40, 27 and 125 C with rmetal -1, 0
and 1, which covers the five ilpa corners, and on inductor_min,
inductor_max, inductor_shunt_min and inductor_shunt_max through their own
netlists at ss_hot and at -40 C and rmetal -1. The decks set rmetal and
the temperature as signoff does. Each run gives the DC resistance with 1 mA
through the model and the impedance at 2.4 GHz with SUB grounded and LB
grounded through a 0 V source, which senses the series branch alone. The
feed also gets a transient run with 1 mA at 2.4 GHz, where R is the mean
power over the mean square current from 40 to 60 ns.

Each run must give L within 2 % of the Tcl Wheeler figure and Q within 2 %
of ``model_q``. R at 2.4 GHz, R from the transient run and the DC resistance
must be within 1 % of ``model_series_ohm`` and ``model_dc_ohm``, so the
library's expressions are checked against a second implementation. The
feed's R at 125 C and rmetal 1 is held to a hand figure of 16.758 ohm within
0.1 %, which catches a factor of 2, a swapped sign of the temperature term
(9.53 ohm) and a swapped sense of rmetal (10.37 ohm). No run may give a Q
above the stated one, and the feed must give it within 2 % at -40 C and
rmetal -1. The procs are held to the same bound from -40 to 125 C and rmetal
-1 to 1 for the feed, the default cell, inductor_min and inductor_max, and
for each of them with the shunt to the shunted stated Q. At ss_hot the
feed's DC resistance is held to the sheet resistance times its 420.4
squares, and its RF R to the stated Q's figure scaled by the skin-depth law,
both within 1 %.

For the shunt, the gate tank's DC resistance and its R at 2.4 GHz at tt
are held to hand figures of 0.62556 and 1.73128 ohm within 0.1 %, which
catches a factor of 2 and a shunt that is ignored (0.99146 and
2.38062 ohm), both from the procs and from ngspice, and its end
capacitance to 90.870 fF. The model's break must be the generator's 1.64 um,
and the shunted stated Q no higher than 20, than 17 scaled by the feed's
metal Q with and without the shunt, or than the shunted feed's supported Q.

A deck without rmetal must fail with rmetal named in its log, a deck with
the model and no inductor must run without it, and a deck with rmetal -1
before the include and 1 at the end must give the figures of rmetal 1. A log
with a garbled figure, a missing figure or an ngspice error, a missing log
and a model that ngspice refuses must all fail. The figures below are from
that test at ss_hot (125 C, rmetal 1).

.. list-table::
   :header-rows: 1

   * - run
     - L (nH)
     - R (ohm)
     - Q
     - Q with the end capacitance
     - model's DC R (ohm)
     - spiral's own DC R (ohm)
   * - feed
     - 7.8010
     - 16.758
     - 7.020
     - 6.108
     - 8.366
     - 8.366
   * - inductor_min
     - 0.1448
     - 3.855
     - 0.566
     - 0.566
     - 2.764
     - 1.590
   * - inductor_max
     - 18.790
     - 40.36
     - 7.020
     - 3.225
     - 15.23
     - 15.23

Not modelled yet
----------------

- The loss away from 2.4 GHz, which the network gets wrong as described
  above.
- The capacitance between turns and between the underpass and the turns it
  crosses, which joins LA to LB, and the self-resonance that it sets.
- Substrate loss without the shield, as estimated above.
- The TopVia2 arrays of the shunt (0.5 to 2.2 ohm a cut, section 2.14),
  which are many cuts in parallel on every orthogonal run.
- The proximity of the shunt's two layers, 2.8 um apart, which pushes the
  current towards their facing sides and makes the parallel sheets
  somewhat optimistic.
- The TopMetal1 beyond the last TopVia2 array at each break. A spiral under
  2.69 um wide has no arrays on its diagonals, so about one diagonal on
  each side of every crossing carries no current in its TopMetal1, which
  the model counts as shunted. On inductor_shunt_min that is about a tenth
  of the centre line by hand.
- The TopVia2 array at the inner end. A 15 um spiral has 7 by 7 vias of at
  least 0.5 ohm each (section 2.14), about 0.010 ohm or 0.7 % of the turns
  of the stage's feed, small beside the allowance's 10 %. inductor_min has
  one via of 0.5 to 2.2 ohm against its turns' 0.88 ohm at DC, which the
  model leaves out.
