* gelcol column comparator
.subckt gelcol_comparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl vss

* preamp tail and power gate
xm1 tail vbp vdda vdda sg13_hv_pmos w=24u l=2u $ 12 uA, twelve times the vbp diode at its length
xm2 common comp_en_b tail vdda sg13_hv_pmos w=2u l=0.5u $ gate on the tail drain, so the tail gate charge moves least at enable

* Input pair in halves for the common-centroid layout. All columns switch on
* together and kick the shared vref line, which must settle before the strobe,
* so each side is 7 um2 and its input capacitance stays near 18 fF.
xm3 drain_a hold common vdda sg13_hv_pmos w=7u l=0.5u $ hold half, separate instance for its own mismatch draw
xm4 drain_a hold common vdda sg13_hv_pmos w=7u l=0.5u $ hold half
xm5 drain_b vref common vdda sg13_hv_pmos w=7u l=0.5u $ vref half
xm6 drain_b vref common vdda sg13_hv_pmos w=7u l=0.5u $ vref half

* Cascodes with the gate at vss keep the load and latch swings off the inputs.
* Each sits in its own n-well tied to its source, because with the well at
* vdda the operating point of the array fails to converge.
xm7 pre_a vss drain_a drain_a sg13_hv_pmos w=2u l=1u $ cascode, long enough to keep 0.5 V across at the fast corner
xm8 pre_b vss drain_b drain_b sg13_hv_pmos w=2u l=1u $ cascode, matched to xm7

* Loads are NMOS held in triode. They keep pre_a and pre_b near 0.3 V when
* on and at vss when off, so these nodes hardly move at enable.
xm9 pre_a vdda vss vss sg13_hv_nmos w=1u l=16u $ about 50 kOhm, long for matching
xm10 pre_b vdda vss vss sg13_hv_nmos w=1u l=16u $ matched to xm9

* strobe gated by enable
xm11 strobe_b comp_clk vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm12 strobe_b comp_en vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm13 strobe_b comp_clk nand_mid vss sg13_hv_nmos w=1u l=0.5u $ nand pull-down, small to keep the clock line light
xm14 nand_mid comp_en vss vss sg13_hv_nmos w=1u l=0.5u $ nand pull-down

* StrongARM latch with a starved tail. The tail runs whenever the comparator
* is enabled and the strobe only releases the resets, so the tail node does
* not swing at the strobe and kick the inputs.
xm15 latch_tail comp_en_b vdda vdda sg13_hv_pmos w=0.5u l=6u $ about 7 uA, keeps the latch inputs near threshold for low offset
xm16 side_a pre_a latch_tail vdda sg13_hv_pmos w=8u l=0.5u $ latch input, 4 um2, its offset divides by the preamp gain
xm17 side_b pre_b latch_tail vdda sg13_hv_pmos w=8u l=0.5u $ latch input, matched to xm16
xm18 out_a out_b side_a vdda sg13_hv_pmos w=4u l=0.5u $ cross-coupled pmos
xm19 out_b out_a side_b vdda sg13_hv_pmos w=4u l=0.5u $ cross-coupled pmos
xm20 out_a out_b vss vss sg13_hv_nmos w=2u l=0.5u $ cross-coupled nmos
xm21 out_b out_a vss vss sg13_hv_nmos w=2u l=0.5u $ cross-coupled nmos

* latch reset
xm22 out_a strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ output reset
xm23 out_b strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ output reset
xm24 side_a strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ internal reset, carries the tail current between strobes
xm25 side_b strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ internal reset

* latch output buffers
xm26 clear_b out_a vdda vdda sg13_hv_pmos w=1u l=0.5u $ equal loads on both latch outputs whatever the held state
xm27 clear_b out_a vss vss sg13_hv_nmos w=1u l=0.5u $ buffer pull-down
xm28 set_b out_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ matched to xm26
xm29 set_b out_b vss vss sg13_hv_nmos w=1u l=0.5u $ buffer pull-down

* Hold the decision in a set-reset latch, so that it stays valid after the
* strobe falls and only changes when a compare gives the other answer.
xm30 below set_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm31 below below_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm32 below set_b set_mid vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm33 set_mid below_b vss vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm34 below_b clear_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm35 below_b below vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm36 below_b clear_b clear_mid vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm37 clear_mid below vss vss sg13_hv_nmos w=1u l=0.5u $ nand stack

* output inverter on vddl
xm38 decision below_b vddl vddl sg13_hv_pmos w=4u l=0.5u $ thick oxide for the 3.3 V gate, wide for drive at 1.08 V
xm39 decision below_b vss vss sg13_hv_nmos w=1u l=0.5u $ thick oxide for the 3.3 V gate
.ends gelcol_comparator
