Layout primitives
=================

Every primitive is drawn by painting Magic layers of the thick-oxide
devices (``hvnfet``, ``hvpfet``, their diffusions and contacts), so the GDS
that Magic writes carries ThickGateOx, the implants and the contact arrays
that the kit's rules expect. Coordinates are kept in integer nanometres on
the 5 nm grid, and a parameter off that grid stops the build.

Switch
------

The switch is a row of fingers of ``sg13_hv_nmos`` or ``sg13_hv_pmos``
sharing their sources and drains, with the gates vertical.

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - type
     - n or p
     - device kind
   * - fingers
     - 1 to 160
     - number of gate fingers
   * - finger_width
     - 0.30 to 10.0 um
     - width of one finger
   * - length
     - 0.45 (n) or 0.40 (p) to 1.0 um
     - gate length
   * - strap_current_ma
     - 0.1 to 14.0 mA, and no more than the columns carry
     - DC current that the drain and source straps are sized for

Each source and drain is 0.38 um of diffusion, just the contact and its two
contact-to-gate spaces, with a column of contacts, 0.22 um of Metal1, Via1
cuts and 0.22 um of Metal2 over it. Drain columns run up on Metal2 to the
drain strap 1.46 um above the diffusion, and source columns run down on
Metal2, over the gate bus, to the source strap 1.0 um below the bus. The gates are joined under the
diffusion by a poly strip that is contacted along its whole length to a
Metal1 gate bus.

The gate bus feeds a gate strap on Metal3 to Metal5, and on TopMetal1 where
the strap is at least 2.5 um each way, which covers the fingers and the bus.
Risers of Via1 and Via2 cuts, one in every drain position, join the bus to
the strap, and the strap's own vias sit in a 2.4 um band under the bus,
because Magic replaces a lower via that a higher one is painted over. The G
port is at the middle of the strap. This feed matters at 2.4 GHz. On
switch_max (160 fingers of 10 um at L = 1.0 um, 7.2 pF of gate) every 0.1 ohm
in series with the gate adds about 1.2 mS of gate conductance. The
figures below are the gate conductance of the extracted switch less that of
the schematic, from the test `tests/gate_admittance.test.tcl` (tt, 27 C,
gate at 0.9 V), run on each version of the layout.

.. list-table::
   :header-rows: 1

   * - gate feed
     - extra G (mS)
   * - 0.26 um Metal1 bus, fed from one end
     - 16.0
   * - strap on Metal3 to TopMetal1, fed from one end, one cut a riser
     - 7.1
   * - the same, fed from the middle
     - 4.0
   * - the same, with risers of 14 cuts each
     - 1.75

The design review asks for at most 2 mS (finding R3). A TopMetal2 layer on
the strap raised the last figure to 2.2 mS in Magic's extraction, so it is
not drawn.

These figures were taken on switch_max while the feed was developed. The
test now runs on switch_ilpa, the stage's own switch (90 fingers of 10 um at
L = 0.45 um), where the extracted gate gives 2.042 pF and 0.796 mS against
2.093 pF and 0.808 mS for the schematic (a run of the test file by itself).
Only switch_min and switch_ilpa are extracted with their wiring resistance.
switch_max keeps its wiring capacitance alone, because Magic's resistor
network of its straps took 183 s of one core (``time signoff extract
signoff/prims.toml switch_max``) against 5 s without it, twice in every CI
run, and no bench simulates switch_max at 2.4 GHz.

The drain and source straps are drawn on every metal from Metal1 to Metal5,
tied by Via1 to Via4 arrays. Each layer's strap is wide enough to carry the
whole strap current by itself, so the sizing does not depend on how the
current divides between layers. The ratings come from the SG13G2 Process
Specification, section 2.15 (Maximum Current Densities): 1 mA/um on Metal1
and 2 mA/um on Metal2 to Metal5, 0.3 mA a contact and 0.4 mA a via, for 11
years at 105 C. We run the transmitter to 125 C, so we derate these by
Black's equation with a current exponent of 2 and an activation energy of
0.9 eV, which gives a factor of 0.50. At 14 mA the Metal1 strap is therefore
28 um and the others 14 um. The largest strap stays under the 30 um above
which the layout rules ask for slits (rule Slt.c), which is what sets the
14 mA ceiling.

A column serves two fingers, so its share of the strap current is 2/fingers.
Its rating is the smallest of its metal, its contacts and its vias. For
example, 160 fingers of 10 um have 29 contacts and 24 vias a column, so the
0.48 mA of the two narrow metal lines sets the rating, and the straps could
carry 38 mA before the columns ran out. The check refuses a strap current
above what the columns carry and names the range for that finger count and
width.

The switch sits in a closed tap ring 1.5 um clear of everything it holds, a
substrate ring for an n switch and an n-well ring with its well for a p
switch. The ports are D and S on Metal5 at the left end of their straps, G
on the top layer of the gate strap and B on the ring.

A tie row of the ring's diffusion, 0.30 um wide with a row of contacts and
Metal1 over it, runs across the ring 0.45 um above the diffusion and joins
the ring at both ends. Rules LU.a and LU.b (SG13G2 Layout Rules, section
7.2.2) allow 20 um from any part of the diffusion to a tie, and the ring
alone is farther than that from the middle of a wide switch, because straps
for 14 mA hold it about 30 um above and below the fingers. With the row
every part of the diffusion is within the finger width plus 0.45 um of a
tie, 10.45 um at the widest finger. The 0.45 um keeps pSD 0.42 um from an n
gate in ThickGateOx and lets pSD enclose a p gate by as much, where rules
pSD.j1 and pSD.i1 ask for 0.40 um. The row's Metal1 must keep 0.60 um from
the 28 um Metal1 drain strap (rule M1.f), which is why the drain strap
starts 1.46 um above the diffusion.

The schematic is written from the same dict, one instance per finger as
Magic extracts it, because the kit's model adds its gate resistance once per
instance. A shared source or drain is split evenly between its two fingers
in area and in perimeter. Magic gives each finger W plus 0.38 um of
perimeter instead, so the extracted drain junctions carry more sidewall
capacitance than the schematic's, and the sizing code will have to take
drain capacitance from the extracted switch.

switch_ilpa is the power switch of the transmitter stage, 90 fingers of
10 um at L = 0.45 um with straps for 14 mA, and its extraction gives the
stage's sizing the drain capacitance of that geometry. In the run of
``signoff run signoff/prims.toml`` that followed the tie row, it passed drc,
lvs and pex, with 6131 um2 of area and 551.2 fF of extracted wiring
capacitance, and the sizing takes 590.0 fF of drain capacitance from it.

Matched rows
------------

The pair and the mirror are drawn by one row generator, ``lib/arlic/row.tcl``.
A row is a single strip of diffusion cut by vertical gates, as in the
switch, but grouped into units of two fingers. The two fingers of a unit
share the drain between them and have their sources on the outside, so
neighbouring units meet only on a source and every drain stays inside its
own unit. Each unit therefore has one finger of each orientation, and every
finger has the same drain area and perimeter.

Dummy fingers close the row at both ends. A dummy has source diffusion on
both sides and its gate on the tap ring (B), so it is off and shorted, and
the outer active fingers see the same diffusion beside them as the inner
ones. The row sits in a closed tap ring 1.0 um clear of everything it holds,
a substrate ring for an n row and an n-well ring with its well for a p row.

.. list-table::
   :header-rows: 1

   * - layer
     - what it carries
   * - Metal1 and Metal2 columns
     - every source and drain region, with its contacts and Via1 cuts, as in
       the switch
   * - Metal2, up
     - each drain to the drain tracks above the row
   * - Metal2, down
     - each unit's gate pad (a poly bridge under the drain, contacted to
       Metal1) to the gate tracks, and each source to the source strap
   * - Metal3 tracks
     - one for each drain net above the row and one for each gate net
       below it
   * - Metal2 to Metal5 strap
     - the common source, at the bottom, tied by Via2 to Via4 arrays

The ports sit at the middle of their track or strap, and B on the lower
side of the ring. Every drain column runs up to the outermost drain track,
and every gate column down to the outermost gate track, whichever track it
joins, so that the nets of the two devices carry the same length of metal
and the same number of vias.

Pair
~~~~

``pair`` is a differential pair of ``sg13_hv_nmos`` or ``sg13_hv_pmos``
with a common source.

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - type
     - n or p
     - device kind
   * - fingers
     - 8 to 24, a multiple of 8
     - fingers of each half
   * - finger_width
     - 0.30 to 10.0 um
     - width of one finger
   * - length
     - 0.45 (n) or 0.40 (p) to 2.0 um
     - gate length
   * - dummies
     - 1 to 4
     - dummy fingers at each end

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects to
   * - DA, DB
     - Metal3
     - drain of each half, tracks above the row (DA nearer)
   * - GA, GB
     - Metal3
     - gate of each half, tracks below the row (GA nearer)
   * - S
     - Metal5
     - the common source strap
   * - B
     - Metal1
     - the ring, and the dummies' gates

The units are placed in groups of four, ABBA and BAAB in turn, so with 16
fingers a half the row reads ABBA BAAB ABBA BAAB. Each group has its
centroid at its middle, so a linear gradient along the row cancels in each
half, and the two halves also have the same second moment about the middle
of the row. The groups alternate because the end sources of a row carry the
current of one finger, not two, and so drop less in their columns. With
ABBA in every group both end fingers belong to A. A first pair_max of 16
fingers a half, drawn that way, gave 71 to 75 uV of offset from wiring
alone over the three corners (the spec group of a signoff run on the four
new cells while they were drawn), and alternating the groups brought it
under 1 uV. An odd count of groups would end in A at both sides again, so
the fingers come in multiples of 8.

Both halves see the same metal. Their drain and gate tracks are equal in
width and length, every column goes to the outer track of its side, and
each half has the same count of columns and cuts. The gate tracks also have
the same neighbours. The outer gate track lies beside the source strap, so
a Metal3 line of the source net, tied to every source column, lies beside
the inner track at the same spacing. In the extracted pair_max (test
``pair_max_same_metal``) DA and DB hold 45.02 and 45.43 fF of wiring, and GA
and GB 118.78 and 121.85 fF. On the first pair_max of 16 fingers a half,
drawn without the source line, the gates held 74.4 and 81.5 fF.

The pair bench (``prims/benches/run.tcl pair pair_max``) holds both drains
at the supply, both gates at half of it, and draws an ideal tail current
that puts 5 uA/um through each half (2.4 mA on pair_max). It finds the
drain current imbalance at equal gates and the slope over a 1 mV step
across the gates, and prints the gate difference (A less B) that balances
the halves as ``offset_signed_uv`` and its size as ``offset_uv``. Note that
the ring is the bulk, so a source that sits higher on its wiring also
loses some threshold to the body effect, as it would in the circuit. The
test ``tests/prims_bench.test.tcl`` checks the measurement on hand-made
pairs with 1 ohm in one source at 100 uA a half, bulks on their own
sources: 100.8 uV with the resistor on A, -100.8 uV on B, and -100.1 uV on A
of a p pair, against 100 uV by hand.

Mirror
~~~~~~

``mirror`` is a diode-connected reference interdigitated with an output
device ``ratio`` times its size.

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - type
     - n or p
     - device kind
   * - ratio
     - 1 to 8
     - output size over reference size
   * - unit_fingers
     - 2 to 8, even
     - fingers of the reference; the output has ratio times as many
   * - finger_width
     - 0.30 to 10.0 um
     - width of one finger
   * - length
     - 0.45 (n) or 0.40 (p) to 2.0 um
     - gate length
   * - density_ua_um
     - 0.1 to 20.0 uA/um
     - drain current per um of width, which sizes the tracks and strap and
       sets the bench's reference current

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects to
   * - IN
     - Metal3
     - reference drain and every gate, track above the row
   * - OUT
     - Metal3
     - output drain, outer track above the row
   * - S
     - Metal5
     - the common source strap
   * - B
     - Metal1
     - the ring, and the dummies' gates

Each side has two dummy fingers. The reference units are spread evenly
through the output units in a row that reads the same both ways, so both
centroids sit at its middle. With ratio 4 and 2 reference fingers the row is
O O R O O, and with ratio 1 and 4 it is R O O R. Such a row can hold at most
one device with an odd count of units, in the middle, so an odd ratio needs
unit_fingers of 4 or 8, and the check says so.

The reference current comes in on its own drain track and runs down each
reference unit's column to the drain. The same column goes on down to the
gate pad and to a gate track that joins every gate, so that track carries
no DC current and every gate sees the reference drains' voltage. In the
first layout IN was on the gate track, and the reference current flowing
along it raised the output by 0.2 to 0.3 %. That extracted mirror_max gave
+0.10, -0.06 and +0.29 % at tt, ss_hot and ff_cold against -0.15, -0.26 and
-0.005 % for the schematic, and the layout as drawn now is within 0.002 %
of the schematic at every corner. Each track and each layer of the source strap
is wide enough for its whole current at the switch's derated ratings, and
never under 1 um.

The mirror bench (``prims/benches/run.tcl mirror mirror_max``) drives the
reference with the current that the dict's density gives (5 uA/um over
8 fingers of 10 um, 400 uA on mirror_max), holds OUT 1 V from the source
and prints ``ratio_error_signed_pct``, the output over ratio times the
reference less one, and its size as ``ratio_error_pct``. The diode's own
voltage is 1.00 to 1.10 V at this density, so the remaining error is
mostly the output's channel-length modulation between its 1 V and that
voltage, and it grows with the density. The same test file checks the
measurement on hand-made mirrors of a 1 kohm reference and an 8.08 mS
transconductor, which give 1.000 % for both types against 1.000 % by hand.

Figures
~~~~~~~

The areas and wiring capacitances come from signoff's lvs and pex, and the
benches' figures from its spec group, in the ``signoff run
signoff/prims.toml`` that first measured both rows (4 min 37 s of wall time
on eight cores). The schematic figures come from ``signoff sim
signoff/prims.toml BENCH --schematic`` on the same build.

.. list-table::
   :header-rows: 1

   * - cell
     - type, fingers, finger_width, length, dummies
     - area (um2)
     - wiring (fF)
   * - pair_min
     - p, 4, 0.30, 0.40, 1
     - 319.3
     - 31.6
   * - pair_max
     - n, 16, 10.0, 2.0, 4
     - 3562.8
     - 330.6

.. list-table::
   :header-rows: 1

   * - cell
     - type, ratio, unit_fingers, finger_width, length, density_ua_um
     - area (um2)
     - wiring (fF)
   * - mirror_min
     - p, 1, 4, 0.30, 0.40, 0.1
     - 167.75
     - 13.14
   * - mirror_max
     - n, 8, 8, 10.0, 2.0, 5.0
     - 4741.6
     - 411.0

mirror_min has ratio 1 and 4 reference fingers, because ratio 1 with 2
fingers would leave both devices an odd count of units. mirror_max is drawn
at every geometric key's top, at 5 uA/um.

.. list-table::
   :header-rows: 1

   * - corner
     - mirror_max ratio error, extracted (%)
     - same, schematic (%)
     - pair_max offset, extracted (uV)
     - same, schematic (uV)
   * - tt
     - -0.147
     - -0.148
     - 0.40
     - 0
   * - ss_hot
     - -0.260
     - -0.260
     - 0.44
     - 0
   * - ff_cold
     - -0.003
     - -0.005
     - 0.35
     - 0

A Monte Carlo of both benches with the kit's mismatch models, 100 samples
at tt with the seeds 1 to 100 (``make mismatch``, which runs ``signoff sim
signoff/prims.toml BENCH --samples 100`` on the extracted cells), gives these
datasheet figures. The mean and sigma were taken from the samples' printed
figures, and the sigmas agree with the ones that signoff prints.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
   * - mirror_max ratio error, signed
     - -0.159 %
     - 0.278 %
   * - pair_max offset, signed
     - -11.7 uV
     - 491 uV

For 240 um by 2 um a half, Pelgrom's rule reads the pair's sigma as a
matching coefficient of about 10.7 mV um. The random offset is about a
thousand times the offset from wiring, which the stretch row holds to
100 uV, so a designer who needs less offset makes the pair larger.

MIM capacitor array
-------------------

``cmim_array`` draws a rows by columns array of square ``cap_cmim`` units.
The units share one Metal5 bottom plate, which encloses each of them by
0.6 um (MIM.c), and their top plates are joined by one TopMetal1 sheet over
the whole array. Each unit carries its own field of Vmim cuts, drawn as the
Magic contact ``mimcc`` 0.2 um inside the unit, which Magic fills with
0.42 um squares on a 0.84 um pitch starting 0.36 um in. The cuts therefore
clear the MIM edge by 0.56 um against the 0.36 um of MIM.d.

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - rows, columns
     - 1 to 8
     - units in each direction
   * - unit_size
     - 2.0 to 30.0 um
     - side of one square unit, the range of the kit's own cap_cmim
       generator
   * - spacing
     - 0.60 to 5.0 um
     - MIM to MIM space between neighbouring units (MIM.b is 0.60 um)

We strap the top plates with a full sheet rather than with separate TopMetal1
straps. Straps with less than 1.64 um between them would break TM1.b, and
the sheet leaves no TopMetal1 edge facing a MIM edge, which is what MIM.e
measures. Under the units the sheet and the bottom plate need no slits,
because the slit rules leave MIM out (Slt.e1), and the strips between units
are far narrower than the 30 um of Slt.c. Nothing in the generator paints
the p-well block layer. Over a MIM that layer makes Magic extract a
``cap_rfcmim``, as the kit's own generator does with its guard ring.

The port T is on the TopMetal1 sheet at the lower left unit and B on the
bottom plate's lower margin. The schematic has one kit ``cap_cmim`` a unit,
top plate first, with w and l equal to unit_size. It has no multiplier.

The capacitance is 1.5 fF/um2 of area plus 0.04 fF/um of edge at the typical
corner, from the kit's cmim model, and the cap_bcs and cap_wcs corners scale
the area term by 0.9 and 1.1. The test ``tests/cmim.test.tcl`` checks
cmim_max (64 units of 30 um) against that hand figure of 86.71 pF. Its
schematic gives 86.71 pF and its extracted netlist 87.54 pF at 1 MHz with the
substrate grounded, because the extraction adds the TopMetal1 sheet's
wiring capacitance to the bottom plate and the substrate. At cap_bcs the
extracted cmim_max gives 78.90 pF, so the largest array covers the 20 pF
VDDPA decoupling bank four times over. A bank of 20 pF at cap_bcs needs
17 units of 30 um, for example 3 by 6 units (24.4 pF typical and 22.0 pF at
cap_bcs by the hand figure).

Poly resistor
-------------

``rppd`` draws a serpentine of the kit's unsalicided p+ poly resistor, made
of straight segments joined by bends, with a contacted head at each end and
a closed substrate tap ring around it.

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - segments
     - 1 to 20
     - number of straight segments
   * - width
     - 0.50 to 1.00 um
     - width of the poly strip
   * - length
     - 0.50 to 20.0 um
     - length of one straight segment, bends not included

With the typical sheet resistance of 260 ohm/sq the range spans 198 ohm (one
segment of 0.50 um at 1.00 um width) to 212 kohm (20 segments of 20 um at
0.50 um width). The lower limits are those of SG13G2 Layout Rules, section
6.3 (Rppd.a and Rppd.e), and the upper ones put rppd_max, with every key at
its top, near 100 kohm.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - PLUS
     - Metal1
     - head below the first segment
   * - MINUS
     - Metal1
     - head at the free end of the last segment, above for an odd number of
       segments and below for an even one
   * - B
     - Metal1
     - lower side of the tap ring, the model's bn

The segments are vertical, at a pitch of the width plus 0.40 um. A bend is a
strip of the full width that spans two neighbouring segments, on top after
an even segment and at the bottom after an odd one, so each bend adds two
corner squares and the 0.40 um gap. The body is painted as Magic's ``pres``,
and Magic draws the SalBlock 0.20 um beside the body and flush with its
ends, and pSD 0.18 um around all of the poly. We keep 0.40 um between
segments, although the kit allows 0.18 um, because a bend next to a head
would otherwise bring its SalBlock closer than 0.20 um to the head's poly
and contacts (Sal.d, Sal.e, Rppd.c). At 0.40 um every head clears the bends
beside it at any length, so no limit on length follows from the bends.

Each head is 0.43 um of salicided poly past the end of the body, as wide as
the strip. Its contact row starts exactly 0.20 um from the SalBlock
(Rppd.c), and 0.07 um of poly is left past the 0.16 um cuts. The cuts are
plain square contacts, one at 0.50 um width and three at 1.00 um, and never
a ContBar. Metal1 covers the head across its width and 0.05 um past the cuts
along the strip.

Magic writes no EXTBlock (111/0) for a resistor whose heads hold contacts.
The generator therefore sets a ``MASKHINTS_EXTBLOCK`` property with one box
0.18 um around the whole resistor, and Magic adds that box to the GDS. Note
that the kit's KLayout deck does not notice a missing EXTBlock. A copy of
the test cell drawn without the hint passed drc and failed signoff's lvs,
which found no device there. Magic does not keep the hint in the .mag that
it saves, so the GDS must be written in the session that draws the cell, as
``scripts/build_layout.tcl`` does.

The ring is a 0.60 um substrate tap ring, 1.0 um clear of the resistor and
its heads on every side. It ties the substrate under the body, which is the
model's bulk terminal.

The schematic is one kit ``rppd`` written from the same dict, for example

::

    XR1 PLUS MINUS B rppd w=0.5u l=2u b=2 ps=0.4u

with l the length of one segment, b = segments - 1 and ps the 0.40 um gap.
This is the form the kit's model expects. It counts a bend as
2 (w + 0.006 um) / 1.85 + ps of length, a corner square being 0.54 squares.
Magic extracts the resistor's centre line, (b + 1) l + b (2 w + ps), and
signoff's extraction turns it back into l with the schematic's b and ps. On
rppd_min, rppd_max and the test cell the extracted l equals the drawn one.
Magic also puts the capacitance of the body on a node of its own (58 fF on
rppd_max), which signoff holds with 1e15 ohm to ground, so that capacitance
does not reach the ends. The model carries its own body capacitance to B.

By hand, with all lengths in um,

::

    R = 260 ohm/sq x [(b + 1) l + b (2 (w + 0.006) / 1.85 + ps)] / (w + 0.012) + 2 x 35 ohm um / w

The last term is the two heads. The model widens the strip by 0.006 um in
its subcircuit and by 0.006 um again in its model card, so a hand figure
that uses the drawn width comes out about 2 % high at 0.50 um. For the test
cell of ``tests/rppd.test.tcl`` (3 segments of 2.0 um at 0.50 um) this gives
15.418 squares and 4148.7 ohm. The test runs ngspice at DC with 0.1 V across
the ends (res_typ, 27 C) on the schematic and on the extracted netlist, and
both give 4148.7 ohm. It allows 1 %, which still catches a lost bend
(11.6 %) or a lost head (1.7 %).

The generator gives this figure as ``arlic::rppd::resistance_ohm``. For
rppd_min and rppd_max the area below is signoff's lvs figure, and the
resistance is the formula's, which the same test holds the DC run of each
schematic to within 1 %. The extracted values were read from one DC run of
each extracted netlist while the cells were drawn.

.. list-table::
   :header-rows: 1

   * - cell
     - segments
     - width (um)
     - length (um)
     - area (um2)
     - R formula (ohm)
     - R extracted (ohm)
   * - rppd_min
     - 1
     - 0.50
     - 0.50
     - 21.62
     - 393.9
     - 393.9
   * - rppd_max
     - 20
     - 1.00
     - 20.0
     - 806.69
     - 110098
     - 110098

Spiral inductor
---------------

``inductor`` draws an octagonal spiral on TopMetal2. The inner end drops
through TopVia2 to a TopMetal1 underpass that runs straight down under the
turns to the port LB, and the outer end leaves on TopMetal2 beside it to the
port LA. A closed substrate tap ring (port VSS) surrounds the kit's inductor
marker 5 um out, and with ``shield 1`` a patterned ground shield of Metal1
strips lies under the spiral. Each strip runs at right angles to the side
of the spiral above it, 1 um wide with 0.5 um slots, and the strips of the
four sectors are joined only at their outer ends, where they meet the ring,
so the shield holds no loop for eddy currents. With ``tm1_shunt 1``
TopMetal1 lies under the turns, joined to them by TopVia2 arrays, and breaks
1.64 um (TM1.b) either side of the underpass where it crosses the turns
(Spiral inductor model, section TopMetal1 shunt).

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - turns
     - 2 to 6
     - full turns, the outer lead's run not counted
   * - width
     - 2.0 to 15.0 um
     - width of the TopMetal2 turns and of the underpass
   * - spacing
     - 2.0 to 10.0 um
     - space between turns
   * - inner_diameter
     - 16.5 to 250.0 um
     - inner edge of the innermost turn, across flats, a multiple of 0.01 um
   * - shield
     - 0 or 1
     - patterned Metal1 ground shield under the spiral
   * - tm1_shunt
     - 0 or 1, 0 when left out
     - TopMetal1 under the turns, joined to them by TopVia2

Turn k (k = 0 innermost) has its orthogonal sides at the apothem
inner_diameter / 2 + k (width + spacing) and its diagonal sides on the lines
x +- y = const, with width and spacing times the square root of 2 rounded up
to the 5 nm grid, so every corner is on the grid and no diagonal run comes
out narrower or closer than drawn. Each turn is a regular octagon except
where its last side runs down to the next turn's bottom side. Two checks go
beyond the table. The innermost turn must hold the via pad and leave room
for the outer lead beside the underpass, which sets a least inner_diameter
for each width, spacing and turn count (18.11 um for two turns of 2 um at
2 um); the message gives it. The marker also writes GatPoly:nofill, which
GFil.i caps at 400 um by 400 um (SG13G2 Layout Rules, section 5.9), so the
spiral's outer diameter plus its bottom lead run must stay under 390 um. The
largest inductance in the range is therefore not at the top of every key.

Magic has no layers for the marker's pins and texts, so the build adds them
to the GDS with ``scripts/gds_extra.py`` (SG13G2 Layout Rules, section 6.12):
IND:pin boxes where the leads cross the marker's lower edge, the IND:text
labels LA and LB on them, and on TEXT the device text ``inductor2`` and a
parameter label such as ``turns=6 width=8.00 spacing=2.00 diameter=250.00
shield=1``, which the guard check reads. A shunted spiral's label ends in
``tm1_shunt=1``.

The schematic is one ``inductor2`` instance of our model, with the w, s and
d that the kit's LVS deck measures on the drawn spiral, nr_r = 1, our turn
count, each end's capacitance (Spiral inductor model, section End
capacitance) and, for a shunted spiral, ``tm1_shunt=1``. signoff's lvs runs
the kit's KLayout deck on these cells, which extracts the spiral as a
three-terminal inductor2 with VSS as its substrate. Magic can't extract an
inductor, so each cell names its own extracted netlist, written by
``scripts/write_schematic.tcl`` as prims/NAME.ext.spice: the same instance
with cs = 0 and the two end capacitances as explicit wiring capacitors, which
signoff weighs against Magic's capacitance of the cell.

.. list-table::
   :header-rows: 1

   * - cell
     - turns, width, spacing, inner_diameter, shield, tm1_shunt
     - area (um2)
     - L, Wheeler / current sheet (nH)
     - model Q at 2.4 GHz, -40 C, rmetal -1
     - cs, each end (fF)
   * - inductor_min
     - 2, 2.0, 2.0, 18.11, 0, 0
     - 4096.1
     - 0.1448 / 0.1447
     - 1.37
     - 3.01
   * - inductor_max
     - 6, 8.0, 2.0, 250.0, 1, 0
     - 169664
     - 18.79 / 18.67
     - 17.0
     - 124.0
   * - inductor_shunt_min
     - 2, 2.0, 2.0, 18.11, 0, 1
     - 4096.1
     - 0.1448 / 0.1447
     - 1.95
     - 3.86
   * - inductor_shunt_max
     - 6, 8.0, 2.0, 250.0, 1, 1
     - 169664
     - 18.79 / 18.67
     - 20.0
     - 218.5

The areas are signoff's figures, L and cs come from ``lib/arlic/inductance.tcl``
and Q from the model's ngspice runs of the test
``inductor_model_impedance_*``, each through the cell's own netlist. The
range reaches from 0.14 nH to 18.8 nH, which covers the 1 nH to 15 nH that
the transmitter's feed, L0, L_x and L_t need.

Guard rings
-----------

``guard_ptap`` draws a closed ring of substrate diffusion around an inner
rectangle, and ``guard_ntap`` the same ring in n+ diffusion with its own
n-well. Both are fully contacted and covered by Metal1, and they share their
parameters and checks.

.. list-table::
   :header-rows: 1

   * - key
     - range
   * - inner_width, inner_height
     - 1.0 to 1200.0 um
   * - ring_width
     - 0.30 to 5.0 um

.. list-table::
   :header-rows: 1

   * - primitive
     - port
     - connects to
   * - guard_ptap
     - B
     - substrate, on the lower side of the ring
   * - guard_ntap
     - VDD
     - the n-well's supply, on the lower side of the ring

The contact rows of the sides stop 0.18 um short of the top and bottom rows,
so that no two cuts come closer than the contact spacing at the corners.

The well of guard_ntap is one NWell box over the ring and everything inside
it, 0.62 um past the ring's outer edge (SG13G2 Layout Rules, NW.e1). A well
with a hole would need the same 0.62 um inside the ring, which the smallest
inner box of 1.0 um can't give. The ring is therefore meant for p-channel
devices in that well and can't serve as a collector ring around n-channel
devices. guard_ntap_min covers 8.07 um2 and guard_ntap_max 1.467 mm2, which
are signoff's figures for the cells.

Guard-ring check
----------------

``rules/guard.py`` reads a GDS and fails when a tap diffusion is not a
closed ring (a ring with a tie row across it has two holes and counts as
closed, and its outer edge bounds what it guards), is not covered by Metal1, has a stretch more than 1 um from a
contact, has no Metal1 label, or has the wrong implant for its well. p+ rings
outside NWell and n+ rings inside it are checked alike. It also fails when a
MOS gate is not inside a closed ring of the right kind and when the cell
holds no shapes, and it exits with 2 when a file can't be read. A cell
without Activ, such as a MIM array, passes. The check stands in for the
layout-versus-schematic check of the lone guard rings, which the sign-off
command does not run on a cell without devices. ``make guard`` runs it on
every cell in build/gds, and ``make test`` runs it on every cell and on the
damaged copies of tests/cases/guard_cases.py.

Every IND marker must hold the texts "inductor2" and the parameter label,
because the shield= word of the label says whether a shield belongs there.
When it says shield=1, Metal1 must cover at least 50 % of the octagonal hull
of the spiral's TopMetal2, counting all Metal1 and again counting only the
Metal1 that is joined to a clean p+ ring, and no piece of it may be wider
than 4 um in every direction (a plate would carry eddy currents). The hull
is taken from the top and sides of the spiral and mirrored downwards, since
the leads leave at the bottom. The figures below are from
tests/guard.test.tcl.

.. list-table::
   :header-rows: 1

   * - cell
     - shield cover
     - result
   * - inductor_max
     - 65.7 %
     - pass
   * - inductor_max with two strips removed
     - 65.6 %
     - pass
   * - inductor_max with every other strip removed
     - 32.9 %
     - fail
   * - inductor_max with the slots filled
     - 100 %
     - fail

Latch-up check
--------------

``rules/latchup.py`` reads a GDS and fails when any part of the n+
diffusion outside NWell lies more than 20 um from a contacted p+ substrate
tie (LU.b), or any part of the p+ diffusion in an NWell more than 20 um
from a contacted n+ tie in the same NWell (LU.a). It grows the ties by a
64-sided polygon inside the 20 um circle, so the distance is exact along x
and y and at most 25 nm short on a slant, and it reports each part out of
reach by the lower left corner of its box. The kit's DRC deck, which the
sign-off command runs, flags only a diffusion polygon of which no part
comes within 20 um of a tie, so it passes a long switch whose ends are near
the ring. ``make latchup`` runs our check on every cell in build/gds, and
``make test`` runs it on every cell, on the cases of
tests/cases/latchup_cases.py (an edge at 20.000 um passes and one at
20.005 um fails, for each rule) and on switch_ilpa with its tie row removed.
The sign-off command's faults remove the same tie row and expect
``make latchup`` to name it.
