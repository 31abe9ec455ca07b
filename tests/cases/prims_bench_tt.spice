* typical corner at 27 C for the primitive bench tests
.lib cornerMOShv.lib mos_tt
.temp 27
