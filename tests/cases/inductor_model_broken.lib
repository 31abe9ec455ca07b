* A deliberately broken copy of the inductor model, for the test that a failed ngspice run fails
.param arlic_inductor_q = 17
.param arlic_inductor_omega = {2 * 3.141592653589793 * 2.4e9}

.subckt arlic_inductor LA LB SUB l=1n r=1 cs=10f
L1 LA series {l}
R1 series LB {r * undefined_scale}
C1 LA SUB {cs}
C2 LB SUB {cs}
.ends arlic_inductor
