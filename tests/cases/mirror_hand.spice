* Hand-made mirrors of ratio 8.08: a 1 kohm reference and a transconductor
* of 8.08 mS, so the output carries 8.08 times the reference current
.subckt mirror_hand_n IN OUT S B
Rreference IN S 1k
Goutput OUT S IN S 8.08m
.ends mirror_hand_n

.subckt mirror_hand_p IN OUT S B
Rreference S IN 1k
Goutput S OUT S IN 8.08m
.ends mirror_hand_p
