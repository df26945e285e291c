Design review
=============

The plan of amaryl-taps was reviewed once before design work started. Each finding below gives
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
     - loop bench, figures s_sign_high_share, s_harm_high_share and samplers_in_lock. The dline
       case that forces D = 2T and D < T is not built yet.
   * - DR-02
     - A fixed 50 uA pump gives g from 0.04 to 0.43 over bands and corners, so the bandwidth
       reaches 0.09 f_in at ff_cold, 400 MHz, band 4.
     - Blocks loop_bandwidth
     - dll_cp mirrors the stage tail current from vbp, so g follows overdrive and not band.
       VC_LO is 0.44 vdd for 0.25 V of load overdrive at ff_cold.
     - dline bench, kdl_b*_lo and kdl_b*_hi. The model rows loop_bandwidth are not built yet.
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
     - loop bench, start_error_ps. The logic and model cases are not built yet.
   * - DR-06
     - With the input stopped, vctrl fell below threshold, S0 stopped, and the logic clock
       taken from S0 died, so only rstn could recover.
     - Field hang, no row
     - dll_div8 runs from its own receiver RX, independent of vctrl.
     - loop bench, div_ratio. The model case with the input stopped and the Icarus reset test
       are not built yet.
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
       the schematic). The quad bench is not built yet.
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
