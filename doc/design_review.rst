Design review
=============

The findings of the plan's review, R1 to R14 and S1 to S4, were made before
design work started, each with a worked failing case. The plan was changed for
each one, and each has a test or run that shows the fix holds. Where the part
that carries the test is not built yet, the finding is marked pending and the
part stands in ``signoff/pending``. Figures name their bench and the run they
come from. Unless a line says otherwise, that run is the clean-clone CI run of
2dcbfac on 8 cores, whose every row by corner is in the datasheet.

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
     - Logic bench cases cold_start_16p0, cold_start_15p8 and cold_start_7p96
       (lock in 25.8 to 25.9 us), and the model bench's cold starts at N = 16,
       15.8, 7.96 and 8.0 at every corner: lock in 26.1 us at worst
       (cold_start met).
   * - R2
     - serious
     - At N = 16 and ss_hot, or 7.96 and ff_cold, a 2.3:1 band bank could not put
       the target near VMID, and the old cal_fail rule failed reachable targets.
     - The bank spans at least 3:1 at every corner. Range and overlap are judged
       inside VLO to VHI. cal_fail rises only when the chosen band's VLO and VHI
       counts do not bracket the target.
     - vco bench at every corner (cover_low_mhz, cover_high_mhz,
       overlap_min_pct). Logic bench cases no_bracket_slow_ring and
       no_bracket_fast_ring (cal_fail only at band 0 or 15). The model bench
       runs the bracket's edges, N = 7.96 and 16, from reset at every corner
       and locks in 26.1 us at worst.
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
     - tests/test_agreement.py: a known response scores 0% against itself,
       and half and twice the bandwidth over 20% at ten cycles and over 30% at
       16. loop bench at every corner over 16 cycles: step_err_pct 4.7, 5.4
       and 3.1% at tt, ss_hot and ff_cold (model_agreement met), with half
       and twice the pump current at 39.0 to 42.2%.
   * - R7
     - moderate
     - pfet_01v8_lvt has no model below L = 0.35 um, and the standard pfet's
       threshold near 1.0 V would not run the ring at VLO.
     - Ring pfet_01v8_lvt at L = 0.35 um. The planned nfet_01v8 at L = 0.3 um
       left band 0 at 725 MHz at ss_hot, so the ring's nfets are
       nfet_01v8_lvt at L = 0.15 um as built.
     - vco bench at every corner (range_high). The shorter nfet's flicker
       noise goes into the noise budget (R23).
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
     - Logic bench cases refused_window_0 and refused_window_41, and monitor
       runs of 1, 8 and 40 periods with spread on and off. The model bench's
       8-period windows read within 0.0032% of the loop's mean frequency
       (monitor_accuracy met) and flag the wrong spread setting
       (monitor_spread_flag met).
   * - R12
     - minor
     - FREQ = 7.96 with spread on sweeps down to 396 MHz.
     - FREQ is 8.0 to 16 with spread on. Other writes are refused.
     - Logic bench cases refused_freq_7p96_spread_on and
       refused_spread_on_below_8.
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
     - linear bench (``model/linear.py``) over N = 7.96 to 16 with the band
       and code that the logic's search and trim pick from each corner's
       counts: bandwidth 1.109 to 1.295 MHz over all bands and corners, a
       spread of 17% (loop_bw_low and loop_bw_high met).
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
     - bias bench, start_us at every corner (1.32 us at worst). The model's
       cold start does not simulate the bias. It holds the sequencer's 1.5 us
       start step, which is longer than that.
   * - S3
     - serious
     - Taking each trajectory from its first value after the step leaves a
       constant 2 ns in both, which swamps the difference. A model with half or
       twice the bandwidth then scores 7 to 10% and passes.
     - The MASH's known phase is removed from each trajectory, each is taken
       about its settled mean before the step, and the decays are compared over
       the first 1 us.
     - loop bench: both trajectories start from the same state at the step
       and have the MASH's known phase removed. They are compared over the
       16 transistor cycles that begin with the step (R27), not 1 us, because
       each transistor cycle costs about 40 s of CPU.
   * - S4
     - serious
     - If the ring or prescaler stops, a count request never gets its
       acknowledge, and calibration and the monitor hang with no failure shown.
     - Each count request has a timeout in clk_ref. On expiry cal_fail rises, or
       the monitor finishes with count 0 and mon_pass low.
     - Logic bench cases clk_mon_stopped_in_search and
       clk_mon_stopped_in_monitor.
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
     - Superseded by R15 and R16: C1 is back at 240 pF and the settling run goes
       8 us past the step.

Findings on the first transistor loop
-------------------------------------

The first all-transistor loop was reviewed from its netlists, benches and
waveforms, with hand calculations and small numpy checks of the loop, and the
plan was reviewed once more after it changed. R15 to R23 come from the first
reading and R24 to R28 from the second. R29 to R40 come from a review of the
landed logic, model and drawn vco, and R41 to R45 from a reading of the plan
for their repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R15
     - serious
     - ff_cold with C1 = 109 pF: the trim holds ICP R but not the zero, which
       moves to 333 kHz with low R and C, so the peaking is 2.37 dB at a 0.8 MHz
       crossover, over the 2 dB limit. C1 had been cut only to pass the lock
       test's settling rule (S5).
     - C1 back to 240 pF (fz about 110 kHz at tt). The lock rule is mended
       instead (R16).
     - lpf bench at every corner: lpf_preset 1.12, 1.55 and 0.79 us at tt,
       ss_hot and ff_cold (met). linear bench at every corner: peaking 0.97,
       0.78 and 1.23 dB at tt, ss_hot and ff_cold (loop_peaking met). The
       resistor built at half its length raises the peaking at N = 7.96 and
       16 to 2.40 dB at tt and 2.98 dB at ff_cold through the simulated R,
       and the fault fails loop_peaking_ends (R43).
   * - R16
     - serious
     - With 240 pF every corner moves 31 to 44 ps between the last two 1 us
       windows 4 us after the 2 ns step, so locked = 0 on a working loop. The
       ten transistor cycles only judged the sign of cycles with more than
       0.2 ns of error, so a pump at the wrong code still passed.
     - The settling run goes 8 us past the step on the phase-domain oscillator.
       The transistor cycles start with the same step, and the slope of pump
       charge against phase error must lie within 25% of the ICP that the code
       sets.
     - loop bench at tt, ss_hot and ff_cold: locked = 1 at each (lock_typical,
       lock_corners met), moved 5.0, 4.1 and 6.1 ps, slope_ratio 0.975, 0.955
       and 0.985 against the measured pump current (loop_pump_slope met,
       R34).
   * - R17
     - serious
     - At code 16 the kit's mismatch constants give about 8.7% sigma of UP
       against DN, and each sigma adds about 62 ps of static offset. The pump
       rows were judged on nominal devices at code 20 only.
     - Larger gate area in the pump's mirrors. Mismatch and offset are judged
       at codes 10, 16 and 20, nominal and over 10 fixed-seed samples.
     - cp and pfd benches at every corner and with 10 samples at tt: mismatch
       0.24% at worst nominal and 2.12% over the samples, offset 35.3 ps at
       worst nominal and 66.2 ps over the samples (all met). The pump now steers
       current between matched cascodes (doc/failures.md).
   * - R18
     - serious (latent)
     - The loop bench counted VCO edges (K = 1235) while the logic counts
       clk_mon, VCO/8. The logic's rule with the bench's K gives code 45 and a
       2.3 MHz crossover.
     - K = 154 for clk_mon counts over 128 reference cycles. The loop bench
       takes its code from the RTL trim run in Icarus on prescaled counts.
     - loop bench on the extracted vco: counts 181/344, 147/273 and 180/340
       in bands 1, 0 and 5 give codes 15, 19 and 15 at tt, ss_hot and
       ff_cold. Logic bench cold-start cases check band,
       counts and code against values worked from the tuning curves (met).
   * - R19
     - moderate
     - The regulator's margin was read at the ring's DC point (every stage at
       its trip point, about 0.1 mA), not at the running ring's 0.5 to 3 mA.
     - The reg bench also replaces the ring by its running equivalent at each
       band at VLO and VHI (average current, incremental conductance and
       switched capacitance from a transient in the same bench).
       pm_min_deg is the worst of every case.
     - reg bench at every corner on the extracted vco and the bias cell:
       least margin 72.95 degrees (stopped ring, ff_cold), running-load cases
       83.9 degrees or more, ugf 20.78 MHz at least (ss_hot), window 0.60 to
       1.45 V at band 0's running load (all met).
   * - R20
     - serious
     - CI took 27 to 66 minutes. The settling run resolved every 790 MHz edge
       of the behavioural oscillator (680 s of CPU for 5.5 us), so a cold
       start or a monitor window could not run in the model.
     - A phase-domain oscillator in Verilog-A: the divider's edge is a
       threshold on the integrated phase, moved by the logic's ratio.
     - oscillator test in CI (worst edge 0.003 ps over 256 us), the loop
       bench's CPU time (387 to 496 s a corner), CI time printed by
       ``.ci/run`` (19.2 minutes on 8 cores) (met).
   * - R21
     - moderate
     - Band 0 reaches 1016 MHz at ss_hot and VHI with 4 fF of wire on each
       ring node, and an extracted ring runs at 0.45 to 0.8 of its schematic.
       The 10 pF decap was one MIM larger than the kit's unit allows.
     - Wire loads estimated from a floorplan of the vco. The decap is an array
       of units.
     - vco bench at every corner on the extracted vco (layout/vco.tcl):
       band 0 at ss_hot and VHI reaches 854 MHz, 0.75 of the
       bare schematic (range_high met, 6.7% to spare). The ring nodes carry
       47 to 53 fF of extracted capacitance against the 15 fF estimate, about
       24 fF of it the bank MIMs' own plate edges.
   * - R22
     - minor
     - The clock buffer's duty came from an ideal symmetric tap, the dead zone
       was judged on the detector's output widths, and the pump's offset at
       code 20 only.
     - clkbuf bench driven by the ring, dead zone judged on the pump's charge,
       offset at the codes in use.
     - clkbuf, pfd and cp benches at every corner: duty 50.5 to 53.8% with the
       ring driving the buffer, dead-zone charge gains 0.91 to 1.13 (met).
       The pump's cascode bias now runs at four times its current, because
       its drift over the first cycles had read as a dead zone at ss, -40 C
       and 1.71 V (doc/crossings.md).
   * - R23
     - minor
     - This table still gave the ring as nfet_01v8 at L = 0.3 um, with no
       flicker estimate.
     - R7 states the ring as built. The ring's flicker noise goes into the
       noise budget.
     - R7 above. noise bench at every corner: the ring's impulse sensitivity
       from charge kicks and its devices' noise with flicker, 1.58 to 2.42 ps
       of the 21.45 to 22.85 ps estimate (jitter met, stretch met).
   * - R24
     - serious
     - A phase integrator at 790 MHz placed its edges up to 186 ps off with
       ngspice's own time steps, and a DC path on the phase node drifts it.
     - The oscillator bounds its step by the time left to the next threshold
       (``$bound_step``), and its phase node is set by .ic with no DC path.
     - oscillator test in CI: every divider edge within 2 ps of the analytic
       integral over 256 us with vctrl ramping (worst 0.003 ps).
   * - R25
     - serious
     - A constant pump offset current large enough to keep the detector on one
       side of zero (about 0.45 uA at code 16) settles the loop about 1.1 ns
       off, which fails the lock rule's 150 ps.
     - No offset current. The MASH residue that pump mismatch folds into the
       loop band is a source of its own in the noise budget.
     - Settled: the pump carries no offset current (cells/cp.spice). noise
       bench: the folded MASH residue is its own source, 1.35 ps at tt with the
       mismatch samples' spread.
   * - R26
     - serious
     - Once the vco has a layout, a fault that patches only cells/vco.spice
       leaves the extracted netlist as it was, so the Rz fault would no longer
       reach reg_pm.
     - The Rz fault shorts Rz in the layout script and the schematic in one
       patch, with a build step that remakes the GDS.
     - faults check: with tests/faults/rz_shorted.patch
       and ``make gds``, the extracted vco still matches its schematic and
       reg_pm falls to 45.3 to 49.5 degrees (caught). The same patch is a fault
       of signoff/vco.toml against reg_pm_extracted (caught).
   * - R27
     - serious
     - The settling run shares the model's oscillator and divider, so
       comparing the model with it cancels every error in the oscillator path.
     - The ten transistor cycles start with the 2 ns step, and the model will
       run from the same state with the same step. The ring's gain is fitted
       from those cycles' edges.
     - loop bench at every corner: the model starts from the state at the
       step with the ring's gain fitted over the same 16 cycles, and
       step_err_pct is 4.7, 5.4 and 3.1% at tt, ss_hot and ff_cold on the
       extracted vco (met).
   * - R28
     - serious
     - From measured floors the whole run came to about 275 CPU-minutes, over
       the 240 that 30 minutes on 8 cores allow.
     - A 40 ns pump-off start in place of the 160 ns alignment run, shorter
       warm-ups in the loop and power benches, a faster vco bench. Every bench
       prints its CPU time.
     - CI time printed by ``.ci/run``, and the README's table of CPU times.
       The model's cases run in two runs a corner of 187 to 208 s of CPU
       each. The clean-clone CI run of 497cff8 took 76 minutes, and that of
       2dcbfac 19.2 minutes with the loop bench at 387 to 496 s a corner
       (met, R37 and R41).
   * - R29
     - serious
     - The sequencer left tracking only on a fall of lock with auto-relock
       set. A loop that never locked after calibration (ring stalled or slow
       at acquire), or auto-relock set after a drop, waited forever with
       neither lock nor cal_fail.
     - The wait for lock is counted (1023 reference cycles). One more
       calibration follows, then cal_fail. A CTRL write that sets auto-relock
       while lock is low starts a search, and a hold state keeps the reason
       in status[3:0].
     - Logic bench: ring_stalled_at_acquire ends in cal_fail after 30.0 us,
       ring_half_speed_at_acquire after 70.1 us, ring_2pct_slow_at_acquire
       locks in 25.8 us, auto_relock_set_after_slip locks 25.8 us after the
       write, and the no-relock reference cases lock 25.8 us after it (met).
   * - R30
     - serious
     - The lock detector runs on clk_ref, so with the reference stopped its
       state froze and lock stayed high.
     - A watchdog counted on clk_mon gates lock, and one counted on clk_ref
       catches a stopped clk_mon. Each passes a 3-bit Gray count of its
       edges. With auto-relock the loop calibrates again once the reference
       returns; without it lock stays low and status says why.
     - Logic bench: reference stopped for 2 and 50 us with auto-relock on
       and off, and clk_mon stopped while locked. Lock falls 0.39 to 0.40 us
       after the last edge, the loop locks again 25.8 to 25.9 us after the
       reference returns, lock stays low for 40 us without auto-relock, and
       status holds the cause (met).
   * - R31
     - moderate
     - Lock rose after four matching windows, which shows only that no
       cycle slipped. With auto-relock off it rose while the 32-cycle mean
       was still 0.051% off.
     - The detector waits 400 reference cycles after the enable and after
       every window that differs, then needs four matching windows. Lock
       falls on a slip, a FREQ write or a lost clock.
     - Model bench at every corner: the worst 32-cycle window from the
       moment lock rises (lock_window_err_pct, row lock_accuracy at most
       0.05%) at the first lock at 16, 15.8, 12.03, 7.96 and 8.0 with spread,
       and after a kick that slips the loop at 15.8 and at 8.0 with spread.
       See R44 for the figures. cold_start reads 26.07, 26.11 and 25.97 us at
       tt, ss_hot and ff_cold in the CI run of 2dcbfac, under 30 us. The
       plan's aim of 20 us is not reached, because the 400 settling cycles,
       the first window and four matching windows take 11.2 us after the
       preset's release (met).
   * - R32
     - serious
     - Spread turned on at a whole N.frac read 0.415% at 8.0 and 0.274% at
       12.0 in the first window, and 0.28% in every period at 12.03. The
       control applied the integer part at once while the fraction's carry
       came a division later, so the divider's phase stepped by a VCO cycle
       at every crossing of a whole number.
     - The integer part is registered beside the first carry. spread_profile
       is judged from the first window after the write, at 8.0, 15.8 and
       12.03.
     - Logic bench: the 64-division mean of the divider's phase moves by at
       most 0.03 VCO cycles across the crossings at 8.0, 12.0 and 12.03 (1.0
       cycle with the old control, on a copy). Model bench at every corner:
       the worst window from the enable reads 0.0465, 0.0376 and
       0.0441% at 8.0 (tt, ss_hot, ff_cold, 64 to 74 us after the enable),
       0.0237 to 0.0281% at 15.8 and 0.0285 to 0.0313% at 12.03, in the
       CI run of 2dcbfac (spread_profile met).
   * - R33
     - moderate
     - FREQ = 16.0 with spread on commanded a ratio of 18 at each top of the
       triangle, outside the 6 to 17 that the divider bench proves. The
       divider bench's fastest input was a fixed 960 MHz, while calibration
       drives the chain to band 0 at VHI.
     - With integer and carry together the ratio stays within 6 to 17. The
       divider and prescaler benches measure band 0 at VHI on the extracted
       vco in the same run and drive the chain at 1.2 times that.
     - Logic bench ratio_range_16_spread: ratios 14 to 17 over 20 periods (14
       to 18 with the old control). Divider bench: no miscount at 1473, 1037
       and 2097 MHz at tt, ss_hot and ff_cold (1.01 times 1.2 times band 0 at
       VHI), rows divider_sweep_rate and prescaler_calibration (met).
   * - R34
     - moderate
     - loop_pump_slope divided the fitted slope by a nominal current, while
       the pump's LSB follows the reference resistor's corner (0.84 of
       nominal at ss_hot, 1.19 at ff_cold). At ff_cold a pump left at code
       10 where the trim sets 15 read 0.78 and passed.
     - The slope is divided by the current that the loop bench measures at
       the trim's code and corner.
     - loop bench in the CI run of 2dcbfac: slope_ratio 0.975, 0.955 and
       0.985 at tt, ss_hot and ff_cold against the measured 7.51, 7.59 and
       9.44 uA. ``make loop-slope`` at ff_cold (outside CI, commit cb65a61):
       code 10 where the trim sets 15 reads 0.645, under the row's 0.75, so
       the wrong code is caught (met).
   * - R35
     - moderate
     - The reg bench held the vco with an ideal 10.3 uA of bias, and the
       regulator's crossings were run on the schematic vco. At the low end
       of ib_reg the OTA's tail and the sinks fall to two thirds.
     - The reg bench holds the bias cell, so every corner reads the
       regulator at the ib_reg the cell gives there. The vco's own
       configuration, whose cells must all be drawn, keeps the vco alone with
       10.3 uA. The crossings were run again on the extracted vco with the
       bias cell.
     - reg bench at every corner (ib_reg 10.16 to 10.43 uA). Crossings
       (doc/crossings.md): ib_reg 6.88 to 16.21 uA, reg_pm 67.6 to 84.6 deg,
       reg_ugf 20.08 MHz at ss, -40 C and 1.71 V with high R and C (6.96 uA),
       the thinnest margin, and 31.1 to 33.1 MHz at the high end (met).
   * - R36
     - minor
     - The datasheet said the vco was not drawn, gave a cold start at N = 12
       that no run made and a following range that was the sweep's limits,
       and this table kept schematic-era counts.
     - Documents corrected to what the runs show, each figure naming its
       run.
     - Read at this review: the datasheet describes the drawn vco, gives the
       logic bench's cold starts at 16, 15.8, 7.96 and 8.0 with spread, and
       states the regulator's window as "follows over the whole 0.60 to
       1.45 V sweep"; this table names the CI run of each figure (met).
   * - R37
     - serious
     - CI spent about 22,000 s of CPU (76 minutes on 8 cores), over three
       hours on a machine with two cores and past the 120-minute landing
       limit. Five command benches measured the same blocks again at every
       corner, the mismatch samples ran whole benches, and the faults reran
       long benches at every corner.
     - Tuning points only where the logic reads them, on the vco bench's
       records; KLU and ``alter`` in the transistor decks; the vco's extracted
       fingers merged; samples on the cases within a quarter of the least
       nominal margin; the Rz fault only in ``signoff/vco.toml`` and the
       resistor fault on a short bench. The linear, noise and model rows
       stay in three benches, because the locked rows name their figures by
       those benches.
     - ``.ci/run`` prints the cores, the CPU of every process and each
       bench's runs. CI run of 2dcbfac on 8 cores: 6516 s of CPU, 1153 s of
       wall time, the loop bench at most 496 s a corner and every vco sample
       57.1 to 59.9 s. Two-core run of 093fc2e (``taskset -c 0,1``, clean
       clone): 6704 s of CPU, 3701 s of wall time (met). With the logic's
       flow added, the CI run of 88f60eb took 7571 s of CPU and 1520 s on 8
       cores, the vco samples 53.3 to 55.6 s. The flow bench's 848 s is over
       its 200 s line and stands in ``signoff/pending``.
   * - R38
     - moderate
     - At ss, 1.71 V and -40 C the model's tuning found no oscillation at VLO
       in any band: the ring started from its balanced point and took 27 to
       95 ns to begin, longer than the records.
     - Every tuning case of the band measurement and the regulator steps
       enables the ring from the start and holds its first node at 0.8 V
       through the operating point, so the ring runs from t = 0.
     - Model bench once at ss_cold (doc/crossings.md, commit f54048d,
       outside CI): lock_us 26.050, profile_err_pct 0.0439,
       lock_window_err_pct 0.0360, monitor_err_pct 0.0007, monitor_flags 1,
       526 s of CPU (met).
   * - R39
     - moderate
     - The loop bench's start held lock only near N = 16: the reset word set
       the division after the start's last one, so at 11.3 the record began
       8.3 ns late and slipped a reference cycle. The start checked only the
       last division.
     - The logic is released before the start's last divider edges so that
       every counted division has the commanded ratio (three divisions
       before the record since R45), the reference is placed by the MASH's
       known phase, and every division from reset is checked against the
       commanded sequence.
     - loop bench at every corner in the CI run of 2dcbfac: no division off
       the sequence, no count or sign error. ``make loop-start`` at tt (outside CI, commit 3b82218):
       no division off the sequence at 15.8 and 7.96, largest phase error 54
       and 169 ps with the MASH's phase removed (met).
   * - R40
     - moderate
     - At ss_hot the extracted ring creeps 1.1 MHz in 180 ns with vctrl held,
       so the gain fitted from the transistor cycles read 3% under the vco
       bench's slope, and the one-pole regulator fit led the ring by up to
       22 ps. model_agreement, judged in RMS, hid both.
     - The gain comes from a 10 mV step run less a run without the step,
       which also gives the regulator and ring two fitted poles. The bench
       prints the gain against the tuning fit and the model's largest edge
       error.
     - loop bench in the CI run of 2dcbfac: step gain over tuning slope
       1.000, 0.977 and 0.995 at tt, ss_hot and ff_cold, largest edge error
       81, 92 and 55 ps over 16 cycles, and step_err_pct 4.7, 5.4 and 3.1%,
       with half and twice the pump current at 39.0 to 42.2% (met).
   * - R41
     - serious
     - The loop bench's cap of 300 s was under its own floor: ten transistor
       cycles alone cost about 400 s, and KLU gave only 1.2 times.
     - Speed first, then a cap of 600 s a corner from that floor.
     - loop bench in the CI run of 2dcbfac: 422, 387 and 496 s at tt,
       ss_hot and ff_cold (met). The CI run of 153fb54 read 612 s at ff_cold,
       before the transistor run took over from the start's nodes instead of
       running the start again.
   * - R42
     - serious
     - One merged model bench as first planned added up to about 2,180 s at
       tt, and CI to about 14,000 s.
     - The band measurement reads only the points that the rows use, with
       the vco bench's records. The model bench's cap is 600 s a corner,
       every other bench's 200 s, the whole run's 10,000 s.
     - CI run of 2dcbfac: model 460, 448 and 480 s, linear 42 to 85 s,
       noise 88 to 95 s, and no other bench over 154 s a corner (met).
   * - R43
     - serious
     - The loop-resistor fault could not move loop_peaking on a short bench,
       and at ss_hot it read 1.99 dB, under the limit.
     - A short peaking bench at N = 7.96 and 16 with the bands and codes that
       the logic picks there, from the lpf's ``.ac`` fit, the pump's current
       and those bands' tuning points, with a row of its own.
     - faults check in the CI run of 2dcbfac: loop_peaking_ends reads 2.40
       dB at tt and 2.98 dB at ff_cold with the fault (0.95 and 1.21 dB
       without), caught, and 1.94 dB at ss_hot. 33 to 39 s a corner (met).
   * - R44
     - serious
     - A phase window wide enough for the MASH's 2.77 ns at N 7.96 passes a
       2 ns error at 15.8, and matching windows alone are blind under 1/32,
       so neither gives lock the meaning of R31.
     - Lock is a counted settling time of 400 reference cycles after the
       preset's release, and again after every slip, followed by four
       matching windows. The model bench prints the worst window from the
       moment lock rises.
     - Model bench in the CI run of 2dcbfac: lock_window_err_pct 0.0431,
       0.0387 and 0.0491% at tt, ss_hot and ff_cold. The worst window is at
       8.0 with spread in every corner (at ff_cold 8.1 us after the first
       lock), from the MASH 1-1's pattern near 0.6 to 1.3 MHz. Spread off,
       every window after lock lies within 0.0265% (met, with 0.0009 points
       to spare at ff_cold).
   * - R45
     - serious
     - With the integer part registered beside its carry, the register
       resets to 16, which adds a division of 16 after release: at 7.96 the
       loop bench's start would slip, and cosim_check's first-edge update
       would have no transition to measure.
     - The loop bench releases the logic at least three divisions before its
       record. cosim_check's delay and first-ratio checks move to the second
       edge together with that change of the divider control.
     - The pump-off start now ends with the logic counted as released 1 ns
       before its second-last divider edge, and the transistor run takes
       over from the start's nodes, so the record begins at the fourth edge
       after the release. ``make loop-start`` at tt (outside CI, commit
       05340d8): no division off the commanded sequence at 15.8 and 7.96
       (and 11.3), largest phase error 70 and 166 ps. cosim_check at every
       corner in the CI run of 2dcbfac: the second edge's word reaches x1
       in 0.43, 0.45 and 0.39 ns, the ratio after the first edge is the reset
       word 16 and after the second int(N.frac) = 15, and the mean over 98
       divisions is 15.796 (met).

Findings on the specification standing whole
--------------------------------------------

The landed design was reviewed once more as a whole: a CI run on a clean
clone, a bit-exact replica of the modulator through the linear loop, the
routed logic's power and clock reports read again in OpenROAD, and cases run
against the landed benches with only the stimulus changed. R46 to R52 come
from that reading, and P1 and P3 from a reading of the plan for their
repairs. R53 comes from a later reading of the datasheet against the RTL
and the benches. Unless a line says otherwise, the figures come from the
clean-clone CI run of 8261552.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 24 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
   * - R46, P1
     - serious
     - At ff_cold, a cold start at 8.0 with spread off and spread written on
       after lock read 0.0518% in its worst 32-cycle window, over the
       specification's 0.05%. The model bench never held that history. Near
       a whole N the MASH 1-1 leaves a pattern that a 1.2 MHz loop passes.
     - The spread scan (``benches/spread_scan.py``) runs every legal spread
       word from 8.0 to 16 (1181 words) and three histories through each
       corner's sampled linear loop, with the RTL's own ratios from a
       Verilator driver. The model bench runs the scan and then the worst
       words: spread turned on after a spread-off start, and a spread-on
       start with spread turned on again after a sweep, four periods each.
       The trim's gain falls from 154 to 100 (crossover near 0.52 MHz) and
       its code floor from 10 to 8, and the pump runs at twice its code for
       the first 256 cycles of the acquire. The aim of 0.040% is held by the
       rows spread_profile_margin, lock_accuracy_margin and spread_scan.
     - Model bench at every corner: spread_profile 0.0342, 0.0395 and
       0.0389%, lock_accuracy 0.0358, 0.0384 and 0.0397% at tt, ss_hot and
       ff_cold, and the scan's worst window 0.0379, 0.0389 and 0.0368% (met,
       with under 1% to spare at ss_hot and ff_cold). Three trims are
       recorded in doc/failures.md. pfd and cp benches judge codes 8, 10,
       16 and 20 (met).
   * - R47
     - moderate
     - A reference that steps by 1 to 5% while locked leaves lock high while
       windows are up to 1.29% off, because the detector sees slips alone.
     - The datasheet states lock's conditions (a steady reference) and the
       steps that drop lock, from logic-bench cases. The phase-error monitor
       that judges the pump's pulses is later work.
     - Logic bench cases reference_step_* at 7.96 and 16 (steps of 1 to 10%
       up and down across the detector's window): 1 and 3% hold lock, 10%
       drops it within 1.2 us, 5 to 8% depend on where the step lands
       (met; the monitor stays open).
   * - R48
     - moderate
     - The logic's power took every clock pin's activity from the SDC's
       periods, so clk_mon and clk_div counted twice.
     - The flow bench measures each clock's period in the record and
       ``flow/report.tcl`` defines the clocks at those periods before it
       reads the VCD. The bench fails on STA-1452.
     - Flow bench: power at 16 with spread and at 7.96, no STA-1452 (met).
   * - R49
     - moderate
     - 630 of 801 flops never change in lock, a tree of clkbuf_16 with 88
       dummy loads and a 927-cell multiplier took most of 4.06 mW.
     - Ten of the kit's clock gates on every block idle in lock, counters of
       10 and 19 bits, the profile's step from shifts and adds
       (``rtl/profile_step.sv``), a tree of clkbuf_4 leaves under clkbuf_16
       roots without dummy loads. Row logic_power, at most 1.5 mW.
     - Flow bench: see the README's flow table. logic_power is open in
       ``signoff/pending``: a tree of smaller buffers met it but missed
       setup on the x and p ports.
   * - R50
     - moderate
     - The loop bench's ring-step record held too few edges below N.frac
       10, so its comparison could not run there.
     - The record ends at the later of 80 ns and the time that holds 30
       edges at 10% under the target (104 ns at 7.96).
     - Unit tests of the record's length at 398 MHz and 485 MHz (met).
       ``make loop-start CORNER=tt`` on 07d0d36 (outside CI): no division
       off at 15.8 and 7.96.
   * - R51
     - serious, beyond the specification
     - 20 mV of supply ripple on the running ring gives up to 245 ps peak to
       peak at clk_out, because the regulator rejects the supply by only 3 to
       12 dB from 10 to 80 MHz.
     - An RC filter on the regulator's supply or a replica-compensated
       regulator, with a rejection row from 1 to 300 MHz.
     - Open: the next step of the plan.
   * - R52
     - minor
     - Spread turned off at 10.5 left a 2.29 MHz tone in the phase error.
     - The cause was the first accumulator's residue left by the triangle,
       which beats against the second stage's short cycle at fractions such
       as 0.5 and at a whole N. mash11 walks the residue back onto the
       fraction's lattice one LSB a division while the fraction holds still.
     - tb_mash word-change cases, and the RTL's sequence through the tt
       linear loop: 12.9 ps rms after spread off at 10.5, as after a cold
       start (met; doc/failures.md).
   * - R53
     - minor
     - Datasheet gave a 0.4 us lock fall at every N and a stale
       bandwidth.
     - 32 clk_mon cycles, 0.4 us at 15.8 and about twice at 7.96, and 0.69
       to 0.80 MHz.
     - Watchdog count, logic and linear benches (met).
   * - P3
     - serious
     - The new histories as extra runs would take the model bench over its
       600 s line.
     - They go into run 1 and run 2, whose records are one four-period
       record a history, and a monitor start 100 cycles after a change of
       spread instead of a period later.
     - Model bench CPU in the README's table.
