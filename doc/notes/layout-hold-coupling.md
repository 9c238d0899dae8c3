# Coupling onto the hold node

## Seen

The first column extraction (`signoff extract signoff/gelcol_column.toml gelcol_column`) gave 2.77 fF between `col` and `hold`, and after the comparator was rewired for symmetry it gave 1.43 fF between `hold` and `comp_clk`. The column bench (`signoff sim signoff/gelcol_column.toml column --corner typical`) then read the dark sample of pixel 1 8.77 mV above the reset level held before the first strobe (7.28 mV at slow, 10.97 mV at fast), although both pixels are the same. The decisions were still right, because the bench compares 25 mV away from Vref.

## Cause

The held sample sits on 500 fF, so 1 fF of wiring moves it by 2 mV for every volt on the other net. In the sampler the `col` and `hold` tracks ran side by side for about 6 um, with the strips of the two switches alternating. In the comparator the `hold` trunk ran 75 um down from the top edge to the input pair, and the `comp_clk` trunk had been given the next lane but one. The 3.3 V strobe edge then lifted the held level by about 9 mV at the moment of the decision.

## Fix

The two sampling switches are stacked in their own rows, so each channel holds one `col` strip and one `hold` strip with their tracks running away from each other. `col` also moved from lane 1 to lane 10. The coupling fell to 0.36 fF.

The comparator's input pair and tail now form its top two rows, right under the sampler, so the `hold` trunk crosses only the tail row. The lanes on either side of `hold` are kept empty and `comp_clk` has its own lane near the middle. The largest switching net on `hold` is now the pair's own drain (0.69 fF), and the same bench reads the dark sample -0.90 mV from the reset level at typical.
