* gelcol pixel

.subckt gelcol_pixel pd col row creset grst rdrain vdda vss

* array flush
xm1 vdda grst pd vss sg13_hv_nmos w=0.5u l=0.5u $ array flush at the start of every frame, small to keep pd capacitance low

* follower and row select
xm2 vdda pd src vss sg13_hv_nmos w=1u l=0.5u $ follower, small gate area so its Cgs lifts pd little during reset (lag), 1/f still within budget
xm3 src row col vss sg13_hv_nmos w=1u l=0.5u $ row select, wide enough that its drop stays flat over the swing

* conditional reset path
* M4 and M5 are drawn as one stack, so mid is a single uncontacted diffusion
* 0.25 um long between the gates (Gat.b1), half of it given to each device.
* The kit would otherwise count two contacted drains on mid. Every select
* shares mid's charge with the photodiode, so both devices are narrow.
xm4 mid row pd vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ps=1.28u ad=0.0375p pd=0.55u $ row-gated reset device at the photodiode, narrow and short so the row edges move little charge through mid
xm5 rdrain creset mid vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p pd=1.28u as=0.0375p ps=0.55u $ column-gated reset device, sized as M4 so the creset fall and the row rise move mid by about the same step

.ends gelcol_pixel
