* 3.3 V line driver for the array's row and global lines
.subckt gelcol_line_driver in out vdda vss

* buffer the shifter node
xmn1 n1 in vss vss sg13_hv_nmos w=0.4u l=0.45u $ small, loads the shifter latch node
xmp1 n1 in vdda vdda sg13_hv_pmos w=1u l=0.4u $ 2.5x the NMOS, HV PMOS carries 0.4x per um

* taper up
xmn2 n2 n1 vss vss sg13_hv_nmos w=1u l=0.45u $ taper 2.5
xmp2 n2 n1 vdda vdda sg13_hv_pmos w=2.6u l=0.4u $ taper 2.6
xmn3 n3 n2 vss vss sg13_hv_nmos w=3u l=0.45u $ taper 3, one finger
xmp3 n3 n2 vdda vdda sg13_hv_pmos w=8u l=0.4u $ taper 3, one finger

* drive the line
* The driver sits at the array's edge, where height costs nothing, so its
* wide devices are drawn in few long fingers: each finger is one device in
* the extraction that every bench simulates. A 13 um HV gate finger adds
* a few picoseconds of gate delay against 6 ns edges.
xmn4 out n3 vss vss sg13_hv_nmos w=10u l=0.45u ng=2 $ 6 ns fall into 9 pF at the slow corner
xmp4 out n3 vdda vdda sg13_hv_pmos w=26u l=0.4u ng=2 $ 2.6x the NMOS, 7 ns rise into 9 pF at the slow corner

.ends gelcol_line_driver
