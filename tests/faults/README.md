# Planted faults

Each patch here is a slip a designer could make, planted by `signoff run` in a copy of the project and never
applied to the product. The `[[fault]]` entries in `signoff/pll.toml` and `signoff/tdc_core.toml` name the row that must fail once the
patch is in. Signoff reruns that row at every corner, so every fault is aimed at a short bench.

| patch | slip | bench | row that catches it |
|---|---|---|---|
| `fine_bit7_unit_typo.patch` | both halves of the fine bank's bit-7 group are entered with w=1.01u instead of 1.11u | `model` | `band_drift` |
| `band_bit5_transposed_unit.patch` | both capacitors of the band bank's bit-5 group are entered as 4.71u squares instead of 4.17u | `dco` | `band_overlap` |
| `lock_count_not_cleared.patch` | the lock detector's inside count is not cleared by a result outside the window | `logic` | `logic_failures` |
| `layout_ties_missing.patch` | the rails of the TDC core are drawn without their well and substrate ties | `make layout` | `drc` of `signoff/tdc_core.toml` |

The fine-bank slip leaves bit 7, half of the bank, about 9 % short in width. The model bench carries the
fitted bit weights into the model, so the whole fine range shrinks there as on transistors, and one of the eight
temperature ramp cases clamps the fine code and loses lock at tt (least headroom 5 codes against 9 on the clean
tree). The same slip moves the bandwidth to 3.62, 3.84 and 3.92 MHz at tt, slow and fast against 3.42, 3.42 and
2.78 MHz, which the bandwidth row catches only at fast and by 0.02 MHz, so the fault names the ramp row. Half
of bit 6's group, the slip planted on the 7-bit bank, stopped the model bench at 8 bits (two start phases never
locked and the response peaked past the bench's highest modulation), so it failed no row with a value and was
replaced.

The band-bank slip keeps the band code monotonic but adds about nine band units to the step from band 31 to
band 32. At fast the gap falls among the bands that the row judges (overlap -9.8 MHz), while at tt and slow it
does not (91.9 and 83.4 MHz). On the 8-bit bank the earlier slips no longer served: the bit-5 unit entered as
4.71u by 4.17u was covered by the fine span (92.0 MHz at tt, 51.3 MHz at fast), and a doubled group stopped the
DCO from oscillating in band 0 at slow, so the dco bench gave no figure there.

The logic slip makes the lock detector count every result inside the 20 ps window since it was last enabled,
instead of 16 in a row. The first lock still comes, but once the count has reached 16 it stays there, so
after an unlock in TRACK the lock flag never returns. The logic bench's `bias_power_down` case catches it.

## Figures

| fault | row | corner | clean | planted | run |
|---|---|---|---|---|---|
| `fine_bit7_unit_typo` | `band_drift` | tt | 0 | 1 | `signoff sim` of the model bench on a fault copy, against the clean-clone CI run of 3c8b338 |
| `band_bit5_transposed_unit` | `band_overlap` | tt / slow / fast | 92.1 / 83.6 / 103.3 MHz | 91.9 / 83.4 / -9.8 MHz | `signoff sim` of the dco bench on a fault copy, against the clean-clone CI run of 3c8b338 |
| `lock_count_not_cleared` | `logic_failures` | none (logic bench) | 0 | 1 | logic bench under signoff, clean tree and fault copy |

Every figure is from the schematic or the model, since no block is drawn yet.

The layout slip leaves every well and the substrate of the core without a tie, which the kit's latch-up rule
(LU.b, an N+ diffusion in the p-well at most 20 um from a p-well tie) catches on every NMOS device. A first
slip, straps that stop short of their rail, left sources open, and Magic's extraction for LVS of that layout
ran on for minutes without an end, so it was replaced.
