# Real-number model

`pll_model.sv` wraps the real logic (`rtl/pll_logic.sv`) in real-number models of the DCO, the
feedback divider and the cyclic Vernier TDC. It advances from one `div_clk` edge to the next, so a
60 us run of the loop takes a few CPU seconds in Icarus. `tb_model.sv` drives it from a reference
plan and is the top that the model bench (`benches/model_bench.py`, bench `model` in
`signoff/pll.toml`) compiles. Every figure of the model comes from a fit file that the bench
writes at the corner it runs, from transistor runs of the blocks at that corner.

## Equations

The DCO capacitance is linear in the code bits, so we model 1/f^2 rather than f. With x0 the
value at band 0 and fine 0, and b_k and f_k the drop that each set bit gives,

    1/f^2 = x0 - sum(b_k * band[k]) - sum(f_k * fine[k])        (f in GHz)

Away from the fit's temperature, the testbench moves 1/f^2 at every code by X and scales the fine
terms by F (`drift_x0` and `drift_fine_factor` in the model, 0 and 1 at the fit's temperature):

    1/f^2 = x0 + X - sum(b_k * band[k]) - F * sum(f_k * fine[k])

The model bench takes X and F at -40 and 125 C from the transistor DCO at fine 0 and at the top
code of the band search's band, so the model meets both points at each end. At tt it comes within
0.11 MHz of the same band at mid-range and within 1.44 MHz of the bands two away
(`build/runs/C_model_tt`, schematic).

Each `div_clk` period is worked out at its rising edge from the codes before (f_old) and after
(f_new) the logic's update. The divided clock follows its DCO edge by the divider delay D, so
the first D of the new period still runs at the old frequency:

    T = D + (N - D * f_old) / f_new        N = 32, or 34 when swallow is high

A ring period is the sum of three stage delays, each looked up by the number of buffers
enabled in that stage, plus a coupling term for neighbouring stages and a term for each enabled
buffer:

    T = d1(n1) + d2(n2) + d3(n3) + c * (s1 s2 + s2 s3 + s3 s1) + sum(e_i * en[i])

with s_k = d_k(n_k) - d_k(3). The transistor rings need all of it. At tt the second to fifth
buffer of stage 2 shorten the period by 105, 43, 25 and 16 ps, and c is about 1.7e-3 per ps
(`signoff sim signoff/pll.toml model --corner tt`, schematic). The buffers of one stage are the
same devices, so the bench writes e_i = 0 after checking that moving a stage's buffers to other
positions leaves the period unchanged.

The TDC converts as `tests/rtl/tdc_model.svh` does, with Ts and Tf from the enabled sets. The slow
ring rises at k Ts after Start, the fast ring samples it at Stop + m Tf, the fine count is capped
at 12 with `sat`, and the result lands, and `done` toggles, at Stop + Nf Tf plus the done delay.
A calibration window counts floor(window / T) edges of each ring.

A conversion whose Stop has not come by the time-out ends as the transistor TDC ends it. Its counter
fires on the slow ring's 16th falling edge after Start, so with Dt the fitted delay after that edge

    Tto = 16.5 Ts + Dt

and the reading is fine 0 with `sat`, coarse floor((Tto + Dc) / Ts) with Dc the fitted delay to the
coarse close, and the detector and level bits as fitted. `done` follows the time-out by its own fitted
delay, the TDC is idle again a fitted clear later, and a Stop in between is ignored. A window or a
re-arm takes the TDC from a pending time-out as it does from a conversion. Such readings come whenever
`div_clk` leads the reference by less than 8 ns less Tto, in band search, in the gaps between
calibration windows, in GAIN and in ALIGN. The bench fits the time-out with no Stop at the sets it
picks for the TDC timing: Tto is 4.93 / 6.52 / 4.25 ns at tt / slow / fast, with 23 / 24 / 21
counts frozen (`build/runs/fault_*`, transistors), so the zone below the lock point is 3.1 / 1.5 /
3.8 ns wide there. The model's TDC has no static
offset, so the model runs the logic with its offset trim at zero, and the phase error it reports
is the Stop-minus-Start time less the lock point, Ts + 6 tres of the enabled sets (`LockHalfSteps`
in `rtl/pll_pkg.sv`), wrapped to +-4 ns.

## Fit file

One `key value` pair a line. A missing file or key stops the run at time zero.

| key | unit | meaning |
|---|---|---|
| `dco_x0` | ns^2 | 1/f^2 at band 0, fine 0 |
| `dco_band_bit0` to `dco_band_bit5` | ns^2 | b_k |
| `dco_fine_bit0` to `dco_fine_bit7` | ns^2 | f_k |
| `slow_stage1_on1` to `slow_stage3_on5`, `fast_...` | ps | d_k(n) of each ring |
| `slow_stage_coupling`, `fast_stage_coupling` | 1/ps | c |
| `slow_buffer0_ps` to `slow_buffer14_ps`, `fast_...` | ps | e_i |
| `divider_delay_ps` | ps | D |
| `tdc_done_delay_ps` | ps | after the twelfth fast period of a full-window conversion to `done` |
| `tdc_clear_delay_ps` | ps | after `done` until the next Start is taken |
| `tdc_timeout_delay_ps` | ps | Dt, from the slow ring's 16th falling edge after Start to `sat` with no Stop |
| `tdc_timeout_close_ps` | ps | Dc, from the time-out to the coarse close, with the measured count in the middle of its bin |
| `tdc_timeout_done_ps`, `tdc_timeout_clear_ps` | ps | from the time-out to `done`, and from that `done` until the next Start is taken |
| `tdc_timeout_edge`, `tdc_timeout_level` | - | the detector and level bits of a time-out reading |
| `drift_band`, `drift_fit_temp_c` | -, C | band of the temperature points, and the fit's own temperature |
| `drift_cold_temp_c`, `drift_hot_temp_c` | C | temperature ends |
| `drift_cold_fine0_ghz` and the like | GHz | DCO at each end: the band at fine 0 (`fine0`), at the top code (`finetop`) and mid-range (`finemid`), and two bands either side at mid-range (`below`, `above`) |

The `drift_` keys are written at tt only, where the temperature ramp runs, and the model itself
never reads them.

## Assertions

The model stops at time zero on a bad fit, and reports, as `$error`, an unknown logic output after
reset, a ring stage with no buffer enabled, a fast ring that is not faster than the slow one at a
conversion, a `div_clk` period outside the fitted band, a conversion whose `done` comes after the
`div_clk` edge that takes it (a time-out, ended by Start alone, is not held to this), and a
calibration window that overflows the 10-bit counters. The
model bench counts every such line and fails when there is one.

## Reference plan

`tb_model.sv` reads the words `idle NS`, `run N`, `step PS`, `mod P A N` (N edges moved by
A sin(2 pi k / P) ps), `spi ADDR DATA` (one register write), `integrator C` (the loop filter's
integrator set to code C between two `div_clk` edges), `drift X F` (the temperature terms above, set
at once), `ramp X F N` (N edges while X and F move linearly to the values given), `mark LABEL` and
`end`, and prints the
logic's gains and calibration at the end. The model writes one record line for each `div_clk`
edge with `+model_record=FILE`: time, whether a reference edge came, its time, Stop minus Start,
phase error, state, band, fine, swallow, lock, `cal_fail` and the DCO frequency.

## Against the transistor loop

The loop bench (`benches/loop_bench.py`, whole form) fits the model at its corner with the model
bench's own block benches, on its second job while the transistor transient runs. It then warm
starts the model with the transistor run's band, fine code, ring words and stored Ts and tres,
runs it to lock and through 16 held cycles, and applies the same 20 ps step.
`model_error_pct` is the difference of the phase error summed over the 24 cycles after the step,
as a share of the transistor sum.

Three parts of the transistor run's state are not copied as they stand.

- The fine gain register. The logic scales its loop gains by it, so the model's logic gets the
  gain of the model's own DCO, taken through the two fine codes of the preset runs as the
  transistor run's register is taken from the DCO in place. At tt the model's DCO gives 0.441
  MHz a code there against 0.4765 MHz on the schematic in place, so the copied register ran the
  model's loop 8 % slow (`build/runs/M_cmp_9da23ba`).
- The integrator. It is left where the model's own lock puts it, because the standalone DCO that
  the model is fitted to reaches 4.0 GHz several codes below the DCO in place (fine 136 to 138
  against the schematic loop's 144 at tt, same run). A run with the transistor run's integrator
  code set before the step (plan word `integrator`) is logged beside it and shows what that
  offset alone does.
- The TDC's static offset. The model's TDC has none, and it reads without noise, so its response
  to one step depends on where the stepped error falls between two bin edges. With the held
  error within 0.35 ps, six trims 0.25 ps apart moved the model's sum from -267 to -133 ps at tt
  (trim runs 48 to 68 of the clean-clone CI run of 9da23ba). The model therefore takes the step
  at 32 trims spread evenly over one TDC step, centred on the trim that should hold the
  transistor run's mean error over the held cycles. Each response is taken from its own held
  mean, and the mean of the 32 is placed on the transistor run's held mean.

The transistor TDC reads the same error up to a bin apart from one cycle to the next, so its one
step already averages over part of a bin. The comparison needs no steady fine code, so it also
holds when the fine code dithers every cycle. The sums, the mean series, each
trim's held mean and sum, and the start state are written to `model/compare.json` in the run
folder. `--compare-only` reruns the comparison by hand against a whole loop already in
`--workdir`, and `--reuse-fit` with it takes the fit file that run left instead of fitting the
blocks again (`build/runs/M_cmp_9da23ba`, a copy of the clean-clone CI run of 9da23ba, gives
5.91 % with it, model against schematic).

## Temperature ramp

TRACK never changes band, so from wherever the loop locked the fine bank must hold the band
search's residue plus the DCO's drift over temperature. At tt the model bench measures the DCO at
-40 and 125 C and runs eight cases. Each starts from reset at one end (`drift`), runs 1000
reference cycles, ramps to the other end over 6250 cycles (50 us) and stays there for 250.
Temperature is linear in time, and X and F pass through 0 and 1 at the fit's 27 C on the way,
because nearly two thirds of the drift lies below 27 C (band 38 at mid-range moves 24.9 MHz from
-40 to 27 C and 14.8 MHz from 27 to 125 C, `build/runs/C_model_tt`, schematic). The ramp is about a
thousand loop time constants long, so the loop follows it as it would a die that warms over
milliseconds. What is tested is the range. Only the DCO moves with temperature, and the rings, the
divider delay and the TDC timing keep the fit's 27 C figures.

The cases run both directions, with the band search's own residue and with the whole DCO moved so
that the residue lies 0.9 of half a band step on the side the code will move to, and with the fine
gain as fitted and 20 % low. A case fails when it is not locked at the start of the ramp, when
`lock` falls, or when the fine code reaches either end of its range. The bench prints the count of
failed cases (`drift_unlocked`), the least room left on the drift's side (`drift_headroom_codes`) and
the drift of the band at mid-range (`dco_drift_mhz`). With the 7-bit bank of 0.348 MHz all eight
cases clamp, between -12 and 50 C, and lose lock a few degrees later (`build/runs/C_model_tt`,
model).
