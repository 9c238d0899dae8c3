* 1.2 V to 3.3 V level shifter
.subckt gelcol_level_shifter in out out_b vddl vdda vss

* invert the input on vddl
xmn0 in_b in vss vss sg13_hv_nmos w=1u l=0.45u $ drives only the gate of xmn2
xmp0 in_b in vddl vddl sg13_hv_pmos w=2u l=0.4u $ twice the NMOS, the HV PMOS is weak at 1.08 V

* pull the latch down
xmn1 out_b in vss vss sg13_hv_nmos w=2u l=0.45u $ 4.9x the current of xmp1 at 1.08 V gate drive, 3.63 V, ss, -20 C
xmn2 out in_b vss vss sg13_hv_nmos w=2u l=0.45u $ same as xmn1

* hold the latch up
xmp1 out_b out vdda vdda sg13_hv_pmos w=0.3u l=3u $ long and narrow so that xmn1 wins the contention
xmp2 out out_b vdda vdda sg13_hv_pmos w=0.3u l=3u $ same as xmp1

.ends gelcol_level_shifter
