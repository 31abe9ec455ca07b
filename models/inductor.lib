* ARLIC spiral inductor: series L and R, and each end's capacitance to SUB

* Q at 2.4 GHz, the model's best, and the loss on top of the turns' own
* metal that it allows for, both at -40 C and the low end of the TopMetal2
* sheet resistance (doc/inductor.rst)
.param arlic_inductor_q = 17
.param arlic_inductor_allowance = 1.13
.param arlic_inductor_frequency = 2.4e9
.param arlic_pi = 3.141592653589793

* TopMetal2 at that corner: 7.5 mohm/sq at 27 C, 3800 ppm/K, 3 um thick
.param arlic_tm2_sheet = {7.5e-3 * (1 + 3800e-6 * (-40 - 27))}
.param arlic_tm2_thickness = 3e-6

.subckt arlic_inductor LA LB SUB l=1n r=1 cs=10f
L1 LA series {l}
R1 series LB {r}
C1 LA SUB {cs}
C2 LB SUB {cs}
.ends arlic_inductor

* The drawn spiral as the kit's LVS deck reads it: d is the outer diameter
* across flats less two widths and nr_r = 1, because the deck counts a
* spiral drawn in one piece as one turn. turns, which the deck does not
* compare, gives the inner diameter back. L is the modified Wheeler figure,
* and R the larger of what the stated Q and the turns' own metal at 2.4 GHz
* (skin depth under one face) with the allowance give.
.subckt inductor2 LA LB SUB w=2u s=2u d=20u nr_r=1 turns=2 cs=10f
.param outer = {d + 2 * w}
.param inner = {outer - 2 * turns * w - 2 * (turns - 1) * s}
.param fill = {(outer - inner) / (outer + inner)}
.param inductance = {2.25 * 4e-7 * arlic_pi * turns * turns * (outer + inner) / 2 / (1 + 3.55 * fill)}
.param wire = {16 * tan(arlic_pi / 8) * (turns * (inner + w) / 2 + (w + s) * turns * (turns - 1) / 2)}
.param resistivity = {arlic_tm2_sheet * arlic_tm2_thickness}
.param depth = {sqrt(resistivity / (arlic_pi * arlic_inductor_frequency * 4e-7 * arlic_pi))}
.param metal = {resistivity / (depth * (1 - exp(-arlic_tm2_thickness / depth))) * wire / w}
.param stated = {2 * arlic_pi * arlic_inductor_frequency * inductance / arlic_inductor_q}
.param series = {max(stated, arlic_inductor_allowance * metal)}
X1 LA LB SUB arlic_inductor l={inductance} r={series} cs={cs}
.ends inductor2
