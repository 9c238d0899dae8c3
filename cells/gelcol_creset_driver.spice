* 3.3 V driver of a column's conditional-reset line
.subckt gelcol_creset_driver in out vdda vss

* The creset line carries the M5 gates of the column's 478 pixels and its
* wire, about 1 pF, a ninth of a global line's load, so the chain ends at
* a quarter of the line driver's last stage and fits the column's pitch.

* buffer the shifter node
xmn1 n1 in vss vss sg13_hv_nmos w=0.4u l=0.45u $ small, loads the shifter latch node
xmp1 n1 in vdda vdda sg13_hv_pmos w=1u l=0.4u $ 2.5x the NMOS, HV PMOS carries 0.4x per um

* second inversion, so that the line follows the shifter's output
xmn2 n2 n1 vss vss sg13_hv_nmos w=0.4u l=0.45u $ same as xmn1
xmp2 n2 n1 vdda vdda sg13_hv_pmos w=1u l=0.4u $ same as xmp1

* taper up
xmn3 n3 n2 vss vss sg13_hv_nmos w=1u l=0.45u $ taper 2.5
xmp3 n3 n2 vdda vdda sg13_hv_pmos w=2.6u l=0.4u $ taper 2.6

* drive the line
xmn4 out n3 vss vss sg13_hv_nmos w=2.5u l=0.45u $ taper 2.5, 2.6 ns fall (10 to 90%) into 1 pF at the slow corner
xmp4 out n3 vdda vdda sg13_hv_pmos w=6.5u l=0.4u ng=2 $ 2.6x the NMOS, 3.0 ns rise; 3.25 um fingers keep the row low

.ends gelcol_creset_driver
