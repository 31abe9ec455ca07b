* Hand-made pairs of one 20 um device a half, with 1 ohm in series with
* one source: at 100 uA a half the offset is 100 uV. Each bulk is on its
* own source, because the body effect would add about a fifth (n) or two
* fifths (p) to the 100 uV.
.subckt pair_hand_n_a DA DB GA GB S B
XA DA GA SA SA sg13_hv_nmos w=20u l=1u
Rdegenerate SA S 1
XB DB GB S S sg13_hv_nmos w=20u l=1u
.ends pair_hand_n_a

.subckt pair_hand_n_b DA DB GA GB S B
XA DA GA S S sg13_hv_nmos w=20u l=1u
XB DB GB SB SB sg13_hv_nmos w=20u l=1u
Rdegenerate SB S 1
.ends pair_hand_n_b

.subckt pair_hand_p_a DA DB GA GB S B
XA DA GA SA SA sg13_hv_pmos w=20u l=1u
Rdegenerate S SA 1
XB DB GB S S sg13_hv_pmos w=20u l=1u
.ends pair_hand_p_a

* the gates crossed, so that raising GA raises B's current
.subckt pair_hand_n_crossed DA DB GA GB S B
XA DA GB S B sg13_hv_nmos w=20u l=1u
XB DB GA S B sg13_hv_nmos w=20u l=1u
.ends pair_hand_n_crossed

* a device with no model
.subckt pair_hand_broken DA DB GA GB S B
XA DA GA S B no_such_device w=20u l=1u
XB DB GB S B sg13_hv_nmos w=20u l=1u
.ends pair_hand_broken
