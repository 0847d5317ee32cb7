# Planted faults

Each patch here is a slip a designer could make, planted by `signoff run` in a copy of the project and never
applied to the product. The `[[fault]]` entries in `signoff/pll.toml` name the row that must fail once the
patch is in. Signoff reruns that row at every corner, so every fault is aimed at a short bench.

| patch | slip | bench | row that catches it |
|---|---|---|---|
| `fine_bit6_half_group.patch` | the tn half of the fine bank's bit-6 group has 32 units instead of 64 | `model` | `bandwidth` |
| `band_bit5_double_group.patch` | both capacitors of the band bank's bit-5 group are entered with m=64 instead of 32 | `dco` | `band_overlap` |
| `lock_count_not_cleared.patch` | the lock detector's inside count is not cleared by a result outside the window | `logic` | `logic_failures` |

The fine-bank slip leaves bit 6 with about two thirds of its step (19.6 MHz against 28.3 MHz at band 43
and tt on the 8-bit bank, DCO bench deck, clean tree and fault copy). The model bench carries the fitted bit
weights into the model, and GAIN compares two codes either side of the middle of the range. Codes 96 and 160
differ in bits 7 and 6, so the slip moves the DCO by 38.4 MHz between them against 28.7 MHz, a gain about a
third high that does not hold at the codes the loop tracks on, and the normaliser sets the wrong loop gains.
On the 7-bit bank, where GAIN compared codes 32 and 96, it read 0.47 to 0.49 ps a code at tt in six of the
eight start phases and 0.70 in the other two, against 0.58 for the fitted bank over its whole range, and the
bandwidth left its 2.1 to 3.9 MHz at every corner. On the 8-bit bank at tt the normaliser set Kp to 0.076 to
0.079 code/ps in six of the eight phases against 0.104 on the clean tree, and in two of them the closed-loop
response does not fall below -3 dB by 6.94 MHz, so the bench gives no bandwidth (model bench by hand).

The band-bank slip keeps the band code monotonic but adds about 32 band units to the step from band 31 to
band 32. At fast the gap falls among the bands that the row judges (overlap -279.7 MHz), while at tt it does
not and the smallest overlap stays 91.7 MHz. An earlier slip, the bit-5 unit entered as
4.71u, opened a gap of 35.5 MHz on the 7-bit fine bank but is covered by the 8-bit bank's 105 to 127 MHz span
(92.0 MHz at tt, 51.3 MHz at fast), so the patch was re-aimed.

The logic slip makes the lock detector count every result inside the 20 ps window since it was last enabled,
instead of 16 in a row. The first lock still comes, but once the count has reached 16 it stays there, so
after an unlock in TRACK the lock flag never returns. The logic bench's `bias_power_down` case catches it.

## Figures

| fault | row | corner | clean | planted | run |
|---|---|---|---|---|---|
| `fine_bit6_half_group` | `bandwidth` | tt | 3.42 MHz | none: in 2 of 8 phases the response does not fall below -3 dB by 6.94 MHz, and the bench exits 1 (2.31 to 3.08 MHz in the others, 2 of 8 cold starts never lock) | model bench by hand at tt on the 8-bit bank, clean tree and fault copy; slow and fast not run by hand |
| `band_bit5_double_group` | `band_overlap` | tt / slow / fast | 92.1 / 83.6 / 103.3 MHz | 91.7 / not run / -279.7 MHz | dco bench by hand on the 8-bit bank, clean tree and fault copy |
| `lock_count_not_cleared` | `logic_failures` | none (logic bench) | 0 | 1 | logic bench under signoff, clean tree and fault copy |

Every figure is from the schematic or the model, since no block is drawn yet.