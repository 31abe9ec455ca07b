Current mirror ratio at 1 V across the output

.include $HEADER
.include $NETLIST
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* source and ring at $RAIL, the reference current into IN, the output
* held 1 V from the source
Xmirror in out s b $CELL
Vsource s 0 dc $RAIL
Vring b 0 dc $RAIL
Ireference $FEED dc $REFERENCE
Voutput out s dc $OUTPUT

.control
op
let i_out_ua = $SENSE * i(Voutput) * 1e6
let vgs_v = abs(v(in) - v(s))
echo "i_out_ua = $&i_out_ua"
echo "vgs_v = $&vgs_v"
.endc

.end
