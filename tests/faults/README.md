# Planted faults

Each patch here is a slip a designer could make, planted by `signoff run` in a copy of the project and never
applied to the product. The `[[fault]]` entries in `signoff/pll.toml` name the row that must fail once the
patch is in. Signoff reruns that row at every corner, so every fault is aimed at a short bench.

| patch | slip | bench | row that catches it |
|---|---|---|---|
| `fine_bit6_half_group.patch` | the tn half of the fine bank's bit-6 group has 32 units instead of 64 | `model` | `bandwidth` |
| `band_bit5_wide_unit.patch` | both capacitors of the band bank's bit-5 group are entered with w=4.71u instead of 4.17u | `dco` | `band_overlap` |
| `lock_count_not_cleared.patch` | the lock detector's inside count is not cleared by a result outside the window | `logic` | `logic_failures` |

The fine-bank slip leaves bit 6 with about two thirds of its step (19.6 MHz against 28.3 MHz at band 43
and tt on the 8-bit bank, DCO bench deck, clean tree and fault copy). The model bench carries the fitted bit
weights into the model, and GAIN compares two codes either side of the middle of the range. Codes 96 and 160
differ in bits 7 and 6, so the slip moves the DCO by 38.4 MHz between them against 28.7 MHz, a gain about a
third high that does not hold at the codes the loop tracks on, and the normaliser sets the wrong loop gains.
On the 7-bit bank, where GAIN compared codes 32 and 96, it read 0.47 to 0.49 ps a code at tt in six of the
eight start phases and 0.70 in the other two, against 0.58 for the fitted bank over its whole range, and the
bandwidth left its 2.1 to 3.9 MHz at every corner.

The band-bank slip keeps the band code monotonic but widens the step from band 31 to band 32 to 75.8 MHz at
tt, against a fine span of 40.3 MHz, so a gap of 35.5 MHz opens between the two bands. At slow both bands
lie below the 3.90 to 4.10 GHz that the row judges, so only tt and fast catch it.

The logic slip makes the lock detector count every result inside the 20 ps window since it was last enabled,
instead of 16 in a row. The first lock still comes, but once the count has reached 16 it stays there, so
after an unlock in TRACK the lock flag never returns. The logic bench's `bias_power_down` case catches it.

## Figures

| fault | row | corner | clean | planted | run |
|---|---|---|---|---|---|
| `fine_bit6_half_group` | `bandwidth` | tt / slow / fast | 3.28 / 2.46 / 2.80 MHz | 5.18 / 5.62 / 5.44 MHz | model bench under signoff, clean tree and fault copy, 7-bit fine bank (not rerun on the 8-bit bank) |
| `band_bit5_wide_unit` | `band_overlap` | tt / slow / fast | 27.2 / 22.5 / 33.0 MHz | -35.5 / 22.4 / -22.7 MHz | dco bench under signoff, clean tree and fault copy |
| `lock_count_not_cleared` | `logic_failures` | none (logic bench) | 0 | 1 | logic bench under signoff, clean tree and fault copy |

Every figure is from the schematic or the model, since no block is drawn yet.