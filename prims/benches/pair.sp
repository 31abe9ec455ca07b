Differential pair offset from wiring

.include $HEADER
.include $NETLIST
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* equal gates at half the supply, the drains held at $DRAIN, an ideal tail
Xpair da db ga gb s b $CELL
Vring b 0 dc $RAIL
Itail $TAIL dc $CURRENT
Vdrain_a da 0 dc $DRAIN
Vdrain_b db 0 dc $DRAIN
Vgate_a ga 0 dc $COMMON
Vgate_b gb 0 dc $COMMON

.control
op
let i_a_ua = $SENSE * i(Vdrain_a) * 1e6
let i_b_ua = $SENSE * i(Vdrain_b) * 1e6
let balanced_na = (i_a_ua - i_b_ua) * 1e3
echo "i_a_ua = $&i_a_ua"
echo "i_b_ua = $&i_b_ua"
echo "balanced_na = $&balanced_na"

* the same with $STEP V across the gates, A up
alter Vgate_a dc = $GATE_UP
alter Vgate_b dc = $GATE_DOWN
op
let stepped_na = $SENSE * (i(Vdrain_a) - i(Vdrain_b)) * 1e9

echo "stepped_na = $&stepped_na"
.endc

.end
