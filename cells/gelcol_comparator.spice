* gelcol column comparator
.subckt gelcol_comparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl vss

* preamp tail and power gate
xm1 tail vbp vdda vdda sg13_hv_pmos w=24u l=2u $ 12 uA, twelve times the vbp diode at its length
xm2 common comp_en_b tail vdda sg13_hv_pmos w=2u l=0.5u $ gate on the tail drain, so vbp sees only the tail's own channel change

* Input pair in halves for the common-centroid layout. Every column loads the
* shared vref line with this pair and all of them switch on together, so the
* pair is kept at 7 um2 a side to let the line settle before the strobe.
xm3 pre_a hold common vdda sg13_hv_pmos w=7u l=0.5u $ hold half, separate instance for its own mismatch draw
xm4 pre_a hold common vdda sg13_hv_pmos w=7u l=0.5u $ hold half
xm5 pre_b vref common vdda sg13_hv_pmos w=7u l=0.5u $ vref half
xm6 pre_b vref common vdda sg13_hv_pmos w=7u l=0.5u $ vref half

* Loads are NMOS held in triode. They keep the drains near 0.3 V when on and
* at vss when off, so the drains hardly move at enable.
xm7 pre_a vdda vss vss sg13_hv_nmos w=1u l=16u $ about 50 kOhm, gain near 6, long for matching
xm8 pre_b vdda vss vss sg13_hv_nmos w=1u l=16u $ matched to xm7

* strobe gated by enable
xm9 strobe_b comp_clk vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm10 strobe_b comp_en vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm11 strobe_b comp_clk nand_mid vss sg13_hv_nmos w=1u l=0.5u $ nand pull-down, small to keep the clock line light
xm12 nand_mid comp_en vss vss sg13_hv_nmos w=1u l=0.5u $ nand pull-down

* strongarm latch
xm13 latch_tail comp_en_b vdda vdda sg13_hv_pmos w=0.5u l=6u $ starved tail, about 7 uA, keeps the latch inputs near threshold
xm14 side_a pre_a latch_tail vdda sg13_hv_pmos w=8u l=0.5u $ latch input, 4 um2, its offset divides by the preamp gain
xm15 side_b pre_b latch_tail vdda sg13_hv_pmos w=8u l=0.5u $ latch input, matched to xm14
xm16 out_a out_b side_a vdda sg13_hv_pmos w=4u l=0.5u $ cross-coupled pmos
xm17 out_b out_a side_b vdda sg13_hv_pmos w=4u l=0.5u $ cross-coupled pmos
xm18 out_a out_b vss vss sg13_hv_nmos w=2u l=0.5u $ cross-coupled nmos
xm19 out_b out_a vss vss sg13_hv_nmos w=2u l=0.5u $ cross-coupled nmos

* latch reset
xm20 out_a strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ output reset
xm21 out_b strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ output reset
xm22 side_a strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ internal reset, clears the last decision from side_a
xm23 side_b strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ internal reset

* latch output buffers
xm24 clear_b out_a vdda vdda sg13_hv_pmos w=1u l=0.5u $ equal loads on both latch outputs whatever the held state
xm25 clear_b out_a vss vss sg13_hv_nmos w=1u l=0.5u $ buffer pull-down
xm26 set_b out_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ matched to xm24
xm27 set_b out_b vss vss sg13_hv_nmos w=1u l=0.5u $ buffer pull-down

* Hold the decision in a set-reset latch, so that it stays valid after the
* strobe falls and only changes when a compare gives the other answer.
xm28 below set_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm29 below below_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm30 below set_b set_mid vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm31 set_mid below_b vss vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm32 below_b clear_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm33 below_b below vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm34 below_b clear_b clear_mid vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm35 clear_mid below vss vss sg13_hv_nmos w=1u l=0.5u $ nand stack

* output inverter on vddl
xm36 decision below_b vddl vddl sg13_hv_pmos w=4u l=0.5u $ thick oxide for the 3.3 V gate, wide for drive at 1.08 V
xm37 decision below_b vss vss sg13_hv_nmos w=1u l=0.5u $ thick oxide for the 3.3 V gate
.ends gelcol_comparator
