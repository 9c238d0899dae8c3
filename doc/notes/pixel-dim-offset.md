# Dim pixels and the select charge

## What was seen

In frames with lights that the project's frame never uses, a pixel that is never reset read 1.1 to 1.3 mV high at 0.05 and 0.1 times saturation at typical, 1.7 to 1.9 mV high at fast, and up to 1.1 mV low at slow, while brighter pixels were within 2% ("gelcol plan review", section "Review of the drawn column", R34). A never-reset pixel passes three whole select cycles between its row reset and its fourth sample, a pixel with k = 2 one and a pixel with k = 3 none, so the charge that every select cycle moves into the photodiode was the first suspect.

## Cause

Two things add up. The larger, in the model bench's decks, was the simulator's. ngspice limits its time step by the truncation error of every capacitor's charge, and its charge tolerance `chgtol` defaults to 1e-14 C. The M4-M5 middle node holds about 0.25 fF and the photodiode about 23 fF, so that tolerance is 40 V on the middle node and 0.4 V on the photodiode, and the step never follows either of them. The middle node is charged through M5 in weak inversion during the preset, and with the trapezoidal method its level at the end of the preset then depended on the step that the rest of the circuit happened to take.

The model bench's decks of commit 7fff968 at typical were run again with only the tolerance at its default. In the dark column run, the middle node of a never-reset dark pixel ends the preset of each compare at these levels, and its photodiode reads these levels at the hold:

| Select | Middle node, 1e-16 C (V) | Middle node, default (V) | Photodiode, 1e-16 C (V) | Photodiode, default (V) |
|---|---|---|---|---|
| 1 | 1.4355 | 1.5827 | 2.4227 | 2.4240 |
| 2 | 1.4353 | 2.1561 | 2.4221 | 2.4291 |
| 3 | 1.4354 | 1.4492 | 2.4216 | 2.4287 |
| 4 | 1.4355 | 1.6901 | 2.4211 | 2.4301 |

At the bench's tolerance every preset ends at the same level and the dark photodiode loses about 0.5 mV a select. At the default the preset level wanders by 0.7 V and one select lifted the photodiode by 5.1 mV. In the transistor reference the drop of every pixel that is never reset fell by 6.1 to 6.2 mV at the default, 30% of the signal at 0.05 times saturation, the pixel with k = 2 lost 4.2 mV, and the two with k = 3, which pass no whole select, 0.4 to 0.5 mV.

In runs of the same decks before the bench's first commit (typical), the trapezoidal and Gear methods agreed within 0.6 mV on the photodiode at 1e-18 C, and 1e-16 C moved no held sample of the reference by more than 0.015 mV against 1e-18 C.

The other is real, a small dark drop that depends on the index. The model bench measures it on dark pixels that are told which compare resets them, as the reset sample less the fourth sample with the comparator's turn-on kick added:

| Index | Typical (mV) | Slow (mV) | Fast (mV) |
|---|---|---|---|
| 0, never reset | +0.440 | +0.052 | +1.388 |
| 1 | +0.313 | -0.051 | +1.144 |
| 2 | -0.122 | -0.346 | +0.435 |
| 3 | -0.566 | -0.645 | -0.284 |

These are the `offset_kK_mv` figures of `signoff sim signoff/gelcol.toml model --corner CORNER` at commit 7fff968, one run each. A positive offset makes a pixel read high. The never-reset pixel reads highest at fast and lowest at slow, in the same order as the frames of R34, and three selects more than a pixel with k = 3 add 1.0, 0.7 and 1.7 mV at typical, slow and fast.

Beyond the dark drop, each select cycle moves the photodiode back towards the reset level by about 1.25% of the signal it has at the row fall (1.24%, 1.23% and 1.25% at typical, slow and fast in the same runs). The first cycle after a reset, whose row fall comes with no signal, stays within 0.12 mV of the dark pixel's first cycle at typical.

## Fix

The model bench runs its transistor decks at `chgtol=1e-16`, and its comparator deck, which gave the same figures at the default, at the default. The model carries the dark drop after one to four selects (`DARK_DROP1` to `DARK_DROP4`) and the select charge beyond it (`DESELECT_SLOPE`), and the host subtracts the offset of the index before it scales the drop (the overview's section "Reconstruction with the offset by index").

The host removes the dark offsets. Since the decks lift their shunt after the operating point, they lie between -3.5 and -1.1 mV (design note "The simulator's shunt hid a leak from the photodiode").

Two things stay open. The model's select charge is linear in the signal at the row fall, and the transistor steps are not: with the offset taken off, the transistor pixels at 0.05 and 0.1 times saturation read 1.8 to 3.5% more than light times swing at typical and slow, against 0.8 to 1.1% at 0.25 times saturation, and the model reads them 0.6 to 0.9 mV low there (`model_dim`, pending, runs of 7fff968). The reset, crosstalk and reconstruction benches still run at the default charge tolerance, so their select-step figures carry the same numerical error until they are rerun with it. The frame runs at 1e-16.
