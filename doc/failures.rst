Design failures
===============

Each failure met while the first loop was built, with its cause and the fix taken. The runs
named here are scratch runs of the schematic unless a bench is named.

Closed loop on stand-in blocks
------------------------------

The loop was first closed in a scratch deck with behavioural stand-ins of every block, and the
blocks were then replaced by their transistor subcircuits, the line first.

Stand-in detector never reset
   The flip-flops of the stand-in detector had their set inputs tied high, so UP and DN stayed
   on and vctrl never moved. The set inputs were tied to a pulled-down node.

Stand-in loop too slow
   With a fixed 60 uA pump the loop gain g was about 0.03 and the error was still 100 ps after
   130 cycles. This is the fixed-pump spread of DR-02, and the product pump mirrors the stage
   tail current instead.

Release with the line longer than one period
   With the stand-in line at 1.30 ns for VC_PRE at 800 MHz, the detector paired each feedback
   edge with the reference edge before it and the pump drove vctrl to the rail. This is the
   failing case of DR-05, and the loop bench prints start_error_ps to hold it.

Stand-in line lost pulses
   Both a slew-limited and an RC stand-in stage lost whole pulses when their delay approached a
   quarter period, and the detector then pumped without end. The stand-in line was not pursued,
   and the transistor line replaced it. The transistor line showed the same limit, below.

Delay line
----------

Four single-pole stages cannot reach one period
   With the first-cut stage the line delay at 800 MHz rose to about 1.0 ns and the swing then
   collapsed, at every band and at 400 MHz too (about 0.9 of a period). A stage with one pole
   gives a quarter period only as its amplitude goes to zero, and this stage's gain at the
   crossing is near 1.4. Cross-coupled devices on the loads raised the limit only to 0.96 of a
   period. A kit resistor in series with each pair gate gives the stage a second pole, and the
   line then reached 1.09 periods at 800 MHz in band 4.

One resistor value cannot serve both ends
   A fixed 4.5 kohm let band 4 lock at 800 MHz but left band 0 at 0.96 of a period at 400 MHz.
   The input resistor is now 2 kohm plus 4 kohm, and b5 shorts the second part in bands 3 and
   4. A first split of 2.5 and 6.4 kohm left a 27 % gap between bands 2 and 3 and D(band 4,
   VC_PRE) at 1.09 ns, and 2 and 4 kohm closed both.

Replica bias latched and rang
   The amplifier inputs were first on the wrong sides, which latched vbp at 0.21 V. After that,
   the vbp pole from the tail gates sat near the amplifier pole and the loop rang for 40 ns after
   a band change. A series resistor and MIM zero on the sink gate settle it in 5 to 10 ns.

Replica short of vctrl
   A starved mirror PMOS and a narrow tail left the replica 80 mV under vctrl and unable to reach
   the top of the range. The mirror was widened to 8 um and the tail to 60 um.

Kit model bins
   nfet_01v8_lvt at l = 1 with 2 um fingers, nfet_01v8 at l = 1 with 2 um fingers or four 1 um
   fingers, and pfet_01v8_lvt with six 1 um fingers at l = 1 stop BSIM4 with a negative Vsat or
   mobility. Every such device was moved to a passing geometry.

Edge pairing by count
   Pairing the n-th edge into the line with the n-th edge out of it failed whenever the line lost
   an edge while it started. The benches now follow each edge stage by stage, which needs no
   count from the start of the run.

Detector and pump
-----------------

Reset too slow
   Two long-channel delay inverters and output keepers gave 521 ps from the later input edge to
   both outputs off at tt. Taking the reset straight from the NAND and widening the state
   inverter gave 439 ps at ss_hot, with 166 ps of overlap kept at ff_cold.

Sink collapsed at the top of the range
   Single-device steering switches ran out of gate drive at vctrl above 1.2 V, and DN fell to
   zero. Every switch became a transmission gate.

Matching amplifier out of range
   Its bias, mirrored from vbp, grew tenfold over the range and capped the output at ff_cold, so
   the pump showed 7.5 % mismatch. A fixed resistor bias and a 2/1 sink fixed it, and mismatch
   is 0.75 % at worst.

Trapezoid current read as mismatch
   The pump bench first averaged samples, and trap ringing after each edge read as 6.4 %
   mismatch at ff_cold. The bench now integrates over time.

Filter, ladder, rail monitor and divider
----------------------------------------

Preset buffer error
   A standard-threshold mirror in the VC_PRE buffer put its node 0.6 V under vpre and left 12 mV
   of error. A low-threshold mirror brings it under 2 mV.

Preset switch weak and leaky
   A standard PMOS switch had 2.5 kohm near 1.2 V, and a low-threshold one leaked 74 nA at 125 C.
   A 40 um standard-threshold PMOS measures 230 ohm with 6 nA of leakage.

Rail monitor slow
   Long mirrors and 20 mV of hysteresis gave 5 to 20 ns of delay. Shorter devices, twice the
   bias and 4 to 5 mV of hysteresis give 1 to 5 ns.

Receivers, lanes, samplers and fixed delay
------------------------------------------

Receiver duty error
   The driver's own rise and fall skew sat outside the cross-coupled averaging and left 3 %. A
   trimmed buffer ahead of the driver brings it under 0.5 %.

Receiver mismatch
   Small mirror and bias devices gave 43 ps of copy-to-copy delay spread under kit mismatch. Larger
   devices bring it to 19 ps, which is still above the 6 ps share of the c0 and c4 paths, so the
   quad and mismatch runs of the corner work must settle it.

Lane buffer at small swing
   An lvt input pair could not pull its output above the restoring trip point below 0.45 V of
   swing. A standard-threshold pair works down to 0.3 V.

Interpolator output too small
   With its loads at the replica's ratio the interpolator swung 0.16 to 0.26 V differential, and
   at ss_hot the lane buffers stopped. Halving the load width doubles the swing, and every lane
   toggles in the loop at all three corners.

Interpolator headroom
   A full-current replica left 0.3 V for the unit sources at 1.0 V of vctrl and gave 3 LSB of DNL.
   The replica runs at half current into half the load.

Loop
----

Slow loop in band 0
   The input resistor adds a delay that does not scale with the band current, so K_DL in band 0
   is small while the pump current falls with the band. At 400 MHz the loop gain g was about
   0.01 and the tt loop had not settled after 240 cycles. A pump of eight units instead of three
   settled tt at 800 MHz in 31 cycles, but the static phase error there moved from +8 to -36 ps
   and the 400 MHz loop got worse. The dummy-node follower sources about 30 uA against 0.3 to
   0.6 mA of pump current, which is the likely cause and was not confirmed. The pump stays at
   three units, and the 400 MHz rows stay open.

Interpolator bench started cold
   Trimmed by starting each trial at the trial's own vctrl, the line at 800 MHz came up without
   its swing just below one period and the bisection settled on a point where it did not switch.
   The bench now starts each trial at VC_HI and ramps to the trial's vctrl, as a release does.
