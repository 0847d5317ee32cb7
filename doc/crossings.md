# Crossings

The design is signed off at three corners: tt, slow (ss devices, 1.14 V, 125 C, worst-case resistors,
capacitors and HBTs) and fast (ff devices, 1.26 V, -40 C, best-case passives). They pair slow devices with
heat and fast devices with cold, so a block that is worst with slow devices in the cold, with fast devices
hot at the low supply, or with the passives moving against the transistors is never simulated. `make
crossings` runs the shortest bench of each analog block at four corners between the signed ones
(`benches/crossings.py`) and judges each figure against the row or working condition that applies. It
never runs the tdc bench, the model bench or the loop, which take 40 to 110 minutes a corner.

## Corners

| crossing | devices | vdd | temperature | res, cap, hbt | coil L and R factors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | typical | 1.0, 1.0 |
| ff_hot | ff | 1.14 V | 125 C | typical | 1.0, 1.0 |
| ff_wcs | ff | 1.26 V | -40 C | wcs | 1.03, 1.1 |
| ss_bcs | ss | 1.14 V | 125 C | bcs | 0.97, 0.9 |

The two device crossings keep typical passives and a typical coil, because the passives' own spread is
taken by the last two. Those are the fast and slow corners with only the passive corner swapped, so any
difference from the signed corner comes from the passives. The coil is the project's own model, and its
factors go with the passives. The TDC rings contain no passive device, so they give exactly the fast and
slow figures at ff_wcs and ss_bcs.

## How a crossing is run

For each crossing the script writes the model header and the leaf netlist in the form signoff hands a
bench, and runs the bench scripts with the same `SIGNOFF_*` variables. The benches therefore read a
crossing exactly as they read a signed corner. Three benches run at each crossing, one after the other,
each with at most two ngspice runs at a time:

1. `dco_bench.py` runs every band at fine code 0 and the bands near 3.90 to 4.10 GHz at fine code 255.
2. `divider_check.py --bias` drives the divide-by-2, the divide-by-16, the output `cml2cmos` and the bias
   from a 4.0 GHz tank source at the weakest differential swing that any band in 3.90 to 4.10 GHz showed at
   that crossing (from the DCO bench's band table), and at the tank's mean common mode. The bench takes at
   most 2.0 V pp, so a larger swing would be driven at 2.0 V. With `--bias`, zero-volt sources in the two
   bias outputs read their currents. Without it the deck that the loop and model benches share is unchanged.
3. `tdc_rings.py --sizing` runs the slow ring at every enabled count that the logic's count search reaches
   from the reset words (6 to 13 buffers, in `ring_cal`'s order), then the pair search of `tdc_rings.py`
   around the count whose period lies nearest the 240 ps target.

A bench that exits with an error fails every figure it owns, with its last message, and the divider fails
when the DCO gave no swing. The script writes `crossings.md` and `crossings.csv` in its run folder and exits
1 when any check failed or was not run. `--crossing tt` (or slow, fast) runs a signed corner through the same
path for comparison.

| block | figure | condition | source |
|---|---|---|---|
| DCO | `f_lowest_ghz` | at most 3.90 GHz | row band_low |
| DCO | `f_highest_ghz` | at least 4.10 GHz | row band_high |
| DCO | `band_overlap_mhz` | at least 1.0 MHz | row band_overlap |
| DCO | `f_top_ghz` | at most 5.0 GHz | row band_top |
| DCO | `device_v_max` | at most 1.65 V | the kit's limit for the lv devices, as in the DCO bench |
| DCO | `swing_min_v` | at least 0.6 V pp | least swing the divider chain takes at slow (blocks, divide-by-2) |
| divide-by-2, divide-by-16 | `drive_vpp_v` | 0.6 to 2.0 V pp | tank drive used, the DCO's weakest swing |
| divide-by-2, divide-by-16 | `div_period_ns` | 8.000 ns within half a tank cycle | N = 32 at 4.0 GHz |
| divide-by-2, divide-by-16 | `swallow_period_ns` | 8.500 ns within half a tank cycle | a swallow adds one 2 GHz cycle |
| divide-by-2, divide-by-16 | `div_period_spread_ps` | at most 125 ps | no period gains or loses a tank cycle |
| cml2cmos | `f_out_ghz` | 4.0 GHz within 1 % | the output buffer follows the tank |
| cml2cmos | `duty_pct` | 45 to 55 % | working condition |
| bias | `ibias_dco_ua`, `ibias_div_ua` | 25 to 75 uA | starts, and stays within half of the 50 uA its mirrors are sized for |
| tdc_ring | `t_base_ps` | 180 to 330 ps | Ts window, at the count the search settles on |
| tdc_ring | `tres_ps` | 5 to 10 ps | row fine_step's range, as the period difference of the chosen pair |

The duty cycle and bias bands are the script's own working conditions, because no row gives them. Note that
`tres_ps` comes from ring periods alone and is not the TDC's swept fine step.

## Results

Every figure below comes from the schematic with the 8-bit fine bank and the 11.4 um fixed tank capacitor.
The run was `python3 benches/crossings.py --jobs 2 --workdir build/runs/B1_crossings` with the four crossings
alone, in 693 CPU s. The run folder is `build/runs/B1_crossings` of the work tree (not committed). The DCO
rows of the signed columns come from the DCO bench at tt, slow and fast on the same bank
(`build/runs/B1_dco_tt_cf114`, `B1_dco_slow_cf114` and `B1_dco_fast_cf114`, 63, 56 and 65 CPU s), with
`swing_min_v` taken from their band tables by the crossings script's own rule.

The signed corners were not run through the crossings path on the 8-bit bank, so the rows from the dividers
down in the tt, slow and fast columns are from the 7-bit bank. They come from `python3 benches/crossings.py
--jobs 2 --workdir build/crossings` with the four crossings and `--crossing` tt, slow and fast (1445 CPU s),
whose signed DCO figures matched those of the clean-clone CI run on that bank (3.523, 3.361 and 3.638 GHz
lowest, 1.649, 1.550 and 1.726 V stress) and so showed that a crossing reaches the benches as signoff's
corners do. An earlier 7-bit run of the four crossings alone (`build/crossings_first`, 746 CPU s) gave the
same figures. On the 7-bit bank the dividers at tt, slow and fast were driven at 1.75, 1.38 and 1.99 V pp.
Failures are in bold.

| block | figure | limit | ss_cold | ff_hot | ff_wcs | ss_bcs | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|---|
| DCO | `f_lowest_ghz` | <= 3.90 | 3.483 | 3.411 | 3.247 | 3.641 | 3.440 | 3.293 | 3.537 |
| DCO | `f_highest_ghz` | >= 4.10 | 4.424 | 4.364 | 4.176 | 4.610 | 4.393 | 4.331 | 4.431 |
| DCO | `band_overlap_mhz` | >= 1 | 65.1 | 104.2 | 106.4 | 80.3 | 92.1 | 83.6 | 103.3 |
| DCO | `f_top_ghz` | <= 5.0 | 4.424 | 4.364 | 4.176 | 4.610 | 4.393 | 4.331 | 4.431 |
| DCO | `device_v_max` | <= 1.65 | 1.636 | 1.470 | **1.721** | 1.553 | 1.647 | 1.548 | **1.720** |
| DCO | `swing_min_v` | >= 0.6 | 1.99 | 1.29 | 1.93 | 1.40 | 1.74 | 1.36 | 1.97 |
| dividers | `drive_vpp_v` | 0.6 to 2.0 | 1.99 | 1.29 | 1.93 | 1.40 | 1.75 | 1.38 | 1.99 |
| dividers | `div_period_ns` | 7.875 to 8.125 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 | 8.000 |
| dividers | `swallow_period_ns` | 8.375 to 8.625 | 8.500 | 8.500 | 8.500 | 8.500 | 8.500 | 8.500 | 8.500 |
| dividers | `div_period_spread_ps` | <= 125 | 0.14 | 0.07 | 0.50 | 0.16 | 0.07 | 1.15 | 0.20 |
| cml2cmos | `f_out_ghz` | 3.96 to 4.04 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| cml2cmos | `duty_pct` | 45 to 55 | 52.0 | 50.5 | 50.1 | 50.5 | 50.3 | 50.6 | 50.2 |
| bias | `ibias_dco_ua` | 25 to 75 | 37.7 | 70.6 | 37.8 | 64.8 | 51.9 | 56.3 | 49.4 |
| bias | `ibias_div_ua` | 25 to 75 | 37.0 | 69.5 | 37.4 | 62.6 | 51.3 | 55.0 | 48.8 |
| tdc_ring | `t_base_ps` | 180 to 330 | 288.4 | 229.4 | 232.2 | 290.3 | 237.9 | 290.3 | 232.2 |
| tdc_ring | `tres_ps` | 5 to 10 | 6.48 | 7.70 | 6.39 | 7.65 | 7.94 | 7.65 | 6.39 |

The CPU time of `build/runs/B1_crossings` is given below in seconds.

| crossing | DCO | dividers, cml2cmos, bias | rings | total |
|---|---|---|---|---|
| ss_cold | 63 | 32 | 73 | 168 |
| ff_hot | 82 | 34 | 68 | 184 |
| ff_wcs | 57 | 46 | 71 | 174 |
| ss_bcs | 63 | 30 | 74 | 167 |

Every block meets its condition at every crossing but one. The DCO's off band switch sees 1.721 V at ff_wcs
(`xdco.xband.xs5`, band 63, fine code 255), against the kit's 1.65 V. This is the fast corner's stress
(1.720 V, on `xdco.xband.xs2` at the same band and code), which is already an open item
(`dco_band_switch_stress`). The passives barely move it, and ss_cold comes within 14 mV of the limit
(1.636 V).

The crossings show four things the signed corners hide:

- The fine unit spreads further than at the signed corners. In the band centred nearest 4.0 GHz it is
  0.342 MHz a code at ss_cold (87.2 MHz over the bank, band 41) and 0.525 MHz at ff_wcs (133.9 MHz, band 57),
  against 0.451, 0.431 and 0.495 MHz at tt, slow and fast. At ss_cold the band that meets 3.90 to
  4.10 GHz with the least fine range keeps 79.0 MHz (band 31), short of the 92 MHz that the project
  architecture (section Blocks, DCO) asks for at the lowest fine gain. This is open (`fine_unit_spread`).
- The bias output rises with temperature, so it spans 37.0 to 70.6 uA over the crossings against 48.8 to
  56.3 uA at the signed corners (7-bit run), which pair slow devices with heat. The DCO bench feeds the DCO an
  ideal 50 uA, so the DCO figures above do not include this. Scratch runs on the 7-bit bank took the bands
  near the window at its top code (127) with the bias block's own current (the DCO bench's decks with only
  that source changed, `build/scratch_bias`, 35 CPU s). There ss_cold ran about 25 MHz higher with 1.79 to
  1.93 V of swing (1.99 to 2.09 V at 50 uA), and ff_hot about 40 MHz lower with 2.7 mA of supply current
  (2.1 mA). Both kept every DCO row. At ff_wcs, band 63 at fine code 127 with 37.8 uA still stressed the band
  switch to 1.694 V. These runs were not repeated on the 8-bit bank.
- At ss_cold the count search stops at its 13-buffer limit with the slow ring at 288 ps, 48 ps above its
  target, as at slow. At ff_wcs it stops at 6 buffers (232 ps), as at fast. Both are inside 180 to 330 ps.
  The slow and fast figures are from the 7-bit run, whose four crossings gave the same ring figures as
  the 8-bit run.
- ff_wcs has the narrowest top of range, 4.176 GHz, which is 76 MHz above the 4.10 GHz row (293 MHz at tt).

## Not run

- The tdc bench, the model bench and the loop were not run at any crossing. The TDC's races, conversion
  time and offset, the loop rows and the model rows are therefore not checked there.
- The divider was driven at 4.0 GHz only. Band search runs the divider from 3.3 to 4.7 GHz at these
  crossings, and the divide-by-2 over that range is checked only at the signed corners
  (`make divider-sensitivity`).
- The DCO bench feeds an ideal 50 uA bias. Only the scratch runs above, on the 7-bit bank, use the bias
  block's current.
- No mismatch sample and no layout. ss with bcs passives at -40 C and ff with wcs passives at 125 C were not
  run.
