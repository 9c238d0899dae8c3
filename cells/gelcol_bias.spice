* gelcol bias

.subckt gelcol_bias iref bias_en bias_en_b vbn vbc vbp vdda vss

* reference diode
* The host's current goes straight into the diode. A series switch left a
* node with a few femtofarads between it and the current source, where the
* trapezoidal method rang until its step collapsed.
xm2 iref iref vss vss sg13_hv_nmos w=10u l=2u $ reference diode, half of the sink's lower device

* vbp branch
xm3 vbp iref vss vss sg13_hv_nmos w=9u l=2u $ 1 uA copy, narrowed by a tenth because its 2 V drain adds that much by DIBL
xm4 vbp vbp vdda vdda sg13_hv_pmos w=2u l=2u $ vbp diode at 1 uA, the preamp tails mirror it at this length

* sink line drive
* vbn and vbc carry the gates of every sink in the array, and every select
* kicks them through the sinks' gate-drain capacitance as 640 columns rise
* from the floor. Their diodes run at about 30 uA, so the lines recover within
* about 50 ns instead of microseconds. The mirror has its own PMOS diode so
* that the preamps' turn-on kick on vbp never reaches the sinks.
xm11 mirror iref vss vss sg13_hv_nmos w=9u l=2u $ 1 uA copy, narrowed by a tenth for its 2 V drain as xm3
xm12 mirror mirror vdda vdda sg13_hv_pmos w=2u l=2u $ mirror diode at 1 uA
xm13 vbn mirror vdda vdda sg13_hv_pmos w=60u l=2u $ 30 copies of the mirror diode, a little less than 32 because its 2.7 V drain adds 7% by channel-length modulation
xm14 vbn vbn vss vss sg13_hv_nmos w=320u l=2u $ vbn diode, 32 reference diodes at the reference's density, so a 21 um sink carries about 2 uA
xm15 vbc mirror vdda vdda sg13_hv_pmos w=60u l=2u $ same as xm13
xm16 vbc vbc vss vss sg13_hv_nmos w=27u l=4u $ cascode gate diode, at 24 times the vbn diode's current density so vbc sits 0.26 to 0.3 V above vbn

* power down
xm7 iref bias_en_b vss vss sg13_hv_nmos w=1u l=0.5u $ takes the host's iref to vss and the reference diode down when off
xm9 vbc bias_en_b vss vss sg13_hv_nmos w=1u l=0.5u $ pulls vbc down when off
xm10 vbp bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u $ pulls vbp up when off
xm17 mirror bias_en vdda vdda sg13_hv_pmos w=1u l=0.5u $ turns the line drive off
xm18 vbn bias_en_b vss vss sg13_hv_nmos w=1u l=0.5u $ pulls vbn down when off

* decoupling
xc1 vbn vss cap_cmim w=20u l=20u $ 0.6 pF
xc2 vbc vss cap_cmim w=20u l=20u $ 0.6 pF
xc3 vbp vdda cap_cmim w=26u l=26u $ 1 pF to vdda, where the preamp tails have their sources
xc4 iref vss cap_cmim w=20u l=20u $ 0.6 pF on the reference, which otherwise carries only three gates against the host's current source

.ends gelcol_bias
