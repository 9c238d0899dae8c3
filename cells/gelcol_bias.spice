* gelcol bias

.subckt gelcol_bias iref bias_en bias_en_b vbn vbc vbp vdda vss

* reference input
xm1 iref bias_en vbn vss sg13_hv_nmos w=2u l=0.5u $ input switch, wide so its drop stays small at 1 uA
xm2 vbn vbn vss vss sg13_hv_nmos w=10u l=2u $ reference diode, half of the sink's lower device

* vbp branch
xm3 vbp vbn vss vss sg13_hv_nmos w=9u l=2u $ 1 uA copy, narrowed by a tenth because its 2 V drain adds that much by DIBL
xm4 vbp vbp vdda vdda sg13_hv_pmos w=2u l=2u $ vbp diode at 1 uA, the preamp tails mirror it at this length

* vbc branch
xm5 vbc vbp vdda vdda sg13_hv_pmos w=2u l=2u $ 1 uA copy of the vbp diode
xm6 vbc vbc vss vss sg13_hv_nmos w=1u l=4u $ cascode gate diode, 20 times weaker than the reference so vbc sits 0.26 to 0.3 V above vbn

* power down
xm7 iref bias_en_b vss vss sg13_hv_nmos w=1u l=0.5u $ takes the host's iref to vss when off
xm8 vbn bias_en_b vss vss sg13_hv_nmos w=1u l=0.5u $ pulls vbn down when off
xm9 vbc bias_en_b vss vss sg13_hv_nmos w=1u l=0.5u $ pulls vbc down when off
xm10 vbp bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u $ pulls vbp up when off

* decoupling
xc1 vbn vss cap_cmim w=20u l=20u $ 0.6 pF
xc2 vbc vss cap_cmim w=20u l=20u $ 0.6 pF
xc3 vbp vdda cap_cmim w=26u l=26u $ 1 pF to vdda, where the preamp tails have their sources

.ends gelcol_bias
