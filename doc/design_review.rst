Design review
=============

The plan of amaryl-taps was reviewed before design work started and again after each step. Each finding gives
the case that fails without the fix, its severity, the fix taken into the design and the test or
run that covers it. A run named here that is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - A sampling clock made from a blend of t1 and t2 arrives after T/2 at 800 MHz and
       vanishes at D = 2T, so the samplers read (0, 1) in true lock and cannot see a harmonic
       lock.
     - Blocks samplers_in_lock and lock_time
     - Every tap has the same D2S. Both samplers take c2. s_sign is clocked by c0 and s_harm
       by c0 delayed by the fixed dll_tdelay, so the receiver delays cancel.
     - loop bench, figures s_sign_high_share, s_harm_high_share and samplers_in_lock, and the
       harmonic bench, rows harmonic_detected (in ``signoff/pending``) and short_reads_sign.
   * - DR-02
     - A fixed 50 uA pump gives g from 0.04 to 0.43 over bands and corners, so the bandwidth
       reaches 0.09 f_in at ff_cold, 400 MHz, band 4.
     - Blocks loop_bandwidth
     - dll_cp mirrors the stage tail current from vbp, so g follows overdrive and not band.
       VC_LO is 0.44 vdd for 0.25 V of load overdrive at ff_cold.
     - dline bench, kdl_b*_lo and kdl_b*_hi, and the model bench, row loop_bandwidth.
   * - DR-03
     - The reference receiver drives the detector, the divider and a sampler while the feedback
       receiver drives only the detector, which with pump mismatch gives 52 to 105 ps of static
       phase error.
     - Risks static_phase_error
     - The divider has its own receiver RX. c4 carries a dummy dll_tdelay and a dummy sampler
       clock so that c0 and c4 see equal loads. Pump mismatch is held to 3 %.
     - loop bench, spe_ps with tap_error_ps and pfd_error_ps printed side by side
   * - DR-04
     - The preset and rail thresholds moved with vdd while the range was fixed, so at ss_hot the
       800 MHz lock point tripped vhi.
     - Risks lock, lock_time and lock_start at ss_hot
     - VC_PRE, both thresholds and the range are taps of one dll_ladder on vdd.
     - dline bench at each corner's own supply (ranges are fractions of vdd), and loop bench
       figures vlo_in_lock, vhi_in_lock and vctrl_lock_v
   * - DR-05
     - Released at D = T + 250 ps, the detector pairs the wrong edges and the loop runs to 2T.
       The search also wrapped from band 0 to code 7.
     - Risks lock and lock_time
     - Every release is at VC_PRE with D at most T - 150 ps. The band code saturates and a
       timeout restarts once and then reports. dll_pfd retimes its enable on ref.
     - loop bench, start_error_ps. Logic bench cases above_every_band, band_gap,
       timeout_in_band_0 and manual_band_above_period, and the model's release at
       D = T + 250 ps in ``tests/test_model.py``.
   * - DR-06
     - With the input stopped, vctrl fell below threshold, S0 stopped, and the logic clock
       taken from S0 died, so only rstn could recover.
     - Field hang, no row
     - dll_div8 runs from its own receiver RX, independent of vctrl.
     - loop bench, div_ratio. Logic bench case input_stopped, and the reset bench, row
       reset_unknowns.
   * - DR-07
     - A loop run of 800 to 1350 devices takes 18 to 42 minutes, so CI needs about 600 CPU
       minutes.
     - Risks every row
     - CPU time is measured on the first loop at tt and every bench prints it. Interpolator codes
       run in one transient. Loops start 150 to 300 ps from lock.
     - Every bench prints cpu_s. The README table gives the times.
   * - DR-08
     - Extra loads on t1 and t2 and a small input pair put spacing 2 about 12 to 18 ps off.
     - Blocks quad_spacing
     - Taps t1 to t4 each carry four interpolator inputs and one D2S, and t0 carries one D2S
       and the four lane buffers' bypass inputs. A dummy stage loads t4 like the others. Pair
       W L is 7 um2 and load L 0.5 um.
     - loop bench, spacing1_error_ps to spacing4_error_ps (2.6 ps at worst at tt and 800 MHz on
       the schematic). The quad bench is written and not yet in the configuration (``signoff/pending``).
   * - DR-09
     - At ss_hot the line at VC_PRE was not short of 1.1 ns, and a ladder-fed preset left 75 mV
       unsettled.
     - Blocks lock_start at ss_hot
     - The range target is D(band 4, VC_PRE) at most 1.1 ns at every corner. dll_lf buffers
       VC_PRE.
     - dline bench, d_b4_pre_ps, and loop bench, start_error_ps
   * - DR-10
     - The power budget left out the logic and the D2S copies.
     - Minor
     - Budget rewritten to 16.5 mW against 20 mW.
     - loop bench, power_mw at tt

Review of the first loop
------------------------

The first transistor loop was reviewed against the plan and the specification, and the plan
changed where the table below says. The changed plan was read once more, which gave DR-20 to
DR-24. DR-16 to DR-19 were found by a second reading of the plan. No simulation was part of the
review, and each case was checked against the netlists and the bench figures before the plan
changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - With two gate-resistor values, moving band 4 fast enough at ss_hot and band 0 slow
       enough at ff_cold opens a gap between bands 2 and 3. The resistors' spread and
       temperature coefficient cancel at ss_hot and ff_cold and show only at the crossings.
     - Blocks range_low, range_high and band_overlap
     - One resistor section a band, so the second pole scales with the cells on.
     - dline bench at every corner. One resistor section a band was tried and dropped (``doc/failures.rst``, Corner trial), and the two-section stage of DR-25 has no resistor in the signal path. The crossing runs (make crossings) have not been run.
   * - DR-12
     - At ff_cold the search keeps band 3 at 800 MHz, which locks below VC_LO with g near
       0.011 and needs about 210 cycles.
     - Blocks lock at ff_cold, lock_time and loop_bandwidth
     - VC_SRCH near 0.50 vdd with a third comparator, and pump units switched by band.
     - railmon bench, rows railmon_flags and search_margin, and the logic bench's search. VC_SRCH is now 0.45 vdd, as DR-27 gives. Band-switched pump units were tried and dropped.
   * - DR-13
     - The interpolator bench trimmed the line in a band that cannot reach one period at 400 MHz
       and never read its trim error.
     - Invalidates interp_dnl and interp_monotonic
     - Benches take their band from the committed band table, and a trim more than 5 ps off
       fails the run.
     - Not built. The band table and the trim check of the interp bench are listed in ``signoff/pending`` under band_table.
   * - DR-14
     - t0 was driven by the input and loaded by eight bypass gates while t4 was driven by a
       stage and loaded by interpolators, and the receivers' copy spread was 19 ps, so the tap
       error under mismatch could reach the static phase error limit.
     - Blocks static_phase_error under mismatch and the in-loop spacings
     - A dummy input stage ahead of S0, dummy interpolator inputs on t0, the lane bypass from RX,
       and the receiver sized for 6 ps of copy sigma.
     - Not built, listed in ``signoff/pending`` under equal_tap_paths and d2s_matching. A receiver of 6.2 to 7.8 ps copy sigma was tried and dropped.
   * - DR-15
     - The 800 MHz lock point at ss_hot sat above VC_HI and left the interpolator's unit sources
       218 mV less headroom than at tt, which gave 4.28 LSB of DNL.
     - Blocks interp_dnl at ss_hot
     - Band 4 reaches 1.25 ns at vctrl at most 1.0 V at ss_hot.
     - Not met. The loop bench locks band 4 at 1.06 V at ss_hot and 800 MHz, and interp_dnl is in ``signoff/pending``.
   * - DR-16
     - A band that locks just past the vlo trip with a small positive static error holds s_sign
       at 1, so a search that needs s_sign = 0 to move on times out and reports failure although
       the next band would lock.
     - Blocks lock_time at some inputs
     - vsrch or vlo after a release short of T selects the next longer band without reading
       s_sign.
     - logic bench, case lock_below_search.
   * - DR-17
     - A lock accepted at 1.71 V just above the vlo trip trips vlo when the supply rises, because
       the trip moves with vdd while the replica-biased lock point barely moves.
     - Field loss of lock
     - The search accepts lock points only above VC_SRCH, at least 80 mV plus drift above the
       trip.
     - railmon bench, row search_margin, and logic bench cases supply_step and supply_step_at_search_edge. One scratch run of the transistor loop at tt and 800 MHz with a +5 % step held lock with 164 mV to the vlo trip.
   * - DR-18
     - The 400 MHz benches named no band, so they could run the lanes with far more swing than
       the band the search selects.
     - Invalidates the 400 MHz rows
     - As DR-13.
     - As DR-13.
   * - DR-19
     - Leaving hold after a long hold at 125 C releases the pump with vctrl drifted down, so the
       detector pairs the wrong edges, while a preset on exit moves every lane.
     - Field misbehaviour
     - Leaving hold clears lock and runs a full search. The datasheet gives the longest useful
       hold.
     - logic bench, case hold_with_drift. The datasheet's hold limit is not written yet.
   * - DR-20
     - A band's delay changes only 1.2 to 1.45 times between VC_SRCH and VC_PRE, so chained from
       band 4 with 150 ps between bands no band reaches 400 MHz at ff_cold.
     - Blocks lock at 400 MHz at ff_cold and lock_time
     - 50 ps between bands for the preset error and copy spread, and 150 ps only for the bands
       selected at 400 and 800 MHz.
     - Confirmed on the schematic by the corner trial. The model bench holds lock_time at the three corners.
   * - DR-21
     - At ff_cold a 400 MHz input settles in band 0 between the vlo trip and VC_SRCH, where the
       search neither locks nor reports failure, while f_min read at VC_LO calls it in range.
     - Blocks lock at 400 MHz and search_failure_reported
     - In band 0 vsrch or vlo reports FAIL_LOW, and f_min is read at VC_SRCH.
     - logic bench, case band_0_between_trips, and row search_failure_reported. The search_range bench reads f_min at VC_SRCH in row range_low_search. The case misses at ss_hot, where the committed fit holds band 0 flat below 0.47 vdd, listed under logic_failures.
   * - DR-22
     - Bypass gates copied onto every tap and resistor sections shorted in series add 20 to
       100 ps and four pass gates to band 4's path at ss_hot.
     - Blocks range_high, lock_start and the headroom target at ss_hot
     - Lane bypass from RX, and each resistor section reaches the pair gate through its own
       switch.
     - Not built, listed in ``signoff/pending`` under equal_tap_paths.
   * - DR-23
     - A committed band table goes stale when a band moves, and a printed agreement figure with
       no row fails nothing.
     - Silently invalidates every row run in a band
     - A row of the project's own configuration holds the agreement figure at 1.
     - Not built, listed in ``signoff/pending`` under band_table.
   * - DR-24
     - The added benches on top of the first CI's contended CPU time exceed the 30-minute aim
       and cannot finish on a machine three times slower.
     - Misses the CI aim and risks CI's two hours
     - Loop runs end a fixed count of cycles after release, trims use a ramp, and every run has
       a CPU budget.
     - Every run prints its CPU time, and ``bench_times.py`` sums every analysis and fails a run that gives none. The loop still runs 240 cycles, and the CI run is over 30 minutes, listed under ci_time.

Review of the logic, the model and the corner trial
---------------------------------------------------

The tree as built after the logic and the model was reviewed against the plan and the
specification. The line was taken across corners with single-stage DC decks and hand
arithmetic, and the logic and the model with the logic bench, extra cocotb cases, mutants of
the RTL and the agree deck. DR-36 to DR-38 came from a further reading with arithmetic on the
committed fits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - A stage of one pole cannot give a quarter period at full swing at any gain, and the gate
       resistor that supplies the missing phase does not scale with the cells or vctrl, so
       bands crowd and every band turns over near one period.
     - Blocks range_low, range_high, lock and lock_time
     - Each stage becomes two sections of the delay cell with no gate resistor.
     - dline bench at every corner, rows range_low, range_high, band_overlap and band_clamp,
       and the loop bench, row lock, at both rates and every corner.
   * - DR-26
     - Shared band switches join outp and outn through every disabled cell, which costs 27 % of
       the swing in band 0 at tt.
     - Loses swing in the long bands
     - One band switch a side.
     - Built in ``dll_stage``. No configured bench prints the tap swing yet, listed under
       swing_at_lock.
   * - DR-27
     - With a line that follows C/gm, band 0 at VC_SRCH at ff_cold falls short of 2.5 ns.
     - Blocks range_low and lock at 400 MHz at ff_cold
     - VC_SRCH at 0.45 vdd and the vlo trip at 0.372 vdd, with search_margin held. VC_LO
       stays at 0.44 vdd.
     - search_range bench, rows range_low_search and range_high_preset at the three corners
       and at ff, 1.89 V and 125 C, ``make range_crossings``, and the railmon row
       search_margin.
   * - DR-28
     - K_DL at VC_SRCH is zero at ss_hot, so no count of pump units gives 0.04 ≤ g.
     - Blocks loop_bandwidth margin and lock settling
     - One pump ratio from the tail current, no band units.
     - Built in ``dll_cp``, which mirrors a quarter of a section's tail current in every band. The model bench prints g_min and g_max.
   * - DR-29
     - The replica tail has too little headroom at VC_HI at ss_hot and reads 26 mV short.
     - Minor
     - Replica and stage tails sized for the two-section line.
     - Open, listed under tail_margin. Scratch held decks of the stage in ``ip/`` gave the
       replica within 3.1 mV of vctrl at 0.70 of vdd at ss_hot and ff_cold (Design failures, Two-section
       stage and its replica sized together), but no configured bench prints it.
   * - DR-30
     - Lock was declared on time alone and a loss cleared the retry, so at ss_hot and 598 MHz
       the search locked and lost 15 times in 3000 cycles and never reported.
     - Blocks lock_time
     - A confirmation window of the release time after lock, in which vsrch still moves the
       search to the next longer band and a loss counts as a failed attempt.
     - logic bench, case lock_that_never_stays at 598 MHz for 3000 clocks, which fails on a
       second lock, and ``tests/test_search.py`` for the model's search. The case misses at
       ss_hot, listed under logic_failures.
   * - DR-31
     - An input stopped for 200 ns while a band settles latched FAIL_LOW, held until rstn.
     - Field hang
     - FAIL_LOW and FAIL_GAP restart once like a timeout, and a reported failure keeps its
       status and retries every 1024 logic clocks.
     - logic bench, cases stopped_settling_400, stopped_settling_600, stopped_settling_800 and
       failure_retried, and ``tests/test_search.py``.
   * - DR-32
     - The model's line follows vctrl at once while the transistor line lags and overshoots
       through the replica bias.
     - Blocks model_agreement
     - A lag with overshoot between vctrl and the line delay, fitted from kicks of the line.
     - Open, listed under line_lag in ``signoff/pending``. A lag fitted from open-loop kicks made
       the agreement worse and was dropped (``doc/failures.rst``, Loop model). The line answers
       vctrl at once through the load gates and later through the replica bias. The replica of
       the two-section line settles within about three cycles (dline bench), and the
       two-path line is not in the model yet. model_agreement is in ``signoff/pending``.
   * - DR-33
     - The agree kick lands before either loop has settled, and the deck has more than one
       operating point.
     - The agree figure is not a measurement of agreement
     - Kick and no-kick decks from one fixed state, each trajectory about its own end point.
     - agree bench, which runs kick and no-kick decks from one state, checks that they part by
       under 0.2 ps before the kick and compares each response about its own run, and
       ``tests/test_model_bench.py``. In the clean-clone run of the two-section line it read
       33.2 % at tt, 42.6 % at ss_hot and 34.8 % at ff_cold, and model_agreement is in
       ``signoff/pending``.
   * - DR-34
     - Three slips in the RTL left the logic bench printing the same misses as the clean tree.
     - The bench cannot catch these slips
     - Cases for register writes while searching in band 3 or lower, flags of 7, 7 then 1 then
       7, and 8 cycles, and hold in band 2 or 3, with the slips kept as planted cases.
     - logic bench cases register_writes_lower_band, loss_filter and hold_in_lower_band, and
       ``tests/test_logic.py``, which applies each patch of ``tests/slips`` to a copy and
       expects the bench to fail. All three slips are caught.
   * - DR-35
     - The bench runs take over two hours of CPU on two cores.
     - No landing on a two-core machine
     - The specification's two runs for the loop where its whole run is too long, at most
       600 s a run and 6,000 s in all.
     - loop bench, whole settling at tt and 800 MHz and the two runs elsewhere. The line decks
       run in the line_fit bench, so the filter fault reruns the model bench without them. Every
       run's CPU is printed by ``make test``. Not met, listed under ci_time: a clean-clone run on
       two cores took 135 minutes, with 13,587 s of bench CPU. The line benches wait tens of
       cycles for the replica bias, so the cut waits on a bias that follows vctrl within a few
       cycles.
   * - DR-36
     - The benches that hold the line grow with its sections, so dline, quad and interp each
       approach 6,000 s.
     - No landing on a two-core machine
     - An allocation for each bench and corner from a measured cost per section-cycle, trims by
       measured points, dline read at a short count of cycles.
     - ``benches/bench_allocation.csv`` and ``bench_times.py``, which prints every run against
       its allocation. quad trims by measured points. interp trims from the committed fit in one
       to five trials and ``tests/test_interp.py`` checks its start, and dline holds its time
       step below 0 C. The dline points at a short count and the two-core budget are not met
       (``doc/failures.rst``, Bench time), listed under ci_time.
   * - DR-37
     - A lock accepted at 1.71 V just above VC_SRCH keeps only about 6 mV to the vlo trip when
       the supply drifts to 1.89 V.
     - Field loss of lock
     - VC_LO near 0.42 vdd and the vlo trip at most 0.395 vdd.
     - logic bench case supply_drift and ``tests/test_search.py``, lock 1 mV above VC_SRCH at
       1.71 V then 1.89 V. Both pass, with 64 to 67 mV to the trip at 0.372 vdd. At tt and
       ss_hot that lock lies below 400 MHz, at 378 and 327 MHz, and the case runs there.
   * - DR-38
     - The g ceiling of 0.25 ignores the line's lag, and a kick fitted at one end of the
       window lets agree pass while the model is wrong at the other.
     - Risks loop_bandwidth
     - The lag fitted at VC_SRCH and VC_PRE and carried as a function of vctrl, the ceiling
       taken from the lagged loop.
     - Open with DR-32, listed under line_lag. The open-loop fit put the ceiling at 0.30 to
       0.33 but did not match the closed loop, so the model's worst g and bw_ratio still leave
       the lag out.

Review of the line's two paths
------------------------------

The loop as built after the search, model and CI repairs was read against the plan with step
decks of the line and the replica on a copy of the circuits. DR-40, on the logic bench's cases,
is taken with those cases. A run named here that is not built yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-39
     - The line answers a step of vctrl at once through its load gates and then as the replica
       moves vbp, which took 6 to 11 input cycles to come within 2 % of its move and 47 at
       ss_hot and 800 MHz. The first edge moved 0.8 to 3.6 times the settled move, which the
       model lacks.
     - Blocks model_agreement and sets the hold of every line bench
     - A replica that brings vbp within 2 % in four cycles without ringing, and the model's line
       with both paths, fitted from step decks.
     - dline bench at every corner, whose held levels each end in a 20 mV step, rows
       replica_settling, replica_overshoot and replica_rings, with the first-edge ratios
       printed. The model's two paths are open, listed under line_lag.
   * - DR-41
     - The dline bench leaves the receivers' outputs and the lanes open, and reads each band's
       long end on a ramp down to levels where the last stages drop edges.
     - A met row that stands on an unloaded bench
     - The loads of ``dll_top`` on every receiver and lane, each band read at held levels, and
       a band's long end read only where every stage switches with full swing.
     - dline bench, which loads every receiver, interpolator and lane buffer as ``dll_top``
       does and reads each band only at held levels. Below a band's lock level at 400 MHz the
       line is read at VC_LO only, for the range rows, and the swing row reads the band at its
       lowest lock point (DR-50).
   * - DR-42
     - The fit reads each band at one input rate, so between the bench rates the model's band
       can top out short of where the transistor loop locks.
     - Moves the model's search and lock points
     - Each band fitted at both ends of the rates at which the search selects it and
       interpolated in the period, or a shown move of under 10 ps across them.
     - Partly built. The line decks of the line_fit bench read each level at the period at
       which the committed fit says the line locks there, within 400 to 800 MHz, and the fits
       were made again until they agreed with a further run. The line away from lock, as the
       search meets it at VC_SRCH and VC_PRE, is not fitted, listed under line_rate.
   * - DR-43
     - One pump ratio spreads g by about 7 over the lock points while 0.04 to the ceiling allows
       about 4, and a ceiling taken from Icp K_f/C would be too low.
     - Risks lock at ss_hot
     - The ceiling as the g at which the model's bw_ratio with the two-path line reaches 0.05,
       and the spread of g printed against ceiling/0.04.
     - Not built, listed under line_lag.
   * - DR-44
     - Four cycles read literally at VC_HI and above VC_PRE asks for rates the loop never
       locks at, and at ss_hot near VC_HI the replica tail has little headroom.
     - The requirement cannot be met as written
     - Four cycles only between VC_SRCH and VC_PRE at the rates at which the search selects the
       band, and from VC_LO to VC_HI only at most 10 % overshoot and no ringing.
     - The dline bench steps by 20 mV at VC_PRE in every band at the rate at which the search
       hands over to it and at VC_SRCH at the rate at which it hands over from it, the two ends
       of the rates at which the search selects the band, and moves from the lowest lock point
       to VC_HI in bands 0 to 3, with rows replica_settling, replica_overshoot and
       replica_rings.
   * - DR-45
     - The allocations count analysis time only, the dline run at ff_cold already passes 600 s,
       and the held readings add cycles.
     - No landing within 120 minutes on two cores of the slower machines
     - Allocations from each run's whole CPU, one band a dline run, levels held only where a row
       or the fit reads, and one step deck a corner.
     - The dline bench runs one ngspice run a band, a clamp code and the start, none over
       600 s, with the replica steps in its staircase, and its time step is cut as recorded in
       ``doc/failures.rst``. The whole run is still over 6,000 s, listed under ci_time.
   * - DR-46
     - The release check, the chained reach and the band table come from curves read at the
       bench rates, up to 260 MHz from the rates where the comparison acts.
     - Risks lock_start and wrong-edge pairing between the bench rates
     - Each band pair read at its own hand-over rate, its margin held by a row, and the band
       table built from the rate-interpolated fit.
     - dline bench, row handover_margin, each pair read at the rate at which the committed fit
       hands over. The band table is not built, listed under band_table.
   * - DR-47
     - A lock accepted just above VC_SRCH that drifts down as the die cools can reach the
       level where the last stages drop edges above the vlo trip, and then the loop dithers
       with lock still asserted.
     - Silent false lock in the field
     - In every band and corner the loaded lowest full-swing level at least 20 mV below the
       vlo trip, held by a row, the model dropping feedback edges below it, and a logic case
       that drifts a locked loop down and expects a loss of lock.
     - Replaced by the fix of DR-50, rows swing_at_lock and line_reach of the dline bench.

Review of the replica trials
----------------------------

The tree after the replica trials was read with a scratch line of two-section stages and the
folded-cascode replica. The fixes below were taken into the stage and the replica of ``ip/``. A
run named here that is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-48
     - The replica was designed on a line about to change, and held at its levels the
       one-section line lost its swing at the bottom of the range.
     - Blocks the replica, the held line reading, agree and CI time
     - The two-section stage and its replica designed together, the line first.
     - ``dll_stage`` and ``dll_rbias``, dline bench at every corner, held and loaded.
   * - DR-49
     - The top of the range is headroom-bound, and where the tails leave saturation the
       replica stops regulating and vbp settles slowly.
     - Blocks the replica's settling, power and the top of the range
     - The replica within 5 mV of vctrl and every tail 100 mV above saturation from the vlo
       trip to the vhi trip, the line sized to the range, VC_PRE and VC_HI lowered where the
       fast end has margin.
     - dline bench, rows tail_margin and replica_error, read at the operating point at VC_HI
       and at the end of every held level. replica_error is met at the three corners, and
       tail_margin is missed and listed in ``signoff/pending``. VC_HI moved down to 0.66 to
       0.68 of vdd was tried on the operating points of the dline deck (Design failures,
       Two-section stage and its replica sized together).
   * - DR-50
     - A line driven at a fixed rate loses swing once its delay passes T, so DR-47's level
       follows the lock point and its margin cannot be met.
     - The row of DR-47 could not be met
     - The swing at D = T at every lock point the search can select, at least 0.8 of the
       static swing, and the model dropping feedback edges where the swing falls away.
     - dline bench, rows swing_at_lock and line_reach, both met at the three corners in the
       clean-clone run of this tree once the second section was made one and a half times the
       first (Design failures, Unequal poles of the two sections). The model does not drop
       feedback edges yet, listed under reach_model.
   * - DR-51
     - The step decks read overshoot only past 100 % of the move and took an edge that the
       step had already moved into the mean before it.
     - The figures of DR-39 overstated what was read
     - Overshoot on vbp's mean over one input period, and the delay before a step from chains
       that end before it.
     - dline bench, and ``tests/test_settling.py`` (a known overshoot and ringing, and a chain
       across the step kept out of the mean before it).
   * - DR-52
     - Twelve wider tails put about four times the one-section line's gate on vbp, so the
       trial replica took 9 to 18 cycles.
     - Blocks the replica row, the g ceiling and one pump ratio
     - The amplifier's transconductance sized to the vbp capacitance, the tails no larger than
       the range needs.
     - dline bench, row replica_settling, and the gate capacitance on vbp printed from the
       operating point in band 4 (vbp_capacitance_pf).
   * - DR-53
     - The swing row of DR-50 is read where the loop does not sit, at T and not T plus the
       static phase error, and above lock points that the loop can hold.
     - The swing at lock unguarded where the loop can hold
     - The swing read with the line 20 ps longer than T down to the vlo trip, and printed by
       the loop bench in lock.
     - dline bench, row swing_at_lock, each band at the vlo trip or at 400 MHz with the line
       about 20 ps longer than T, and the loop bench's swing_in_lock_min.
   * - DR-54
     - Separate decks for the replica steps, the held levels and the hand-over pairs outgrow
       the CPU budget.
     - No landing on two cores
     - One staircase a band and corner, each held level ending in a 20 mV step, with
       provisional search levels and band table.
     - dline bench, and the allocation table against each run's cpu_s. The search levels and
       band table are still those of the decks, listed under band_table. The whole run is over
       6,000 s, listed under ci_time.
   * - DR-55
     - Nothing measures where feedback edges go missing, so the false-lock cases rest on a
       guess.
     - The false-lock cases test a behaviour the line may not have
     - The dline bench steps the line past D = T until the receivers stop, the model drops
       edges there, and the harmonic row says from that figure where 2T is out of reach.
     - dline bench, row line_reach, in band 4 at every corner, stepping down from the band's
       lowest lock point (Design failures, Reach read from VC_LO). The model's edge drop and the
       logic case past the reach are listed under reach_model, and harmonic_detected gives the
       reach in its reason.
   * - DR-56
     - DR-49's wording put the pair's source a \|Vgs\| above vctrl, while the conducting pair
       device is in triode.
     - A wrong rule for the designers
     - The margin is vdd - VC_HI - the pair's drop, at least the tail's saturation voltage plus
       100 mV, measured by the dline bench.
     - dline bench, row tail_margin, from the operating point at VC_HI with one side of every
       pair conducting, and the margin at the vhi trip printed beside it. Missed and listed in
       ``signoff/pending``.

Faults found in simulation
--------------------------

The faults below were found by bench runs after the reviews, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SF-01
     - With extracted kit cells, two delay buffers put s_harm's instant past c2's true-lock
       rise at ss and 800 MHz.
     - Blocks samplers_in_lock and lock_time
     - Four minimum inverters, the instant near T/4.
     - sampler bench rows harmonic_reads_lock and harmonic_margin, and make sampler_crossings.
   * - SF-02
     - Under kit mismatch, small mirrors, a floating bypass source and the interpolator's offset
       put lane duty at 24.6 to 63.2 % at 800 MHz.
     - Blocks duty_low and duty_high
     - Open. Coupled inputs and a preamplifier brought 16 samples at tt within 47 to 53 % but
       made the loop bench up to nine times slower, so were not kept.
     - lanes bench rows lane_toggles and lane_duty_mismatch, 50 samples at tt and ss_hot.
