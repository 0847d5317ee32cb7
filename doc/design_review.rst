Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan by reading and arithmetic, and each finding below came with its
failing case. A second reading of the plan and the specification added the cases R2-1 to R2-5,
also found by reading alone. The table gives each case, how serious it is, what we changed, and
the test or run that covers it today. "Not covered yet" means exactly that: the part that would
show the case is not built, and the case stands in ``signoff/pending``.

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
       Stop 6.5 steps after a slow rising edge, with the TDC's static offset trimmed.
     - RTL test ``tb_decode`` (slope +1 within 5 % over two slow periods, Nf = 7 at the lock
       delay, Start and Stop swapped). TDC bench Start-Stop sweep on transistors at tt.
   * - DR-2
     - With the fine window capped at 12 counts, errors just outside the window on either side both
       read as a saturated count, so one side is pushed the wrong way.
     - critical
     - A saturated result keeps the detector's first sample, which gives its sign.
     - RTL test ``tb_decode`` (saturated results on both sides). Model acquisition from
       +-50, +-100 and +-150 ps: not covered yet.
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
     - RTL test ``tb_loop`` (latency exactly two cycles, gains scale with tres). Model
       bandwidth at every corner with the fine gain forced to +-20 %: not covered yet.
   * - DR-5
     - A fourfold acquisition gear has a closed-loop pole outside the unit circle with the loop's
       latency, so acquisition never settles.
     - critical
     - One acquisition gear at twice the tracking gains.
     - Not covered yet (model pole check and model acquisition run).
   * - DR-6
     - Pull-in from an arbitrary phase is limited by the fine bank's slew and takes microseconds,
       and a frozen proportional term drifts during a reference loss.
     - critical
     - ALIGN swallows one 2 GHz cycle a reference cycle until the error is within +-250 ps, the
       integrator is preset and moves by the error's sign alone outside the fine window, the
       error is wrapped to +-4 ns, and HOLD keeps only the rounded integrator.
     - RTL test ``tb_loop`` (warm-start closed loops from 3 ns and 6.1 ns, relock after a lost
       reference). Model lock over start phases and relock over return phases: not covered yet.
   * - DR-7
     - Nine-bit counters wrap over a 16-cycle window, and a 64 ns count resolves a step only to
       +-0.9 to +-3.3 ps.
     - major
     - Ten-bit counters with every window below 1024, and the chosen step checked against the
       rings' beat.
     - RTL test ``tb_cal`` (ring periods of 180, 240, 254 and 330 ps, stored Ts and tres within
       0.5 ps, and a case whose ranges do not overlap). The beat check on transistors: not covered
       yet.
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
     - Not covered yet (logic bench case).
   * - DR-10
     - The plan's band margin and DCO core current disagreed with its own tables.
     - minor
     - Text corrected.
     - None needed.
   * - DR-14
     - With the integrator frozen outside +-45 ps, acquisition's proportional term reaches at most
       about 12 codes, so a preset further off never ends ACQ. GAIN readings in a saturated zone
       leave presets 17 to 65 codes off. The first tt transistor loop in CI showed it: a preset
       about 34 codes off (read while the DCO still crept), then 24 cycles near -145 ps.
     - critical
     - Outside the fine window the integrator moves by one Ki step of a six-count (45 ps at tt)
       error with the error's sign, once the error has stayed outside for six results, so that a
       phase error the proportional term pulls in does not wind the integrator up. GAIN takes each drift between unsaturated readings at codes
       either side of the band code. The loop bench takes its preset from the closed-loop deck
       itself after 80 ns of settling.
     - RTL test ``tb_loop`` (presets 34 and 60 codes off, both signs, started in the saturated
       zone, lock within 400 cycles). The transistor loop at tt (bench ``loop``) starts within
       1.3 codes and locks (9.07 ps over the held cycles in CI). GAIN from unsaturated readings
       and the model cases: not covered yet.
   * - R2-1
     - A sign-based band search can leave up to one band step, and the coil's loss drift over
       temperature adds about 12 MHz, so a loop locked at one temperature extreme can run out of
       fine range at the other. TRACK never revisits the band.
     - major
     - Band search keeps the nearer of the last two bands, and the fine bank must cover that
       residue plus the drift over temperature and supply.
     - The DCO alone at tt, band 36 and fine code 64 (``dco_bench.measure_frequency`` with the
       temperature changed) ran at 3.952 GHz at -40 C, 3.977 GHz at 27 C and 3.991 GHz at 125 C,
       so the drift is 39 MHz and upward, worse than the case assumed and close to the whole fine
       bank (44.5 MHz). The case holds and stays open: the row that locks at one temperature and
       checks the range at the other is not built yet.
   * - R2-2
     - With zero error in the middle of a TDC bin and an integer fine code, the locked phase
       wanders across the whole bin in a slow limit cycle of about 2 ps rms.
     - major
     - Zero error sits on a code boundary (the default offset is Ts + 6.5 tres), so the error is
       never read as zero and the code dithers by one step.
     - RTL test ``tb_decode`` (the default offset, and one count early reads -tres/2). The
       quantised-model wander in the jitter budget: not covered yet.
   * - R2-3
     - A reference that starts after reset leads the sequencer through band search without data
       or into HOLD before calibration, and nothing returns to BAND.
     - major
     - BIAS waits until ``done`` toggles regularly, a reference loss in BAND, CAL or GAIN restarts
       BAND, and HOLD returns to ALIGN only after GAIN has completed.
     - Not covered yet (logic bench cases).
   * - R2-4
     - After a long loss the DCO can return 25 codes off, the settled phase sits outside the fine
       window, and a frozen integrator never pulls it in.
     - major
     - Outside the fine window the integrator moves by the sign of the error (see DR-14), so
       it always pulls in. This replaced a first fix that froze it for the first 16 ACQ cycles.
     - RTL test ``tb_loop`` (presets 34 and 60 codes off). Logic-bench case from HOLD with the
       DCO 25 codes off: not covered yet.
   * - R2-5
     - At ss, saturated TDC results during the fine-gain measurement read the drift short and
       raise the loop gain by about half.
     - major
     - Measure each drift over 32 cycles, and report bandwidth and phase margin as the worst over
       the starting phases of GAIN.
     - Not covered yet (GAIN and the model bench).
