* ARLIC spiral inductor: L, its loss at DC and at 2.4 GHz, and each end's capacitance to SUB

* Q at 2.4 GHz, the model's best, and the loss on top of the turns' own
* metal that it allows for the shield and substrate and for crowding, as
* shares of that metal, all at -40 C and the low end of the TopMetal2 sheet
* resistance (doc/inductor.rst). The underpass and lead add their own share.
.param arlic_inductor_q = 17
.param arlic_inductor_substrate = 0.05
.param arlic_inductor_crowding = 0.05
.param arlic_inductor_frequency = 2.4e9
.param arlic_pi = 3.141592653589793

* run from the spiral's outer edge to the ports, as the generator draws it
.param arlic_inductor_lead = 15e-6

* TopMetal2: 7.5, 11 and 14.5 mohm/sq at 27 C, 3800 ppm/K, 3 um thick
.param arlic_tm2_sheet_typical = 11e-3
.param arlic_tm2_sheet_step = 3.5e-3
.param arlic_tm2_tc = 3800e-6
.param arlic_tm2_thickness = 3e-6
.param arlic_tm2_best_sheet = {7.5e-3 * (1 + 3800e-6 * (-40 - 27))}

* TopMetal1 of the underpass: 15 mohm/sq at the low end at 27 C, 3700 ppm/K,
* 2 um thick
.param arlic_tm1_thickness = 2e-6
.param arlic_tm1_best_sheet = {15e-3 * (1 + 3700e-6 * (-40 - 27))}

* The drawn spiral as the kit's LVS deck reads it: d is the outer diameter
* across flats less two widths and nr_r = 1, because the deck counts a
* spiral drawn in one piece as one turn. turns, which the deck does not
* compare, gives the inner diameter back. L is the modified Wheeler figure.
* The deck must set rmetal (-1, 0 or 1 for the low end, typical and high end
* of the sheet resistance). The library leaves it undefined so that a deck
* which forgets it fails in ngspice instead of simulating one corner.
.subckt inductor2 LA LB SUB w=2u s=2u d=20u nr_r=1 turns=2 cs=10f
.param outer = {d + 2 * w}
.param inner = {outer - 2 * turns * w - 2 * (turns - 1) * s}
.param fill = {(outer - inner) / (outer + inner)}
.param inductance = {2.25 * 4e-7 * arlic_pi * turns * turns * (outer + inner) / 2 / (1 + 3.55 * fill)}
.param wire = {16 * tan(arlic_pi / 8) * (turns * (inner + w) / 2 + (w + s) * turns * (turns - 1) / 2)}
.param omega = {2 * arlic_pi * arlic_inductor_frequency}
.param reactance = {omega * inductance}

* turns' metal at 2.4 GHz, current in a skin depth under one face
.param best_resistivity = {arlic_tm2_best_sheet * arlic_tm2_thickness}
.param best_depth = {sqrt(best_resistivity / (arlic_pi * arlic_inductor_frequency * 4e-7 * arlic_pi))}
.param best_rf_sheet = {best_resistivity / (best_depth * (1 - exp(-arlic_tm2_thickness / best_depth)))}
.param best_metal = {best_rf_sheet * wire / w}
.param sheet = {(arlic_tm2_sheet_typical + arlic_tm2_sheet_step * rmetal) * (1 + arlic_tm2_tc * (temper - 27))}
.param resistivity = {sheet * arlic_tm2_thickness}
.param depth = {sqrt(resistivity / (arlic_pi * arlic_inductor_frequency * 4e-7 * arlic_pi))}
.param metal = {resistivity / (depth * (1 - exp(-arlic_tm2_thickness / depth))) * wire / w}

* TopMetal1 underpass from the centre of the inner end's via across all
* turns to the port, and TopMetal2 lead from the centre of the outer turn
.param underpass = {turns * (w + s) + w / 2 + arlic_inductor_lead}
.param best_tm1_resistivity = {arlic_tm1_best_sheet * arlic_tm1_thickness}
.param best_tm1_depth = {sqrt(best_tm1_resistivity / (arlic_pi * arlic_inductor_frequency * 4e-7 * arlic_pi))}
.param best_tm1_rf_sheet = {best_tm1_resistivity / (best_tm1_depth * (1 - exp(-arlic_tm1_thickness / best_tm1_depth)))}
.param best_leads = {(best_tm1_rf_sheet * underpass + best_rf_sheet * (w / 2 + arlic_inductor_lead)) / w}
.param allowance = {1 + best_leads / best_metal + arlic_inductor_substrate + arlic_inductor_crowding}

* R at 2.4 GHz: the stated Q or the allowance times the metal at the best
* corner, scaled as the metal's own RF resistance
.param best = {max(reactance / arlic_inductor_q, allowance * best_metal)}
.param series = {best * metal / best_metal}
.param spiral = {sheet * wire / w}

* shunt, across the parallel L, takes the RF loss above the spiral's DC R,
* and the parallel L is sized so that the pair has the spiral's reactance
* at 2.4 GHz. A series balance inductor would do the same with a few pH,
* which stalls the time step. Loss that shunt can't take, beyond half the
* reactance, stays in direct and so also shows at DC.
.param excess = {series - spiral}
.param shunted = {min(excess, reactance / 2)}
.param shunt = {(shunted * shunted + reactance * reactance) / shunted}
.param parallel = {(shunted * shunted + reactance * reactance) / reactance / omega}
.param direct = {spiral + excess - shunted}
R1 LA b {direct}
L2 b LB {parallel}
R2 b LB {shunt}
C1 LA SUB {cs}
C2 LB SUB {cs}
.ends inductor2
