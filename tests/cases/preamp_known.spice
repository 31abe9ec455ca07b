* Test fixture for the preamplifier bench: in place of the preamplifier, a
* 1 V sine at 2.4 GHz through an ideal 0.45 pF into the bench's load, and
* 1.65 kohm across VDDH, so the hand figures are known.
.subckt preamp rfin gate vddh en vss
Vsine drive vss dc 0 sin(0 1.0 2.4e9 0 0 0)
Ccoupling drive gate 0.45p
Rsupply vddh vss 1650
.ends preamp
