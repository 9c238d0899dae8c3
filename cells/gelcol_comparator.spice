* gelcol column comparator
.subckt gelcol_comparator hold vref vbp comp_en comp_en_b comp_clk decision vdda vddl vss

* preamp tail and power gate
xm1 tail vbp vdda vdda sg13_hv_pmos w=24u l=2u $ 12 uA, twelve times the vbp diode at its length
xm2 common comp_en_b tail vdda sg13_hv_pmos w=2u l=0.5u $ gate on the tail drain, so the tail gate charge moves least at enable

* The tail takes charge from vbp when its channel leaves triode at enable, and
* all columns do so at once. A dummy channel switched on at the same edge
* hands it back. It has its own driver, so the comp_en line does not carry it.
xm3 dummy vbp dummy vdda sg13_hv_pmos w=6u l=2u $ a quarter of the tail area at its length, so it tracks the tail overdrive
xm4 dummy comp_en_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ dummy driver
xm5 dummy comp_en_b vss vss sg13_hv_nmos w=0.5u l=0.5u $ dummy driver

* Input pair in halves for the common-centroid layout. All columns switch on
* together and kick the shared vref line, which must settle before the strobe,
* so each side is 7 um2 and its input capacitance stays near 18 fF.
xm6 drain_a hold common vdda sg13_hv_pmos w=7u l=0.5u $ hold half, separate instance for its own mismatch draw
xm7 drain_a hold common vdda sg13_hv_pmos w=7u l=0.5u $ hold half
xm8 drain_b vref common vdda sg13_hv_pmos w=7u l=0.5u $ vref half
xm9 drain_b vref common vdda sg13_hv_pmos w=7u l=0.5u $ vref half

* Cascodes with the gate at vss keep the load and latch swings off the inputs.
* Each sits in its own n-well tied to its source, because with the well at
* vdda the operating point of the whole array fails to converge.
xm10 pre_a vss drain_a drain_a sg13_hv_pmos w=2u l=1u $ cascode, long enough to stay saturated with the whole tail current
xm11 pre_b vss drain_b drain_b sg13_hv_pmos w=2u l=1u $ cascode, matched to xm10

* Loads are NMOS held in triode. They keep pre_a and pre_b near 0.3 V when
* on and at vss when off, so these nodes move little at enable. A larger load
* lets a preamp with the whole tail current on one side push its cascode out
* of saturation, and the array then kicks vref far harder.
xm12 pre_a vdda vss vss sg13_hv_nmos w=1u l=16u $ about 50 kOhm, gain near 5, long for matching
xm13 pre_b vdda vss vss sg13_hv_nmos w=1u l=16u $ matched to xm12

* strobe gated by enable
xm14 strobe_b comp_clk vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm15 strobe_b comp_en vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm16 strobe_b comp_clk nand_mid vss sg13_hv_nmos w=1u l=0.5u $ nand pull-down, small to keep the clock line light
xm17 nand_mid comp_en vss vss sg13_hv_nmos w=1u l=0.5u $ nand pull-down

* StrongARM latch with a starved tail. The tail runs whenever the comparator
* is enabled and the strobe only releases the resets, so the tail node does
* not swing at the strobe and kick the preamp.
xm18 latch_tail comp_en_b vdda vdda sg13_hv_pmos w=0.5u l=6u $ about 7 uA, keeps the latch inputs near threshold for low offset
xm19 side_a pre_a latch_tail vdda sg13_hv_pmos w=8u l=0.5u $ latch input, 4 um2, its offset divides by the preamp gain
xm20 side_b pre_b latch_tail vdda sg13_hv_pmos w=8u l=0.5u $ latch input, matched to xm19
xm21 out_a out_b side_a vdda sg13_hv_pmos w=4u l=0.5u $ cross-coupled pmos
xm22 out_b out_a side_b vdda sg13_hv_pmos w=4u l=0.5u $ cross-coupled pmos
xm23 out_a out_b vss vss sg13_hv_nmos w=2u l=0.5u $ cross-coupled nmos
xm24 out_b out_a vss vss sg13_hv_nmos w=2u l=0.5u $ cross-coupled nmos

* latch reset
xm25 out_a strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ output reset
xm26 out_b strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ output reset
xm27 side_a strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ internal reset, carries the tail current between strobes
xm28 side_b strobe_b vss vss sg13_hv_nmos w=1u l=0.5u $ internal reset

* latch output buffers
xm29 clear_b out_a vdda vdda sg13_hv_pmos w=1u l=0.5u $ equal loads on both latch outputs whatever the held state
xm30 clear_b out_a vss vss sg13_hv_nmos w=1u l=0.5u $ buffer pull-down
xm31 set_b out_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ matched to xm29
xm32 set_b out_b vss vss sg13_hv_nmos w=1u l=0.5u $ buffer pull-down

* Hold the decision in a set-reset latch, so that it stays valid after the
* strobe falls and only changes when a compare gives the other answer.
xm33 below set_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm34 below below_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm35 below set_b set_mid vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm36 set_mid below_b vss vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm37 below_b clear_b vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm38 below_b below vdda vdda sg13_hv_pmos w=1u l=0.5u $ nand pull-up
xm39 below_b clear_b clear_mid vss sg13_hv_nmos w=1u l=0.5u $ nand stack
xm40 clear_mid below vss vss sg13_hv_nmos w=1u l=0.5u $ nand stack

* output inverter on vddl
xm41 decision below_b vddl vddl sg13_hv_pmos w=4u l=0.5u $ thick oxide for the 3.3 V gate, wide for drive at 1.08 V
xm42 decision below_b vss vss sg13_hv_nmos w=1u l=0.5u $ thick oxide for the 3.3 V gate
.ends gelcol_comparator
