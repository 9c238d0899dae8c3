* gelcol sample and hold
.subckt gelcol_sample col hold sample sample_b vdda vss
xm1 col sample hold vss sg13_hv_nmos w=0.3u l=0.45u $ minimum switch, its channel charge sets most of the hold step
xm2 col sample_b hold vdda sg13_hv_pmos w=0.7u l=0.45u $ sized against xm1 so the step stays within 0.6 mV at every corner
xc1 hold vss cap_cmim w=18.2u l=18.2u $ 500 fF, kT/C 99 uV at 85 C
.ends gelcol_sample
