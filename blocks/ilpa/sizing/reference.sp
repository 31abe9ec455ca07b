ILPA sizing: the bias reference's start-up into the stage's bias network

@HEADER@
.include devices.spice

Vhigh high 0 dc {vddh}
Venable enable_b 0 dc 0 pulse({vddh} 0 @EDGE@ 1n 1n 1 2)
Xreference high enable_b reference 0 ilpa_bias_ref
Xreplica reference reference 0 0 replica
@RBIAS@
Xbias_capacitor bias 0 cap_cmim w=@BIAS_SIDE@ l=@BIAS_SIDE@
Xswitch drain bias 0 0 switch
Vdrain drain 0 dc {vdd}

.control
tran @STEP@ @STOP@ 0 @STEP@
let quiescent = -i(Vdrain)
linearize quiescent
wrdata wave.txt quiescent
.endc

.end
