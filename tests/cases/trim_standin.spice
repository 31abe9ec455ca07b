* Stand-in for ilpa: an LC tank at the gate, undamped by EN_BIAS, with binary trim capacitors and injection from RFIN under EN_INJ
.subckt ilpa VDDPA VDDH VSS RFIN RFOUT EN_BIAS EN_INJ TRIM0 TRIM1 TRIM2
Rpa VDDPA VSS 1k
Rhigh VDDH VSS 10k

* tank: 1 nH, the fixed capacitor from standin_c and 500 ohm of loss
Ltank gate VSS 1n
Ctank gate VSS {standin_c}
Rtank gate VSS 500

* negative conductance standin_gm, limited by a cubic term
Bcore gate VSS i = v(EN_BIAS, VSS) / v(VDDH, VSS) * (-standin_gm * v(gate, VSS) + 5.33m * v(gate, VSS) * v(gate, VSS) * v(gate, VSS))

* trim capacitors of 0.158 pF a step
Ctrim0 gate trim_node0 0.158p
Ctrim1 gate trim_node1 0.316p
Ctrim2 gate trim_node2 0.632p
Strim0 trim_node0 VSS TRIM0 VSS trim_switch
Strim1 trim_node1 VSS TRIM1 VSS trim_switch
Strim2 trim_node2 VSS TRIM2 VSS trim_switch
.model trim_switch sw vt=1.65 vh=0.1 ron=1 roff=1e9

* injection from a matched RFIN, and RFOUT as a copy of the gate into 50 ohm
Rin RFIN VSS 50
Binject VSS gate i = 2m * v(RFIN, VSS) * v(EN_INJ, VSS) / v(VDDH, VSS)
Eout out_drive VSS gate VSS 2
Rout out_drive RFOUT 50
.ends ilpa
