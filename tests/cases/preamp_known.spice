* Test fixture for the preamplifier bench: in place of the preamplifier, a
* 1 V sine at 2.4 GHz about 1.5 V on the driver's output through an ideal
* 0.45 pF into the bench's load, and 1.65 kohm across VDDH, so the hand
* figures are known. The driver's gates swing 0.8 V in antiphase about 0.6
* and 2.7 V, and the first inverter's nodes sit at fixed levels.
.subckt preamp rfin gate vddh en vss
Vsine out vss dc 1.5 sin(1.5 1.0 2.4e9 0 0 0)
Ccoupling out gate 0.45p
Rsupply vddh vss 1650
Vgn gn vss dc 0.6 sin(0.6 0.8 2.4e9 0 0 180)
Vgp gp vss dc 2.7 sin(2.7 0.8 2.4e9 0 0 180)
Vs1 s1 vss dc 1.5
Vgn1 gn1 vss dc 0.6
Vgp1 gp1 vss dc 2.7
Ven_b en_b vss dc 0
.ends preamp
