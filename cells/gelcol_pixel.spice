* gelcol pixel

.subckt gelcol_pixel pd col row creset grst rdrain vdda vss

* array flush
xm1 vdda grst pd vss sg13_hv_nmos w=0.5u l=0.5u $ power-up flush only, small to keep pd capacitance low

* follower and row select
xm2 vdda pd src vss sg13_hv_nmos w=1u l=0.5u $ follower, small gate area so its Cgs lifts pd little during reset (lag), 1/f still within budget
xm3 src row col vss sg13_hv_nmos w=1u l=0.5u $ row select, wide enough that its drop stays flat over the swing

* conditional reset path
* M4 and M5 are drawn as one stack, so mid is a single uncontacted diffusion
* 0.25 um long between the gates (Gat.b1), half of it given to each device.
* The kit would otherwise count two contacted drains on mid.
xm4 mid row pd vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ps=1.68u ad=0.0625p pd=0.75u $ row-gated reset device at the photodiode, pd side contacted
xm5 rdrain creset mid vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p pd=1.68u as=0.0625p ps=0.75u $ column-gated reset device, small to keep the shared mid diffusion small

.ends gelcol_pixel
