* gelcol column sink

.subckt gelcol_sink col vbn vbc vss
xm1 tail vbn vss vss sg13_hv_nmos w=21u l=2u $ 2.1 times the reference diode, because at its 0.2 V drain it loses 5% to DIBL
xm2 col vbc tail vss sg13_hv_nmos w=20u l=1u $ cascode, wide so it stays in weak inversion at 2 uA
.ends gelcol_sink
