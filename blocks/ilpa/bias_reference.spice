* ILPA switch bias reference: a constant-gm core whose current rises with
* temperature, mirrored into the stage's replica, with a start-up boost.
* en_bias_b is active low: VSS runs the reference, VDDH turns it off and
* pulls out to VSS. out drives the gate-drain node of the replica.
.subckt ilpa_bias_ref vddh en_bias_b out vss
* enable inverter
XMenable_p enable en_bias_b vddh vddh sg13_hv_pmos w=1u l=0.45u
XMenable_n enable en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u
* beta multiplier core
XMcore_diode1 core_gate core_gate vss vss sg13_hv_nmos w=10u l=1u
XMcore_wide1 mirror_gate core_gate degeneration vss sg13_hv_nmos w=10u l=1u
XMcore_wide2 mirror_gate core_gate degeneration vss sg13_hv_nmos w=10u l=1u
XMcore_wide3 mirror_gate core_gate degeneration vss sg13_hv_nmos w=10u l=1u
XMcore_wide4 mirror_gate core_gate degeneration vss sg13_hv_nmos w=10u l=1u
XMcore_wide5 mirror_gate core_gate degeneration vss sg13_hv_nmos w=10u l=1u
XMcore_wide6 mirror_gate core_gate degeneration vss sg13_hv_nmos w=10u l=1u
XMcore_wide7 mirror_gate core_gate degeneration vss sg13_hv_nmos w=10u l=1u
XMcore_wide8 mirror_gate core_gate degeneration vss sg13_hv_nmos w=10u l=1u
XRdegeneration degeneration vss vss rppd w=0.5u l=23.2u b=0
XMcore_source1 core_gate mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMcore_mirror1 mirror_gate mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
* start-up
XMstart_pull1 start_stack1 en_bias_b vddh vddh sg13_hv_pmos w=0.5u l=10u
XMstart_pull2 start_stack2 en_bias_b start_stack1 vddh sg13_hv_pmos w=0.5u l=10u
XMstart_pull3 start_stack3 en_bias_b start_stack2 vddh sg13_hv_pmos w=0.5u l=10u
XMstart_pull4 start_gate en_bias_b start_stack3 vddh sg13_hv_pmos w=0.5u l=10u
XMstart_sense start_gate core_gate vss vss sg13_hv_nmos w=4u l=0.45u
XMstart_cap start_gate enable start_gate start_gate sg13_hv_pmos w=5u l=5u
XMstart_kick mirror_gate start_gate core_gate vss sg13_hv_nmos w=2u l=0.45u
* output and target branches
XMout1 out mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMout2 out mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMout3 out mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMout4 out mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMout5 out mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMtarget_source1 target mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMtarget_source2 target mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMtarget_source3 target mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMtarget_source4 target mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMtarget_source5 target mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMtarget_source6 target mirror_gate vddh vddh sg13_hv_pmos w=2u l=2u
XMtarget1 target target vss vss sg13_hv_nmos w=1u l=0.45u
XMtarget2 target target vss vss sg13_hv_nmos w=1u l=0.45u
* load model
* A 1/30 copy of the 2 kohm, 30 pF and switch-gate load; the amplifier watches a tap
* seven segments from its capacitor, so it drives out past its final value and backs off in time.
XRmodel1 out model1 vss rppd w=0.5u l=3.6625u b=0
XRmodel2 model1 model2 vss rppd w=0.5u l=3.6625u b=0
XRmodel3 model2 model3 vss rppd w=0.5u l=3.6625u b=0
XRmodel4 model3 model4 vss rppd w=0.5u l=3.6625u b=0
XRmodel5 model4 model5 vss rppd w=0.5u l=3.6625u b=0
XRmodel6 model5 model6 vss rppd w=0.5u l=3.6625u b=0
XRmodel7 model6 model7 vss rppd w=0.5u l=3.6625u b=0
XRmodel8 model7 model8 vss rppd w=0.5u l=3.6625u b=0
XRmodel9 model8 model9 vss rppd w=0.5u l=3.6625u b=0
XRmodel10 model9 model10 vss rppd w=0.5u l=3.6625u b=0
XRmodel11 model10 model11 vss rppd w=0.5u l=3.6625u b=0
XRmodel12 model11 model12 vss rppd w=0.5u l=3.6625u b=0
XRmodel13 model12 model13 vss rppd w=0.5u l=3.6625u b=0
XRmodel14 model13 model14 vss rppd w=0.5u l=3.6625u b=0
XRmodel15 model14 model15 vss rppd w=0.5u l=3.6625u b=0
XRmodel16 model15 model16 vss rppd w=0.5u l=3.6625u b=0
XRmodel17 model16 model17 vss rppd w=0.5u l=3.6625u b=0
XRmodel18 model17 model18 vss rppd w=0.5u l=3.6625u b=0
XRmodel19 model18 model19 vss rppd w=0.5u l=3.6625u b=0
XRmodel20 model19 model20 vss rppd w=0.5u l=3.6625u b=0
XRmodel21 model20 model21 vss rppd w=0.5u l=3.6625u b=0
XRmodel22 model21 model22 vss rppd w=0.5u l=3.6625u b=0
XRmodel23 model22 model_tap vss rppd w=0.5u l=3.6625u b=0
XRmodel24 model_tap model24 vss rppd w=0.5u l=3.6625u b=0
XRmodel25 model24 model25 vss rppd w=0.5u l=3.6625u b=0
XRmodel26 model25 model26 vss rppd w=0.5u l=3.6625u b=0
XRmodel27 model26 model27 vss rppd w=0.5u l=3.6625u b=0
XRmodel28 model27 model28 vss rppd w=0.5u l=3.6625u b=0
XRmodel29 model28 model29 vss rppd w=0.5u l=3.6625u b=0
XRmodel30 model29 model vss rppd w=0.5u l=3.6625u b=0
XCmodel model vss cap_cmim w=25.5u l=25.5u
XMmodel_gate1 vss model vss vss sg13_hv_nmos w=7.5u l=0.45u
XMmodel_gate2 vss model vss vss sg13_hv_nmos w=7.5u l=0.45u
XMmodel_gate3 vss model vss vss sg13_hv_nmos w=7.5u l=0.45u
* boost amplifier
* Holds the model node at the target replica voltage; the boost devices only source current.
XMtail1 tail core_gate vss vss sg13_hv_nmos w=10u l=1u
XMpair_model load_gate model_tap tail vss sg13_hv_nmos w=10u l=1u
XMpair_target boost_gate target tail vss sg13_hv_nmos w=10u l=1u
XMload_diode load_gate load_gate vddh vddh sg13_hv_pmos w=10u l=0.45u
XMload boost_gate load_gate vddh vddh sg13_hv_pmos w=10u l=0.45u
XMboost1 out boost_gate vddh vddh sg13_hv_pmos w=10u l=0.45u
XMboost2 out boost_gate vddh vddh sg13_hv_pmos w=10u l=0.45u
* disable
XMoff_core core_gate en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u
XMoff_start start_gate en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u
XMoff_mirror mirror_gate enable vddh vddh sg13_hv_pmos w=1u l=0.45u
XMoff_load load_gate enable vddh vddh sg13_hv_pmos w=1u l=0.45u
XMoff_boost boost_gate enable vddh vddh sg13_hv_pmos w=1u l=0.45u
XMoff_out out en_bias_b vss vss sg13_hv_nmos w=2u l=0.45u
XMoff_model model en_bias_b vss vss sg13_hv_nmos w=1u l=0.45u
.ends ilpa_bias_ref
