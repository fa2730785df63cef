Design review
=============

The plan was reviewed before design work started, by reviewers who had only the
requirements and the plan. Each finding below came with a worked failing case.
The plan was changed for each one, and each has a test or run that must show the
fix holds. A second reading of the plan added findings S1 to S4. Where the part
that carries the test is not built yet, the finding is marked pending and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R1
     - serious
     - At N = 15.8 the MASH moves the divider edge by up to 1 ns around the
       reference edge. Sampling the divider count on that edge gave windows of
       31 or 33 cycles, and a cold start of about 41 us.
     - The lock detector samples the divider's Gray count on the falling edge of
       the reference. Lock needs four equal windows and drops on any difference.
     - Logic bench and model cold start at N = 15.8 and 7.96. Pending: the lock
       detector and the model come with the rest of the logic.
   * - R2
     - serious
     - At N = 16 and ss_hot, or 7.96 and ff_cold, a 2.3:1 band bank could not put
       the target near VMID, and the old cal_fail rule failed reachable targets.
     - The bank spans at least 3:1 at every corner. Range and overlap are judged
       inside VLO to VHI. cal_fail rises only when the chosen band's VLO and VHI
       counts do not bracket the target.
     - vco bench at every corner (cover_low_mhz, cover_high_mhz,
       overlap_min_pct). The model cold start and the logic's cal_fail case are
       pending.
   * - R3
     - serious
     - With a standard pfet mirror and pass device at ss_hot and 3 mA, the first
       stage's output sat near 0.5 V and M2 left saturation above about 1.1 V.
     - M3, M4 and M6 are pfet_01v8_lvt.
     - reg bench DC sweep at band 0, full load, every corner: window_lo_v and
       window_hi_v, the range where vreg follows vctrl within 10 mV.
   * - R4
     - serious
     - The transistor loop needs about a million time steps, 35 to 60 minutes a
       corner.
     - The deck is timed over 100 ns first. Where the full run takes over 30
       minutes, the two-run form serves at that corner.
     - ``make loop-time`` and the loop bench's loop_cpu_s. The measured time is
       in the README.
   * - R5
     - serious
     - With the ring stopped and a 100 uA sink, gm6 fell to about 2 mS and the
       margin to about 58 degrees at ff_cold.
     - A 0.5 mA sink is switched onto vreg while the ring is stopped.
     - reg bench case ``stop`` at every corner, part of pm_min_deg.
   * - R6
     - serious
     - Scoring the model's error against the 2 ns step passed a model with half
       or twice the bandwidth.
     - Both runs settle and take the same step from their own lock. The RMS
       difference is divided by the RMS of the transistor response.
     - Test of the comparison code with a known response. Pending with the model
       (step_err_pct), together with S3.
   * - R7
     - moderate
     - pfet_01v8_lvt has no model below L = 0.35 um, and the standard pfet's
       threshold near 1.0 V would not run the ring at VLO.
     - Ring pfet_01v8_lvt at L = 0.35 um and nfet_01v8 at L = 0.3 um.
     - vco bench at every corner.
   * - R8
     - moderate
     - With gm6 of 10 to 20 mS the regulator's crossover rises to 65 to 110 MHz,
       near the parasitic poles.
     - No ceiling on the crossover. The margin is read at heavy load too.
     - reg bench: every band at VLO and at VHI, so band 0 at VHI is in
       pm_min_deg.
   * - R9
     - moderate
     - A working loop failed a 50 ps lock criterion because of MASH residue,
       pump mismatch and the step's slow tail.
     - locked needs the mean frequency within 0.01%, the mean phase error
       within 150 ps, and less than 20 ps of movement between the last two
       1 us windows.
     - loop bench, ``model/measure.py`` and its tests.
   * - R10
     - moderate
     - The CI budget left out the mismatch rows and the vco's own analog
       configuration.
     - The budget was counted again at about 200 CPU-minutes before layout.
     - CI time printed by ``.ci/run``.
   * - R11
     - moderate
     - Any MON_WINDOW was accepted. A window of 1.5 profile periods shifts the
       count with the start phase, and the 20-bit count wrapped and passed.
     - The window is a whole number of periods, 1 to 40, from the top of the
       triangle. Other writes are refused and set wr_err.
     - Logic bench cases. Pending with the register block and monitor.
   * - R12
     - minor
     - FREQ = 7.96 with spread on sweeps down to 396 MHz.
     - FREQ is 8.0 to 16 with spread on. Other writes are refused.
     - Logic bench case. Pending with the register block.
   * - R13
     - minor
     - dfrtp_1's reset-to-Q alone is 0.32 ns at tt and 0.73 ns at ss, so a
       150 to 500 ps reset pulse cannot be built.
     - Budget 0.4 to 1.2 ns.
     - pfd bench, reset_ns at every corner.
   * - R14
     - minor
     - Trim quantisation and count error give about 9% of bandwidth spread,
       not 5%.
     - Bandwidth spread budget of 30%.
     - linear bench. Pending with the linear model.
   * - S1
     - serious
     - With N near 8 the MASH mixes ratios 6 to 9. A cell bypassed for 6 and 7
       is still clocked, so after an odd number of 7s it can be left mid-cycle
       and the next 8 comes out wrong. Static division passes.
     - Bypassed cells are held in a defined state, and p and x change together
       right after the divider's output edge.
     - divider bench: a ratio sequence across 7/8 and 15/16, every division
       counted (miscounts).
   * - S2
     - serious
     - No bench started the bias from 0 V, so a bias stuck at zero current would
       pass every row.
     - The bias bench ramps VDD from 0 V at every corner and reports the time to
       settle.
     - bias bench, start_us at every corner. Its use in the model's cold start
       is pending with the model.
   * - S3
     - serious
     - Taking each trajectory from its first value after the step leaves a
       constant 2 ns in both, which swamps the difference. A model with half or
       twice the bandwidth then scores 7 to 10% and passes.
     - The MASH's known phase is removed from each trajectory, each is taken
       about its settled mean before the step, and the decays are compared over
       the first 1 us.
     - The loop bench already removes the MASH phase (``loop_phase_error``).
       The comparison itself is pending with the model.
   * - S4
     - serious
     - If the ring or prescaler stops, a count request never gets its
       acknowledge, and calibration and the monitor hang with no failure shown.
     - Each count request has a timeout in clk_ref. On expiry cal_fail rises, or
       the monitor finishes with count 0 and mon_pass low.
     - Logic bench case with clk_mon stopped. Pending with the sequencer and
       monitor.
   * - S5
     - serious
     - Found in the loop bench, not by the review. With C1 = 240 pF (fz = 110 kHz)
       a 2 ns phase step leaves a slow tail that still moves the mean phase error
       by 40 ps between the windows 2 to 4 us after the step (settling run at tt,
       and 42 ps from a linear step response), so the lock test's 20 ps rule fails
       on a working loop. R9 had put this tail at 15 ps.
     - C1 = 109 pF (fz = 243 kHz) and a crossover of 0.8 MHz: the linear response
       moves 7 ps or less for crossovers of 0.6 to 1.0 MHz. The peaking is 1.5 to
       1.9 dB from 0.7 to 1.0 MHz and 2.2 dB at 0.6 MHz.
     - loop bench at tt (locked). The peaking over the trim's spread is pending
       with the linear bench.
