Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan by reading and arithmetic, and each finding below came with its
failing case. A second reading of the plan and the specification added the cases R2-1 to R2-5,
also found by reading alone. The cases DR-16 to DR-20 came from a reading of the plan as revised
after the second cut, with the loop figures recomputed on a discrete-time loop model, and DR-21
from a Yosys map of the logic onto the kit's library. The cases DR-22 to DR-26 came from a reading of the
plan as revised after the third cut, and DR-27 from the model bench's locked records. The cases F-1 to F-13 came from runs of the
first cut and the rounds after it rather than from reading, and are kept in the same table. The
table gives each case, how serious it is, the fix, and the test or run that covers it today. "Not
covered yet" means exactly that: no test or run of the project shows the case today.

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The fast ring catches the last slow edge before Stop, so the fine count adds to the coarse
       time. Decoding it as a subtraction with Stop ahead of a rising edge gave a falling-edge catch
       at Nf = 10, a result 150 ps off and a negative slope around the lock point.
     - critical
     - Decode ``Nc*Ts + Nf*tres`` for a rising catch and ``+ Ts/2`` for a falling one. Lock with
       Stop 6 steps after a slow rising edge, on the boundary between counts 6 and 7, with the
       TDC's static offset trimmed.
     - RTL test ``tb_decode`` (slope +1 within 5 % over two slow periods, counts 6 and 7 either
       side of the lock point, Start and Stop swapped). TDC bench Start-Stop sweep on transistors at tt.
   * - DR-2
     - With the fine window capped at 12 counts, errors just outside the window on either side both
       read as a saturated count, so one side is pushed the wrong way.
     - critical
     - A saturated result keeps the detector's first sample, which gives its sign.
     - RTL test ``tb_decode`` (saturated results on both sides). Logic-bench cases
       ``saturated_late`` and ``saturated_early`` (reference steps of -60 and +60 ps after lock,
       back within 20 ps for 16 cycles after 22 and 20 cycles). The model bench's log shows
       acquisition from +-50, +-100 and +-150 ps at every corner.
   * - DR-3
     - At ff the lock point lies 45 ps from the next slow falling edge, so a coarse count decided
       on a near-coincident edge can be one off, which costs a whole slow period.
     - major
     - The slow ring's level at Stop is returned with the counts, and the decode corrects a
       count that disagrees with the polarity of the caught edge.
     - RTL test ``tb_decode`` (both near-coincident edges). TDC bench sweep at ff: not
       covered yet. A sweep of the transistor TDC at tt found the rising-edge case failing, with
       the count and the level disagreeing from 33 to at least 55 ps below the lock point. The
       level is now taken from the gated coarse clock, and a 3 ps scratch sweep through that
       edge at tt gives a consistent count and level (design notes).
   * - DR-4
     - With a three-cycle latency and the first gains, the closed-loop bandwidth was 4.75 MHz, and
       the fine gain's spread alone used the whole +-30 % window.
     - critical
     - Two-cycle latency, Kp 0.13 and Ki 0.0033 code/ps, gains normalised to the calibrated tres
       and the measured fine gain.
     - RTL test ``tb_loop`` (latency exactly two cycles, gains scale with tres). Bench
       ``model``: bandwidth from the model's response to a 20 ps phase modulation of the
       reference, worst of 32 start phases, and again with the fine gain forced 20 % high and low.
   * - DR-5
     - A fourfold acquisition gear has a closed-loop pole outside the unit circle with the loop's
       latency, so acquisition never settles.
     - critical
     - One acquisition gear at twice the tracking gains.
     - Bench ``model`` log: the largest closed-loop pole of both gears with the DCO gain at 0.8,
       1 and 1.2 times its fit, at every corner.
   * - DR-6
     - Pull-in from an arbitrary phase is limited by the fine bank's slew and takes microseconds,
       and a frozen proportional term drifts during a reference loss.
     - critical
     - ALIGN swallows one 2 GHz cycle a reference cycle until the error is within +-250 ps, the
       integrator is preset and moves by the error's sign alone outside the fine window, the
       error is wrapped to +-4 ns, and HOLD keeps only the rounded integrator.
     - RTL test ``tb_loop`` (warm-start closed loops from 3 ns and 6.1 ns, relock after a lost
       reference, and a start at +300 ps that takes 15 swallows on consecutive cycles and reaches
       ACQ after 19 cycles, with the window now +-270 ps). Logic-bench relock cases with the
       reference back after 2 us at 0, +-0.5, +-2 and +-3.9 ns (320 to 480 ns). Bench ``model``:
       lock over 32 start phases and relock over 32 return phases at every corner.
   * - DR-7
     - Nine-bit counters wrap over a 16-cycle window, and a 64 ns count resolves a step only to
       +-0.9 to +-3.3 ps.
     - major
     - Ten-bit counters with every window below 1024, and the chosen step checked against the
       rings' beat.
     - RTL test ``tb_cal`` (ring periods of 180, 240, 254 and 330 ps and the old default sets at
       174.6 and 345.6 ps, stored Ts and tres within 0.24 ps from the 128 ns final window, held to
       its count resolution, and a case whose ranges do not overlap). Logic-bench case
       ``cal_fail``. The beat check was dropped after the third cut (the plan, section
       Calibration without the beat check), so the chosen step rests on the 128 ns count.
   * - DR-8
     - Running fits, model and a long transistor loop in series overran CI's time.
     - major
     - A short loop run at tt and the two-run form where a full corner would take over 30 minutes.
     - Each bench prints its CPU time (``cpu_s``), and CI prints them after the sign-off run.
   * - DR-9
     - Powering the bias down stopped the divided clock and with it a register block clocked by
       it, so only a reset could recover.
     - minor
     - The register block runs on its serial clock.
     - Logic-bench case ``bias_power_down``: registers written and read with ``div_clk``
       stopped, and relock 61 cycles after power-up.
   * - DR-10
     - The plan's band margin and DCO core current disagreed with its own tables.
     - minor
     - Text corrected.
     - None needed.
   * - DR-11
     - A 255-unit fine bank of 0.35 MHz gives +-44.6 MHz. Locked at -40 C with the band residue on
       the drift's side, warming to 125 C needs 39 MHz plus up to a band step, so the fine code
       clamps and lock is lost for good, because TRACK never changes band.
     - critical
     - Fine units of about 0.45 MHz over 8 bits (about 115 MHz), and band search ending on the
       nearer of two neighbouring bands.
     - Band search keeps the nearer band (``tb_cold``). The fine bank is 8 bits of about 0.45 MHz
       (0.451, 0.431 and 0.495 MHz a code near 4.0 GHz at tt, slow and fast, and 115.1 MHz over
       the bank at tt, from the DCO bench on the schematic, ``build/runs/B1_dco_*_cf114``). The
       model bench builds the cases that lock at one temperature end and ramp to the other, and
       the project row ``band_drift`` judges them. The row's figure on the 8-bit bank is in
       ``signoff/pending``.
   * - DR-12
     - At ss the default set runs at 345.6 ps and all 15 buffers give 300 ps, so a count rule
       aiming at 240 ps enables every buffer and the rings can only match or differ by a whole
       buffer. No step in 5 to 10 ps.
     - critical
     - Stronger ring buffers, and a count search that stops at 14 of 15.
     - The enable devices are four times wider and all 15 buffers give about 260 to 270 ps at
       slow, still short of 240 ps. The count search stops at 14 of 15 and the tdc bench at slow
       calibrates to 4.97 ps in its window (words 0x7ed7 and 0x7edf in the clean-clone CI run of
       ff45eb0), but every other Start of its sweep is lost (listed).
   * - DR-13
     - The row is the coarse count plus the whole 12-count window: 4.8 ns at tt and 6.4 to 6.5 ns
       at ss with the rings at 300 ps, before extraction.
     - major
     - Rings near 240 ps at ss and at most about 1.2 ns from the twelfth fast edge to ``done``,
       with 0.5 ns kept for extraction.
     - The tdc bench prints the split. At tt a saturated conversion takes 4.97 ns (clean-clone CI run of
       ff45eb0). At slow a lock-point conversion ends about 6.8 ns after Start in a scratch
       harness, and the bench stops before it (listed).
   * - DR-14
     - With the integrator frozen outside +-45 ps, acquisition's proportional term reaches at most
       about 12 codes, so a preset further off never ends ACQ. GAIN readings in a saturated zone
       leave presets 17 to 65 codes off. The first tt transistor loop in CI showed it: a preset
       about 34 codes off (read while the DCO still crept), then 24 cycles near -145 ps.
     - critical
     - Outside the fine window the integrator moves by one Ki step of a six-count (45 ps at tt)
       error with the error's sign, once the error has stayed outside for six results, so that a
       phase error the proportional term pulls in does not wind the integrator up. GAIN takes each drift between the first and last unsaturated
       readings of a 16-cycle window at codes 32 either side of the stored code, scaled by the
       cycles between them. The loop bench takes its preset from the closed-loop deck itself after
       80 ns of settling.
     - RTL test ``tb_loop`` (presets 34 and 60 codes off, both signs, started in the saturated
       zone, lock within 400 cycles). The transistor loop at tt (bench ``loop``) starts within
       1.3 codes and locks (9.07 ps over the held cycles in CI). GAIN from unsaturated readings:
       ``tb_cold`` (preset 44 against a matching 44) and the logic bench's cold start. Bench
       ``model``: warm starts with presets 15 and 60 codes off, both signs, 8 start phases each,
       judged by the project's row ``preset_pull_in``. Every preset locks, within 3.10 us at
       every corner, once ALIGN counts a run's leftover drift into the next run.
   * - DR-15
     - Product tables rebuilt one entry a cycle at the gear shift put the proportional term 31 to
       37 codes off and trip loss of lock.
     - major
     - Tables at tracking gain, acquisition's factor of two as a shift after the look-up, and a
       rebuild that fills a second copy and replaces the first in one cycle.
     - RTL test ``tb_loop`` and logic-bench case ``gear_rebuild``: a trim written in TRACK changes
       the terms in use in one committed step, with the phase checked every cycle (within 5.1 ps
       of the new lock point on the model).
   * - DR-16
     - Before lock, a Stop 3.0 ns after Start at slow ends the conversion near 6.9 ns, and a
       1.5 ns clear ends at 8.4 ns, after the next Start at 8.0 ns. That Start is lost, the next
       Stop comes with no Start, and the readings alternate. About 70 % of the Stop phases over
       one reference period lose the next Start, and BAND, GAIN, ALIGN and relock all meet them.
     - critical
     - Every Start gives exactly one reading. A Stop with no armed Start is ignored, and a
       conversion with no Stop by a time-out from Start (about 6 ns at slow, from a replica of
       the same stages) ends saturated with its coarse count, which wraps to a negative error of
       the right sign. The clear must end before the next Start at every Stop phase, including
       a Stop 8.5 ns after a swallow.
     - Bench ``tdc`` at every corner and sample: 24 back-to-back frames (a Stop every 500 ps
       across one reference period, a Stop 8.5 ns after Start, no Stop, Stops with no Start),
       each to give one reading of the right sign and a correct conversion after it, and the
       race table's ``clear`` race against the next Start. At tt every frame passes. At slow
       every other Start is still lost, because a lock-point conversion ends about 6.8 ns after
       Start and its clear lets go past the next Start (listed). RTL test ``tb_decode`` (time-out
       readings from 5 to 7 ns wrap below -270 ps).
   * - DR-17
     - If a Stop before Start gave a reading, every ``div_clk`` edge of a 2 us reference loss
       would toggle ``done``. The loss detector on ``done`` would never fire, HOLD would never
       start, and the integrator would walk 29 to 58 codes on saturated readings, so relock
       would need at least 1.3 us against 0.8 us.
     - critical
     - A Stop with no armed Start gives no reading (DR-16), so no reference means no ``done``
       and the loss detector keeps working.
     - Bench ``model``: relock over 32 return phases after the 2 us loss at every corner
       (row ``relock_time``), with a TDC model that starts a conversion only when a reference
       edge has armed it. Bench ``tdc``: frames with Stops and no Start, which must give no
       ``done``, pass at tt. RTL test ``tb_decode`` (the loss detector fires 4 to 7 cycles after
       ``done`` stops and clears when it returns).
   * - DR-18
     - If the loop path forces a third latency cycle, the present gains keep the margin
       (55.6 degrees at tt, 54.5 at +20 % fine gain), but the -3 dB point reaches 4.37 MHz at
       +20 % and the 3.9 MHz limit at about +10 %, and acquisition falls to about 45 degrees at
       +20 %.
     - major
     - With a third latency cycle the gains drop to 0.85 of their values (2.14 to 3.47 MHz,
       55 to 56 degrees over +-20 %) and the acquisition gear to 1.5 (51.5 degrees at +20 %).
       The model bench checks the -3 dB point and the margin at +-20 % in either form.
     - Bench ``model`` logs the -3 dB point and the margin, in tracking and acquisition, with the
       fine gain forced 20 % high and low, in the two-cycle form. No row holds these logged
       figures, so a -3 dB point past 3.9 MHz at +20 % would not fail sign-off: not covered
       yet as a check. The three-cycle form is not built, because it gained no timing (design
       notes, Logic).
   * - DR-19
     - A step run started beside the settling run cannot start in lock. A preset 1 code off
       adds 8 ps by cycle 19 of its window, 40 % of the 20 ps step, and the first tt transistor
       loop's preset was 34 codes off. The split also saves less than it seems (settling about
       47 CPU minutes, wall time about 58).
     - major
     - The tt loop stays one transient, and CI's wall time stays near 75 minutes. Only
       simulated time that decides nothing is cut.
     - Bench ``loop`` at tt runs settling, the 16 held cycles, the step and 24 cycles in one
       transient, and each bench's ``cpu_s`` is printed in the CI log. ``model_error_pct`` from
       the step inside that transient read 18.23 % at tt in the clean-clone CI run of ff45eb0.
       Slow and fast, in the two-run form, print no ``model_error_pct``: not covered yet there.
   * - DR-20
     - A margin of one fast period against a ring edge cannot be met, because the next fast edge
       comes exactly one period after the catching one. Nor can the coarse close clear both the
       slow edge 45 ps before Stop and the one 195 ps after it by that much, so a race table held
       to it would fail everywhere or be waived.
     - major
     - Races against a ring edge need a quarter of a fast period. The coarse-close race is
       replaced by a sweep check that the coarse count and the slow level are taken by the same
       Stop and agree after the decode's correction. The Start-armed race is held against three
       quarters of Ts, since the linear range begins at Ts.
     - Bench ``tdc``: the race table at every corner and sample, with ``race_margin_pct`` held
       to 25 % by the project's row ``race_margin``. The row fails today at every corner
       (``catch_to_gate`` -9.3 % at tt and 7.3 % at fast, ``counts_settled`` -12.8 % at slow,
       listed). The sweep check that the coarse count and the slow level agree through the slow
       edges nearest the lock point: not covered yet.
   * - DR-21
     - A Yosys map of ``rtl/`` onto the kit's library holds 2314 flops. At about 0.032 pJ a
       cycle on each flop's clock pin (typical library) the flops draw about 9 mW at 125 MHz
       and the clock tree about 2 mW more, against the 3 mW logic row, before any data toggle.
     - major
     - Clocks gated with the kit's integrated clock gate on every register that changes only
       in BAND, CAL, GAIN or a table rebuild, and power estimated from the switching activity
       of a locked run.
     - ``make power``: OpenSTA on the unplaced Yosys map at the typical library with the
       activity of 512 TRACK cycles of the logic bench (2.12 mW, no clock tree or wires).
       RTL test ``tb_gate`` checks a gated flop against an ungated one. The flow bench's
       ``power_mw`` from the routed netlist (row ``logic_power``): not covered yet, as the flow
       bench is not built.
   * - DR-22
     - With a full 12-period window and a 6.1 ns time-out, only Stops 0.24 to 2.18 ns after Start
       give complete readings. GAIN started with Stop at 3.5 ns reads coarse counts only and
       measures the fine gain 27 % low, and a time-out ``done`` set by Start can change at the
       ``div_clk`` edge that samples it.
     - critical
     - GAIN and BAND's last two bits use complete readings only, after ALIGN puts Stop 0.5 to
       1.9 ns after Start. A time-out ends without ``done``, and the logic counts references from
       a synchronised Start toggle.
     - Not covered yet: it belongs to the TDC's new back end, which is not built.
   * - DR-23
     - Three coarse counters on rising edges, chosen as the node that changed longest before,
       leave 32 to 57 ps after Stop at (2,2,2) and 65 ps at (5,5,1), against a quarter of Tf.
     - major
     - Counters on both edges of all three slow nodes, gated by the Stop edge that takes
       ``phase``, and selected from ``phase`` alone.
     - Not covered yet: it belongs to the TDC's new back end.
   * - DR-24
     - Lock at slow took 3.62 us in one of eight start phases, and 4.28 to 4.41 us in three of
       eight on the 8-bit bank, against 3 us. The cause was GAIN giving up and keeping its stored
       gain and code 17 codes off the lock code, because at slow the drift of its low code gave
       too few unsaturated readings in a 16-cycle window.
     - critical
     - A GAIN window runs on until its unsaturated readings span four cycles, up to 32 cycles.
       The beat check is dropped (DR-26), and ring calibration keeps a running best as its
       windows land, so its search adds no cycles.
     - RTL test ``tb_gain`` (32 start phases at three ring settings, gain within 2.3 %, code
       within one). Bench ``model`` at every corner over 32 cold start phases, with the time in
       each state and the worst phase logged (``lock_us``). RTL test ``tb_cal`` checks the running
       best against a full search.
   * - DR-25
     - The loop path is 16.1 ns at the slow library before placement, and one more register
       still leaves stages of at least 8 ns. Four cycles of latency leave half a degree above
       the 50 degree row.
     - major
     - The record's decode moves into the capture path, the loop path is built as stages of at
       most 5.7 ns, and at most three cycles of latency are built.
     - ``make sta`` (the loop path at the slow library, listed). Not covered yet otherwise: it
       belongs to the logic's signed-digit gains.
   * - DR-26
     - The beat check has no path in the new back end, and 16 beats counted in a 10-bit counter
       wrap at 320 ps and 5.0 ps, storing tres about 20 times too large.
     - major
     - The beat check is dropped. GAIN measures the fine gain in TDC counts, so an error in the
       stored tres largely cancels in the loop gain.
     - Bench ``model``: the -3 dB point with the fine gain forced 20 % high and low over 32 cold
       start phases at every corner. RTL test ``tb_cal`` runs without the Beat state.
   * - DR-27
     - The locked output wandered 5.2 to 5.8 ps peak to peak, 2.0 to 2.3 ps rms, in the model at
       tt, with the fine code on three values, because integer codes of about 0.91 ps a cycle
       meet a 7.9 ps TDC step. The loop also held half a step below its lock point, because a
       count n means a residue between (n-1) and n steps.
     - critical
     - A first-order sigma-delta with an LFSR dither bit carries the integrator's 12 fractional
       bits and the proportional term into the fine code every cycle. The lock point is Ts + 6
       tres, on the boundary between counts 6 and 7, and each count is read from its bin's
       middle.
     - Bench ``model``: ``wander_ps`` at every corner, judged by the project's row
       ``quantised_wander``. RTL tests ``tb_filter`` (the modulator's mean over 4096 cycles within
       one part in 4096, the clamps) and ``tb_decode`` (where the error changes sign). Logic-bench
       cases ``modulator_top``, ``modulator_bottom``, ``hold_modulated`` and ``gear_modulator``.
       The tt transistor loop's held mean is printed by bench ``loop``. The noise bench's
       quantisation term: not covered yet, as the noise bench is not built.
   * - R2-1
     - A sign-based band search can leave up to one band step, and the coil's loss drift over
       temperature adds about 12 MHz, so a loop locked at one temperature extreme can run out of
       fine range at the other. TRACK never revisits the band.
     - major
     - Band search keeps the nearer band of its final neighbouring pair, and the fine bank must
       cover that residue plus the drift over temperature and supply.
     - The DCO alone at tt on the 7-bit fine bank, band 36 and fine code 64
       (``dco_bench.measure_frequency`` with the temperature changed) ran at 3.952 GHz at -40 C,
       3.977 GHz at 27 C and 3.991 GHz at 125 C, so the drift is 39 MHz and upward, worse than the
       case assumed and close to the whole range of that bank (44.5 MHz). ``tb_cold`` shows the
       nearer band kept (band 30, 7 MHz from 4.0 GHz, against band 29, 8 MHz away). The case holds
       and stays open: the model bench's temperature ramp cases and the project row ``band_drift``
       cover it, and the row's figure on the 8-bit bank is in ``signoff/pending``.
   * - R2-2
     - With zero error in the middle of a TDC bin and an integer fine code, the locked phase
       wanders across the whole bin in a slow limit cycle of about 2 ps rms.
     - major
     - Zero error sits on a code boundary (the lock point is Ts + 6 tres and each count is read
       from its bin's middle), so the error is never read as zero and the code dithers by one step.
     - RTL test ``tb_decode`` (counts 6 and 7 read -tres/2 and +tres/2, and the error turns
       positive within 0.1 ps of the lock point at five ring settings). The
       quantised-model wander in the jitter budget: not covered yet.
   * - R2-3
     - A reference that starts after reset leads the sequencer through band search without data
       or into HOLD before calibration, and nothing returns to BAND.
     - major
     - BIAS waits until ``done`` toggles regularly, a reference loss in BAND, CAL or GAIN restarts
       BAND, and HOLD returns to ALIGN only after GAIN has completed.
     - Logic-bench cases ``late_reference``, ``loss_in_band``, ``loss_into_gain`` and
       ``loss_in_gain``: BIAS waits 400 cycles for a late reference, each loss starts a second band
       search with no HOLD before GAIN, and every case locks.
   * - R2-4
     - After a long loss the DCO can return 25 codes off, the settled phase sits outside the fine
       window, and a frozen integrator never pulls it in.
     - major
     - Outside the fine window the integrator moves by the sign of the error (see DR-14), so
       it always pulls in. This replaced a first fix that froze it for the first 16 ACQ cycles.
     - RTL test ``tb_loop`` (presets 34 and 60 codes off). Logic-bench cases
       ``hold_drift_plus_25`` and ``hold_drift_minus_25`` relock after 172 and 157 cycles.
   * - R2-5
     - At ss, saturated TDC results during the fine-gain measurement read the drift short and
       raise the loop gain by about half.
     - major
     - Take each drift between unsaturated readings only (see DR-14), and report bandwidth and
       phase margin as the worst over the start phases of GAIN.
     - Bench ``model``: bandwidth and phase margin worst over 8 cold start phases at every corner.
   * - F-1
     - The tdc bench kept the tt enable words at every corner, so its fine step at slow, fast and
       the mismatch samples did not come from a calibration.
     - critical
     - The bench runs calibration windows of the transistor TDC at the corner and sample, and the
       logic's own ``ring_cal`` in Icarus on their counts, and converts with the words it keeps.
       The loop bench takes its ring words from the same calibration.
     - Bench ``tdc``: words 0x5ce7 and 0x5cff at tt (8.79 ps), 0x7ed7 and 0x7edf at slow (4.97 ps
       in its window), 0x1cc6 and 0x18ee at fast (7.42 ps in its window), clean-clone CI run of
       ff45eb0. Slow and fast give no sweep figure yet (listed).
   * - F-2
     - Calibration took sets of consecutive sorted buffers. On the transistor rings the increments
       group by stage, so a short set left a stage empty (0x7fe0 at tt) and the ring stopped.
     - critical
     - Calibration keeps the base and its 15 single toggles of each ring as measured candidates
       and searches all pairs, skipping a set with an empty stage.
     - RTL test ``tb_cal`` (six calibrating cases choose 7.04 to 7.95 ps). Logic-bench case
       ``cal_fail`` keeps a closest pair with every stage enabled.
   * - F-3
     - The tdc bench subtracted a trim computed from its own sweep, so the offset row could not
       fail.
     - major
     - The trim is one value found from the tt bench and stored as the reset value of the offset
       trim register (-4.19 ps, found again on the bench that drives the TDC as the loop does), and the bench reads it from the logic and holds it at every
       corner and sample.
     - Bench ``tdc`` prints the raw offset and the residual. The cause of the raw offset is not
       reduced (listed).
   * - F-4
     - The tdc bench subtracted a tt driver delay (58 ps) from the Stop time at every corner.
     - major
     - Start and Stop are measured where they reach the TDC's pins.
     - Bench ``tdc`` (``tdc_pins`` deck at every corner).
   * - F-5
     - The fine count ran past 12 before the cap closed, and a late catch left a counter bit
       between the rails after ``done``.
     - major
     - The bench exits non-zero when any TDC output lies more than 10 % of the supply from a rail
       200 ps after ``done``. The cap is a thermometer of eleven set-only flops on a clock of its
       own from the fast ring. ``sat`` is taken on the 12th gated edge, and a close flop on the
       ring's 12th edge shuts the fine gate before the 13th.
     - Bench ``tdc`` at tt: every saturated conversion reads 12 with ``sat``, which rises 109 ps
       after the 12th edge. A scratch harness of the control at the three corners never counted
       past 12. The mid-rail bit after a calibration window at fast was a carry still rippling at
       ``done``, and a window's end now waits for it.
   * - F-6
     - An off band switch sees about 1.65 V from drain to gate at tt.
     - major
     - The dco bench prints the largest voltage between any two terminals of any DCO device. A
       bias of the off plates from a divided rail at 0.8 vdd brought it under the kit's 1.65 V but
       settled so slowly that the tt loop missed, so it was taken back.
     - Bench ``dco`` (``device_v_max``): 1.649, 1.550 and 1.726 V at tt, slow and fast. Open
       (listed).
   * - F-7
     - The CML divide-by-2 self-oscillates, and the feedback chain failed with a 0.4 Vpp tank at
       slow.
     - major
     - The divider's sensitivity curve is plotted at the three corners against the DCO swing.
     - ``make divider-sensitivity``: 0.336, 0.400 and 0.336 V least input at 4 GHz, and the DCO
       swing is at least 3.28 times the curve (slow) against the 2 required.
   * - F-8
     - The loop path took 13.7 ns at the kit's slow library against a 6.4 ns cycle.
     - major
     - Products computed in the background and a look-up in the loop path.
     - ``make sta`` on this tree gives 15.5 ns at the slow library and 6.65 ns at the fast one,
       with the integral step already one cycle late. Open (listed).
   * - F-9
     - At fast the reset Ts is 1.37 times the ring's, so a drift window that crosses the
       reference wrap sums a step about 2.4 ns off, and band search dropped a bit it should keep
       (band 23 instead of 31 in two of eight model phases).
     - critical
     - The largest step of a window is left out when it is above 400 ps against the rest.
     - RTL test ``tb_band`` (48 cases at Ts ratios 1.37, 1.0 and 0.69). Bench ``model`` at fast,
       all eight phases on band 31.
   * - F-10
     - Sixteen 8-cycle toggle windows and a division wait after each count window made
       calibration 1.9 us at tt, and lock 3.21 us.
     - major
     - 2-cycle count windows decided from the count, 4-cycle toggle windows, one 16-cycle window
       for the stored Ts and tres, 4-cycle dividers.
     - Bench ``model`` at tt and fast (2.548 and 2.582 us). Logic-bench case ``cold_start``. RTL
       test ``tb_cal``. The coarser ranking of pairs is listed.
   * - F-11
     - The tt closed loop on transistors stopped on the logic's assertion, because the TDC
       returned a fine count of 13 without ``sat`` (a catch near the 12th edge ended on
       ``detect`` before the count-9 decode closed the cap).
     - critical
     - The fine cap is a thermometer on its own clock from the fast ring (F-5), and a window's
       done waits for the counters' carry.
     - Bench ``tdc`` at tt and bench ``loop`` at tt.
   * - F-12
     - Modelled TDC time-outs acted as phases in BAND and ALIGN and hid CAL's window results.
     - critical
     - Time-outs are flagged, never measured, and swallowed past; capture keeps the earlier result.
     - Bench ``model``, cases ``align_timeout``, ``cal_timeout``, RTL tests.
   * - F-13
     - Cold starts between the 32 phases never locked (fast) or locked late.
     - critical
     - Same-zone saturated pairs give no step; GAIN takes coarse drift; a clamped ACQ restarts band search.
     - Bench ``model``, 2048 cold starts; ``tb_band``, ``tb_gain``, ``tb_align``.
