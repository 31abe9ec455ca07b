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
drain strap above the fingers, and source columns run down on Metal2, over
the gate bus, to the source strap below. The gates are joined under the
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

The schematic is written from the same dict, one instance per finger as
Magic extracts it, because the kit's model adds its gate resistance once per
instance. A shared source or drain is split evenly between its two fingers
in area and in perimeter. Magic gives each finger W plus 0.38 um of
perimeter instead, so the extracted drain junctions carry more sidewall
capacitance than the schematic's, and the sizing code will have to take
drain capacitance from the extracted switch.

Substrate guard ring
--------------------

``guard_ptap`` draws a closed ring of substrate diffusion around an inner
rectangle, fully contacted and covered by Metal1, with the port B on its
lower side.

.. list-table::
   :header-rows: 1

   * - key
     - range
   * - inner_width, inner_height
     - 1.0 to 1200.0 um
   * - ring_width
     - 0.30 to 5.0 um

The contact rows of the sides stop 0.18 um short of the top and bottom rows,
so that no two cuts come closer than the contact spacing at the corners.

Guard-ring check
----------------

``rules/guard.py`` reads a GDS and fails when a tap diffusion is not a
closed ring, is not covered by Metal1, has a stretch more than 1 um from a
contact, has no Metal1 label, or has the wrong implant for its well, and when
a MOS gate is not inside a closed ring of the right kind. It exits with 2
when a file can't be read. It also stands in for the layout-versus-schematic
check of the lone guard rings, which the sign-off command does not run on a
cell without devices.
