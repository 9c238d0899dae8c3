* gelcol photodiode
.subckt gelcol_photodiode pd vss

* Junction
* The kit's dantenna model carries a soft breakdown that leaks 0.1 to 1 nA at
* the reset level whatever the junction size, which is more than the signal
* current. This bench junction keeps its area and edge capacitance and forward
* currents, and leaves the breakdown out.
dpd_area vss pd photodiode_area area=29.16 $ 5.4 x 5.4 um, 20 fF at 1.5 V with the edge
dpd_edge vss pd photodiode_edge area=21.6 $ perimeter of the same square, in um
.model photodiode_area d (is=2.315e-19 n=1.009 isr=7.413e-19 xti=5.039 cj0=9.371e-16 m=0.3036 vj=0.696 fc=0.5)
.model photodiode_edge d (is=3.851e-21 n=1.022 isr=1.011e-17 xti=3 cj0=1.821e-17 m=0.01923 vj=0.598 fc=0.5)
.ends gelcol_photodiode
