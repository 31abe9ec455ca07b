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
the gate strip, to the source strap below. The gates are joined under the
diffusion by a poly strip that is contacted along its whole length and
covered by Metal1, which is the G port.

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

The switch sits in a closed tap ring 1.5 um clear of everything it holds: a
substrate ring for an n switch, and an n-well ring with its well for a p
switch. The ports are D and S on Metal5 at the left end of the straps, G on
the gate strip and B on the ring.

The schematic is written from the same dict, one instance per finger as
Magic extracts it, because the kit's model adds its gate resistance once per
instance. A shared source or drain is split evenly between its two fingers.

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
