* ARLIC spiral inductor: L, its loss at DC and at 2.4 GHz, and each end's capacitance to SUB

* Q at 2.4 GHz, the model's best, and the loss on top of the turns' own
* metal that it allows for the shield and substrate and for crowding, as
* shares of that metal, all at -40 C and the low end of the TopMetal2 sheet
* resistance (Spiral inductor model, section Stated Q). The underpass and
* lead add their own share. A spiral with the TopMetal1 shunt has a stated
* Q of its own.
.param arlic_inductor_q = 17
.param arlic_inductor_q_shunt = 20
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

* TopMetal1 of the underpass and the shunt: 15, 18 and 21 mohm/sq at 27 C,
* 3700 ppm/K, 2 um thick. The shunt breaks for TM1.b either side of the
* underpass.
.param arlic_tm1_sheet_typical = 18e-3
.param arlic_tm1_sheet_step = 3e-3
.param arlic_tm1_tc = 3700e-6
.param arlic_tm1_thickness = 2e-6
.param arlic_tm1_best_sheet = {15e-3 * (1 + 3700e-6 * (-40 - 27))}
.param arlic_tm1_space = 1.64e-6

* sheet resistance at a place in the range and a temperature (C), and at
* 2.4 GHz with the current in a skin depth under one face
.func arlic_tm2_sheet(place, celsius) = {(arlic_tm2_sheet_typical + arlic_tm2_sheet_step * place) * (1 + arlic_tm2_tc * (celsius - 27))}
.func arlic_tm1_sheet(place, celsius) = {(arlic_tm1_sheet_typical + arlic_tm1_sheet_step * place) * (1 + arlic_tm1_tc * (celsius - 27))}
.func arlic_depth(resistivity) = {sqrt(resistivity / (arlic_pi * arlic_inductor_frequency * 4e-7 * arlic_pi))}
.func arlic_rf_sheet(value, thickness) = {value * thickness / (arlic_depth(value * thickness) * (1 - exp(-thickness / arlic_depth(value * thickness))))}

* Every element is exact at the specification's corner temperatures (-40,
* 27 and 125 C) and quadratic between, through ngspice's tc1 and tc2 about
* its nominal 27 C, so that no element depends on temper, which ngspice
* would turn into a B-source evaluated at every time step.
.func arlic_tc2(cold, nominal, hot) = {((hot / nominal - 1) / (125 - 27) - (cold / nominal - 1) / (-40 - 27)) / (125 + 40)}
.func arlic_tc1(cold, nominal, hot) = {(cold / nominal - 1) / (-40 - 27) - arlic_tc2(cold, nominal, hot) * (-40 - 27)}

* The drawn spiral as the kit's LVS deck reads it: d is the outer diameter
* across flats less two widths and nr_r = 1, because the deck counts a
* spiral drawn in one piece as one turn. turns, which the deck does not
* compare, gives the inner diameter back. L is the modified Wheeler figure.
* tm1_shunt = 1 puts TopMetal1 under the turns, joined to them by TopVia2.
* The deck must set rmetal (-1, 0 or 1 for the low end, typical and high end
* of the sheet resistance). The library leaves it undefined so that a deck
* which forgets it fails in ngspice instead of simulating one corner.
.subckt inductor2 LA LB SUB w=2u s=2u d=20u nr_r=1 turns=2 cs=10f tm1_shunt=0
.param outer = {d + 2 * w}
.param inner = {outer - 2 * turns * w - 2 * (turns - 1) * s}
.param fill = {(outer - inner) / (outer + inner)}
.param inductance = {2.25 * 4e-7 * arlic_pi * turns * turns * (outer + inner) / 2 / (1 + 3.55 * fill)}
.param wire = {16 * tan(arlic_pi / 8) * (turns * (inner + w) / 2 + (w + s) * turns * (turns - 1) / 2)}
.param omega = {2 * arlic_pi * arlic_inductor_frequency}
.param reactance = {omega * inductance}

* length of the turns with the shunt beneath them, the rest bare
.param covered = {tm1_shunt * (wire - (turns - 1) * (w + 2 * arlic_tm1_space))}
.param bare = {wire - covered}

* TopMetal2 and TopMetal1 at the best corner, and at a temperature (C)
* and the deck's rmetal
.param best_rf_sheet = {arlic_rf_sheet(arlic_tm2_best_sheet, arlic_tm2_thickness)}
.param best_tm1_rf_sheet = {arlic_rf_sheet(arlic_tm1_best_sheet, arlic_tm1_thickness)}
.func sheet(celsius) = {arlic_tm2_sheet(rmetal, celsius)}
.func tm1_sheet(celsius) = {arlic_tm1_sheet(rmetal, celsius)}
.func rf_sheet(celsius) = {arlic_rf_sheet(sheet(celsius), arlic_tm2_thickness)}
.func tm1_rf_sheet(celsius) = {arlic_rf_sheet(tm1_sheet(celsius), arlic_tm1_thickness)}

* turns' metal, the two layers in parallel where shunted
.func metal(tm2, tm1) = {tm2 * (bare + covered / (1 + tm2 / tm1)) / w}
.param best_metal = {metal(best_rf_sheet, best_tm1_rf_sheet)}
.param best_bare_metal = {best_rf_sheet * wire / w}

* TopMetal1 underpass from the centre of the inner end's via across all
* turns to the port, and TopMetal2 lead from the centre of the outer turn
.param underpass = {turns * (w + s) + w / 2 + arlic_inductor_lead}
.param best_leads = {(best_tm1_rf_sheet * underpass + best_rf_sheet * (w / 2 + arlic_inductor_lead)) / w}

* The shield and substrate term is a share of the unshunted turns, whose
* loss the shunt does not change
.param allowance = {1 + best_leads / best_metal + arlic_inductor_substrate * (best_bare_metal / best_metal) + arlic_inductor_crowding}

* R at 2.4 GHz: the stated Q or the allowance times the metal at the best
* corner, scaled as the metal's own RF resistance. DC R is the spiral's.
.param stated_q = {arlic_inductor_q + tm1_shunt * (arlic_inductor_q_shunt - arlic_inductor_q)}
.param best = {max(reactance / stated_q, allowance * best_metal)}
.func series(celsius) = {best * metal(rf_sheet(celsius), tm1_rf_sheet(celsius)) / best_metal}
.func spiral(celsius) = {metal(sheet(celsius), tm1_sheet(celsius))}

* shunt, across the parallel L, takes the RF loss above the spiral's DC R,
* and the parallel L is sized so that the pair has the spiral's reactance
* at 2.4 GHz. A series balance inductor would do the same with a few pH,
* which stalls the time step. Loss that shunt can't take, beyond half the
* reactance, stays in direct and so also shows at DC.
.func shunted(rf, dc) = {min(rf - dc, reactance / 2)}
.func shunt(rf, dc) = {(shunted(rf, dc) * shunted(rf, dc) + reactance * reactance) / shunted(rf, dc)}
.func parallel(rf, dc) = {(shunted(rf, dc) * shunted(rf, dc) + reactance * reactance) / reactance / omega}
.func direct(rf, dc) = {dc + (rf - dc) - shunted(rf, dc)}

* turns at the three temperatures
.param series_cold = {series(-40)}
.param series_nominal = {series(27)}
.param series_hot = {series(125)}
.param spiral_cold = {spiral(-40)}
.param spiral_nominal = {spiral(27)}
.param spiral_hot = {spiral(125)}

* elements at the three temperatures
.param direct_cold = {direct(series_cold, spiral_cold)}
.param direct_nominal = {direct(series_nominal, spiral_nominal)}
.param direct_hot = {direct(series_hot, spiral_hot)}
.param parallel_cold = {parallel(series_cold, spiral_cold)}
.param parallel_nominal = {parallel(series_nominal, spiral_nominal)}
.param parallel_hot = {parallel(series_hot, spiral_hot)}
.param shunt_cold = {shunt(series_cold, spiral_cold)}
.param shunt_nominal = {shunt(series_nominal, spiral_nominal)}
.param shunt_hot = {shunt(series_hot, spiral_hot)}

R1 LA b {direct_nominal} tc1={arlic_tc1(direct_cold, direct_nominal, direct_hot)} tc2={arlic_tc2(direct_cold, direct_nominal, direct_hot)}
L2 b LB {parallel_nominal} tc1={arlic_tc1(parallel_cold, parallel_nominal, parallel_hot)} tc2={arlic_tc2(parallel_cold, parallel_nominal, parallel_hot)}
R2 b LB {shunt_nominal} tc1={arlic_tc1(shunt_cold, shunt_nominal, shunt_hot)} tc2={arlic_tc2(shunt_cold, shunt_nominal, shunt_hot)}
C1 LA SUB {cs}
C2 LB SUB {cs}
.ends inductor2
