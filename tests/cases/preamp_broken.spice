* Test fixture for the preamplifier bench: a subcircuit that never ends
.subckt preamp rfin gate vddh en vss
Vsine drive vss dc 0 sin(0 1.0 2.4e9 0 0 0)
Ccoupling drive gate
