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

Replica bias slow to follow vctrl
   The first replica sets vbp through a sink on a master diode that carries a sixth of one tail,
   with its amplifier compensated on the sink gate. After a 20 mV step of vctrl, vbp takes 6 to
   11 input cycles to come within 2 % of its move, and 47 at ss_hot and 800 MHz (Design review,
   DR-39). A replica whose
   folded-cascode amplifier drives vbp directly, so that the tail gates are its compensation,
   from a resistor reference of about 15 uA, was designed and then withdrawn. The attempts below
   are scratch decks of the line with its input held, the replica and four pump-source gates on
   vbp, stepping vctrl by 20 mV at VC_PRE and at VC_SRCH and from VC_LO to VC_HI, with settling
   given in ns against the 5 ns of four cycles at 800 MHz and the 10 ns at 400 MHz.

   #. A fixed tail of 60 uA and fold sources of 80 uA settled without overshoot in 4.9 to
      6.4 ns in band 4 at tt and ss_hot, too slow for 800 MHz, at 0.70 mW at tt.
   #. A 90 uA tail, a pair of 16 um and a mirror of 8/1 um settled in 4.2 to 8.4 ns with 4.5 to
      16.9 % overshoot. The mirror's pole sat near the loop's unity gain. A mirror of 4/0.5 um
      and a pair of 8 um settled in 2.8 to 4.9 ns with at most 2.2 % overshoot in band 4 at all
      three corners.
   #. A 120 uA tail settled in band 4 at ss_hot in 2.8 and 5.1 ns, but in band 0 at ss_hot it
      overshot by 30 % and took 8.6 and 11.8 ns. With two cells on, the replica's load gives it
      about three times the gain of band 4 and puts its node's pole about three times lower. A
      pair of 4 um, for less gate on that node, left 13 % in band 0 and slowed band 4 to 6.1 ns.
   #. A tail that grows with the band, 30 uA a switched cell on a base of 40 uA, settled in 2.4
      to 4.5 ns in band 4 and 3.7 to 8.5 ns in band 0 at all three corners with at most 2.1 %
      overshoot, and started from a supply ramp in the cases run. In a step bench with the line
      clocked and loaded as in the loop, it settled in at most 3.3 cycles at tt and 3.5 at
      ff_cold with under 0.03 % overshoot and no ringing, and the replica drew 0.81 mW at tt.

   It was first withdrawn because the benches could no longer start the line. ngspice, under
   the HSPICE-compatible behaviour that the sign-off command sets, found operating points with
   one stage stuck: S1 of the line_fit deck of band 4 at ff_cold, started at 0.75 of vdd, and
   S4 of the step bench in band 0 at ss_hot, started at VC_HI, where the operating point put
   t4p at 1.91 V and t4n at 2.44 V, above the supply. Neither stage switched for the whole run.
   Rerun without that behaviour, both decks started normally.

   The stuck stages come from the kit's xhigh_po model, whose body term turns negative a few
   volts outside the rails. The stage's input resistors are xhigh_po, and gmin stepping
   reached solutions with their nodes above the supply that a transient keeps. The first
   replica only happened to miss them. A ``.nodeset`` on the taps did not move the operating
   point. An ``.ic`` on the taps alone started the step bench at ss_hot, but the dline bench
   in band 1 at ss_hot left the taps at the forced levels and jumped above the supply within
   10 ps, because the resistor nodes between the taps and the next gates were still at the
   stuck solution. The line decks now start from the state that the input's first level sets,
   with the taps and each stage's input resistor nodes given by ``.ic``
   (``benches/line_start.sp``, and ``line_start`` in ``benches/loop_model.py`` for the decks
   that the scripts write).

   With that start the folded-cascode replica was tried again in single ``signoff sim`` runs.
   The step bench, started at VC_PRE with its taps given by ``.ic``, settled in 3.31 cycles at tt, 3.01 at ss_hot and 3.50
   at ff_cold, with at most 0.94 % overshoot and no ringing, and the replica drew 0.81 mW at
   tt, 0.53 mW at ss_hot and 1.28 mW at ff_cold. The line_fit and model runs at the three
   corners started with every stage switching, and the dline bench at ss_hot read a least
   overlap of 22.8 % and 775 MHz at the top of band 4. It was withdrawn a second time because
   the line then stops switching higher up the range. At ss_hot and 400 MHz the interp trim in
   band 1 found no edge across the line at 0.835 V, 0.49 of vdd, where the fit gives one
   period, and its best trial ended 32 ps long at 0.758 V. At tt and 400 MHz the fit's band 1
   peaks at its lowest level, 0.435 of vdd, and the trim started there dropped lane edges at
   code 0. Held at VC_LO in band 0 at tt, t4 kept 0.41 of its static swing with the first
   replica and 0.26 with the new one (below), so the first replica gives the stages more
   current at the bottom of the range than the new one. Why was not analysed. The next replica
   has to keep the line switching there, or wait for the two-section stage.

   A dline deck that held each level for five cycles, with the receivers' outputs and lanes
   loaded as in the loop, was run with the new replica at tt and ss_hot and showed the line
   itself running out at the bottom of the range. At tt every stage swung about 0.7 of its
   static swing, twice vctrl, near VC_PRE, but only 0.46 to 0.50 at VC_SRCH and 0.2 at VC_LO,
   where no edge crossed the line, and below 0.60 of vdd the delay still moved by 7 to 130 ps
   between the second and fourth cycle of a level. At ss_hot no edge crossed the line at
   VC_SRCH. A scratch deck of the line alone, held at VC_LO in band 0 at tt, gave t4 0.41 of its
   static swing with the first replica against 0.26 with the new one. The line's low end is
   the two-section stage's to mend, and the held deck waits for it.

Two-section stage and its replica sized together
   Each attempt below is a scratch deck of the line of two-section stages, its replica and four
   pump-source gates on vbp, with the receivers, interpolators and lane buffers loaded as in
   ``dll_top``, started from ngspice's own operating point at one vctrl level, held 12 input
   cycles and stepped by 20 mV. Delays are t0 to t4 over the last cycles before the step, tail
   margins are the section tail's drain-source voltage less its saturation voltage, and
   settling is that of vbp's one-period mean to 2 % of its move. No stage was stuck at start
   in any of the 33 runs.

   #. Two sections of the one-section cell (tail 60/0.5 um, pair 20/0.35 um, load devices
      0.84/0.5 um) with the first replica's folded-cascode amplifier gave band 4 at 0.70 of
      vdd 1.30 ns at ss_hot, 190 ps too slow for the 920 MHz aimed at, and a tail margin of
      -0.08 V at ff_cold. vbp took 8 to 11 cycles.
   #. An lvt tail of 84/0.35 um, the same gate area, raised the margin at ff_cold to 0.02 V but
      left band 4 at 1.28 ns at ss_hot. In band 0 at 0.46 of vdd at ss_hot the lvt tails
      leaked enough at 125 C that the replica sat 173 mV above vctrl with vbp at 1.45 V, the
      amplifier's ceiling. The tail went back to the standard device.
   #. A standard tail of 84/0.35 um, load devices at 0.4 um length, and the
      amplifier's currents and widths 2.5 times those of the trials gave band 4 1.12 ns at 0.70
      and 1.23 ns at 0.66 of vdd at ss_hot, band 0 2.86 ns at 0.46 of vdd at ff_cold, and vbp
      settled in 3 to 6 cycles. The margin at ff_cold was -0.034 V.
   #. A tail of 120/0.35 um and load devices of 0.84/0.35 um gave band 4 1.02 ns at 0.70 and
      1.12 ns at 0.66 of vdd at ss_hot, band 0 2.56 ns at 0.46 of vdd at ff_cold, and 1.04 ns in
      band 4 at 0.56 of vdd at tt for 8.5 mW of line power. vbp settled in 2 to 4 cycles, and
      in 7 at 0.70 of vdd at ff_cold, with at most 4.1 % overshoot. The tail margin was 0.10 V
      at ss_hot but -0.021 V at ff_cold, where the line draws 32.6 mW at 0.70 of vdd and the
      pair's triode drop is 0.27 V at 1.41 mA. This is the stage in ``ip/``.
   #. A tail of 144 um and a pair of 28 um brought the margin at ff_cold to 0.098 V (0.091 V in
      the replica) but slowed band 4 at ss_hot to 1.10 ns at 0.70 and 1.20 ns at 0.66 of vdd,
      which leaves the release at VC_PRE 50 ps short of one period at 800 MHz. Not kept.

   #. The stage in ``ip/`` with VC_HI moved down, VC_PRE left at 0.66 of vdd. The operating
      points of the dline deck in band 4 gave the least tail margin below, and held runs of
      band 4 at ss_hot at 800 MHz the delay there.

      ============  =======  =========  ==========  =================
      VC_HI         tt       ss_hot     ff_cold     band 4 at ss_hot
      ============  =======  =========  ==========  =================
      0.70 of vdd   0.025 V  0.066 V    -0.027 V    1018 ps, 982 MHz
      0.68 of vdd   0.085 V  0.119 V    0.043 V     1067 ps, 937 MHz
      0.67 of vdd   0.110 V  0.146 V    0.075 V     1093 ps, 915 MHz
      0.66 of vdd   0.128 V  0.169 V    0.103 V     1120 ps, 893 MHz
      ============  =======  =========  ==========  =================

      The margin holds at every corner only with VC_HI at VC_PRE, and band 4 at ss_hot then
      reaches 893 MHz, under the 920 MHz that the drawn line needs. VC_HI stays at 0.70 of vdd
      until the ladder is moved with VC_SRCH (DR-27).

   The margin at ff_cold and the top of the range therefore stays open. Lowering VC_HI and
   VC_PRE would give it back, but band 4 at ss_hot has no speed to spare at VC_PRE.

Unequal poles of the two sections
   With both sections alike, the dline bench read the swing at the lowest lock points at ss_hot
   as 0.748, 0.779 and 0.798 in bands 0 to 2, against 0.8. The runs below are scratch decks cut
   from the dline bench's band decks, with the same loads and time step, each level held from
   ngspice's operating point until the line had settled, at 400 MHz with the line 13 to 14 ps
   longer than the period. In stage 2 the input-to-middle delay was 260 to 270 ps and the
   middle-to-tap delay 361 to 369 ps in every band, a ratio of 1.34 to 1.42, and the middle node
   kept 0.88 to 0.94 of its swing where the tap kept 0.75 to 0.84. The tap carries the next
   stage's pair, a receiver, four interpolator inputs and wire, the middle node only the second
   section's pair, so the tap's pole is the slower one in every band. Band 0 has least to spare
   because it locks highest, at 1.04 V against 0.83 V in band 4, where the load's current
   bends less towards both rails (DC sweep of the load cell).

   ==========================================  ==========  =========  =========  =========
   ss_hot unless named                         alike       4/3        1.5        1.5, tails
                                                                                 4/3 wider
   ==========================================  ==========  =========  =========  =========
   swing at lock, band 0                       0.746       0.809      0.823      0.816
   swing at lock, band 1                       0.786       0.846      0.855      0.849
   swing at lock, band 2                       0.809       0.863      0.871      0.865
   D(band 4) at 0.66 of vdd, ps                1120.6      1077.6     1093.5     1083.2
   D(band 4) at 0.70 of vdd, ps                1018.4      981.8      997.3      988.7
   D(band 0) at 0.50 of vdd at ff_cold, ps     1862.8      1812.6     1809.3     1783.4
   least tail margin at VC_HI at ff_cold, V    -0.027      -0.034     -0.027     0.014
   line power at VC_PRE in band 4 at tt, mW    15.76       18.37      19.70      19.70
   vbp capacitance in band 4, pF               2.89        3.34       3.57       4.60
   vbp settling after 20 mV in band 0, cycles  1.55        not run    2.24       3.18
   ==========================================  ==========  =========  =========  =========

   #. The second section at 4/3 of the first, with the same finger counts, so its load fingers
      are 0.56 um wide against the replica's 0.42 um and carry a little more current a micron.
   #. The second section at 1.5 times the first in fingers of the same size, with the pair and
      tail wider by the same share. The middle-to-tap delay came within 2 to 6 % of the
      input-to-middle delay. This is the stage in ``ip/``.
   #. The second, with every tail and the replica's tail 4/3 wider. It alone kept a positive
      tail margin at ff_cold, but it cost band 0 at ff_cold 80 ps and twice the replica's
      settling. Not kept.

Replica's high level off vctrl
   The dline runs of the first two-section tree read the replica's high level up to 6.4 mV
   below vctrl at VC_HI at tt and 9.5 mV at ff_cold, and 8.9 mV above it at VC_LO at ss_hot,
   each worst in band 0. The amplifier's mirror carried what the fixed fold sources left over
   from half the tail, 18.5 reference currents in band 0, and the output device of the mirror
   sits at vbp while its diode sits near 0.8 V, so the difference in their drain voltages
   offsets the amplifier by a fraction of the mirror's current over the pair's
   transconductance. The fold sources were also in triode, since the standard-threshold
   cascodes above them share their gate.

   The first four attempts are scratch DC sweeps of ``dll_rbias`` alone with the railmon
   bench's corner header, vctrl from 0.42 to 0.725 of vdd, giving the worst replica error in
   band 0 at tt, ss_hot and ff_cold. The same sweep of the design before them gave -7.0, -9.2
   and +5.0 mV, so the sweep and the bench differ by up to about 4 mV at ss_hot and ff_cold,
   and each design was judged in the bench's decks. The last three are the dline bench's
   decks for bands 0 and 4 on a copy of the circuits, cut after their first three levels,
   each level ending in the bench's 20 mV step.

   #. A base tail of ten reference currents gave -3.1, -4.2 and +3.3 mV.
   #. The same with lvt cascodes, which bring the fold sources into saturation, gave -4.2,
      -4.7 and -3.6 mV, and the sources then carry their whole current, so the bias supply at
      tt rose from 0.58 to 0.80 mA in band 0.
   #. Lvt cascodes with a base tail of twenty reference currents gave -1.3, -1.5 and +1.1 mV,
      and at most 1.5 mV in band 4. In the whole dline bench it read at most 2.8 mV in the
      levels it read, but vbp overshot the steps by up to 23 % and rang in every band at
      every corner, and in band 4 at tt it had not settled six cycles after the steps at VC_HI
      and VC_PRE. A larger tail raises the pair's transconductance and with it the loop's
      crossover, towards the pole of the replica's node.
   #. Fold sources cut to eighteen reference currents with a base tail of sixteen lowered the
      supply, but in band 4 at ss_hot above 0.66 of vdd the tail took more than the fold and
      the replica rose 262 mV above vctrl.
   #. The old tail of five reference currents with lvt cascodes and a pmos bias leg that grows
      with the band, so that the fold sources carry three quarters of the tail and the mirror
      a quarter, kept the error within 1.7 mV, but vbp overshot by up to 14.5 % and rang at tt
      and ss_hot. Fold sources carrying the whole tail overshot by up to 11.8 % and rang once.
   #. The same with the amplifier's pair halved to 10/0.5 um, which takes half its gate off the
      replica's node, overshot by at most 6.8 % without ringing, but in band 0 at VC_HI at
      ss_hot vbp still moved 0.04 mV a cycle six cycles after the step, a third of the band it
      has to settle in.
   #. The same with the base tail cut to 3.75 reference currents, the size of a band cell,
      overshot by at most 1.4 % in band 0, settled in at most 2.45 cycles and kept the error
      within 1.4 mV there. This is the replica in ``ip/``, and its figures in the bench are
      in the README.

   With this replica the dline bench at ss_hot found no edge through band 0 at VC_LO, where it
   drove the line at the committed fit's delay of 4.38 ns. The fit there comes from line decks
   driven at 400 MHz, past the line's reach, and reads short. VC_LO is now driven half as long
   again wherever the fit's delay there is beyond 400 MHz, and the line then read 7.8 ns at
   6.15 ns (scratch run of the dline bench at ss_hot).

Pump bench without the line's tails
   With the new replica the pump bench first read 5.1 to 6.1 % mismatch at tt and ss_hot, and
   3.8 to 5.4 % with units of half the current. The bench loaded vbp with the replica and the
   pump units only, while the folded-cascode amplifier is compensated by the section tails on
   vbp, so vbp was not steady there. With the six stages on vbp, their inputs held, the same
   pump read 0.44, 0.18 and 1.08 % at tt, ss_hot and ff_cold.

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

Band 0 short of 400 MHz at VC_SRCH
   The search gives up a band that settles below VC_SRCH. With VC_SRCH at 0.50 vdd, band 0
   held there and driven at the rate at which it locks there read 1791 ps at ff_cold and
   2047 ps at ff, 1.89 V and 125 C (search_range bench), so the search locked no lower than 558
   and 489 MHz. The range_low row had passed, because it reads band 0 at VC_LO, where the search
   accepts no lock. VC_SRCH now sits at 0.45 vdd, where band 0 reads 2801 and 2716 ps, and the
   vlo trip at 0.372 vdd keeps the search margin and 66 mV from a lock accepted at VC_SRCH at
   1.71 V to the trip at 1.89 V. The tuning curves of the model fits ended at 0.435 vdd, above
   the new trip, and now reach 0.40 vdd.

   VC_LO, the bottom of the matched range, was lowered with them and put back. At 0.40 vdd the
   pump bench read 55 % mismatch in band 0 at ss_hot, where the currents of about 2.5 uA had
   not settled within the 300 ns hold, and band 0 at ss_hot carried no edge at VC_LO in the
   dline bench, driven half as long again as the fit's delay there. At 0.42 vdd the pump read
   0.11 % at ss_hot, but at ss, 1.71 V and -40 C it read a held current of the wrong sign in
   band 1. VC_LO stays at 0.44 vdd, so the pump bench does not read the pump between the trip
   and VC_LO. At 0.40 vdd its up and down currents agreed within 0.4 % in every band at tt and
   ff_cold.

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

Lane buffer under mismatch
   The lanes bench runs the four lanes of ``dll_top`` at 800 MHz with vctrl held at the lock
   level, under 50 fixed mismatch seeds at tt and at ss_hot. With the first lane buffer, a
   1 by 0.15 um pair on a tail in triode into 0.5 by 0.15 um mirrors, the lanes read 31.1 to
   60.0 % duty at tt and 24.6 to 63.2 % at ss_hot. A scratch bench of 24 buffers driven by the
   nominal interpolator outputs of each corner showed three causes. The output crosses the
   restoring trip as the mirror and pair currents part, so the small mirrors' mismatch set the
   duty. A bypass pair whose tail is off coupled t0 into the amplifiers through its floating
   source and moved the nominal duty by up to 5 % with the code. In the lanes bench the
   interpolator's own mismatch added up to 80 mV of differential offset and 0.2 V of
   common-mode spread on its outputs.

   #. Mirrors of 2 by 0.5 um, a 4 by 0.3 um pair in a well on its own source, tails four times
      wider from a reference four times wider, restoring inverters and output buffer twice
      minimum, and the bypass pair's gates taken through transmission gates and held at vdd
      while the lane is selected. The scratch bench read a duty sigma of 0.5 to 0.6 % at tt and
      ss_hot, but the lanes bench at tt still read 31.4 to 66.9 %, from the interpolator's
      offset and common mode.
   #. Both inputs coupled through 100 fF onto a bias at a quarter of vdd through about 50 kOhm,
      then 20 kOhm. Neither had settled ten cycles after the clock started. At tt the nominal
      duty read 65.6 % there against 51.5 % after thirty cycles with 50 kOhm, and 52.8 against
      50.9 % with 20 kOhm.
   #. The coupling through about 10 kOhm, which settles within 0.2 % of duty in ten cycles, and
      the output buffer's pfet trimmed to 1.45 um. The 50 samples read 45.3 to 52.6 % at tt,
      11 of them outside 47 to 53 %, and 48.2 to 53.7 % at ss_hot, one outside. The nominal
      duty at tt lay 1.7 % below that at ss_hot, 49.0 against 50.7 %, so no trim of the
      buffer centres both. A bias at 0.20 or 0.33 of vdd in place of 0.25 left that spread at
      2 % or widened it to 2.8 %. The model bench's jitter estimate at tt rose from 2.39 to
      6.27 ps, because the bias divider of about 22 kOhm let the inputs' common mode settle
      over tens of nanoseconds, so the lane still drifted while the kicks ran. A divider of
      about 5 kOhm brought it to 1.36 ps. With the first divider the interp bench's worst step
      at ss_hot and 800 MHz rose from 0.90 to 1.88 LSB, at the steps after each quadrant turn,
      where the amplifiers' delay follows the interpolator's amplitude.
   #. A preamplifier with 12 kOhm loads between the coupling and the amplifiers. With loads of
      0.35 by 12 um the interp bench's worst step at 800 MHz fell to 0.41 LSB at ss_hot and
      0.19 LSB at tt, the model's jitter estimate at tt read 1.97 ps, and 16 samples at tt read
      46.7 to 52.8 %, one outside. Loads of 0.69 by 24 um for matching gave 46.8 to 52.9 %, one
      outside, and a nominal duty of 49.7 % at tt, 51.0 % at ss_hot and 49.6 % at ff_cold. In
      the worst of those samples the preamplifier's output already lay up to 2 % from the
      coupled input's 50.1 to 50.3 %, and each amplifier with its restoring inverter added up
      to 3 %.
   #. The preamplifier's tail doubled into loads of about 6 kOhm, and the amplifiers' tails
      doubled. The nominal duty read 50.0 % at tt, 50.8 % at ss_hot and 49.9 % at ff_cold, and
      16 samples at tt 47.3 to 53.0 %, none outside. In the worst of them the preamplifier
      still moved the duty by up to 2.5 % from the coupled input. A preamplifier pair of 16 by
      0.5 um behind 200 fF couplings, tried next, had not settled ten cycles after the clock
      started, reading 55.1 % at tt, and one lane stopped at ss_hot. It was not kept.
      With every pair's body on its own source the whole IP found no operating point at tt in
      the loop bench, gmin and source stepping both failing, and ngspice's transient operating
      point ran on. With the bodies on vdd, source stepping found it in 13 s in a scratch
      operating point of the loop deck at tt, against 6 s by gmin stepping with the first lane
      buffer, and the lanes read 50.2, 51.0 and 50.1 % nominal and 47.8 to
      53.1 % over the first 16 samples at tt, one outside.

   The loop bench of a clean-clone run with the fifth attempt then ran far slower. Its probe
   deck at ss_hot and 800 MHz took 715 s of CPU, against 82 s for that whole run with the first
   lane buffer, and the probe decks at 400 MHz at the three corners and the settling run at tt
   had each run 8 to 14 CPU minutes when the run was stopped, against 82 to 393 s and 237 s for
   those whole runs. The probe deck at ss_hot found its operating point by gmin stepping, so most
   of its time went into the transient, for a reason not found. In the scratch operating point
   at tt, a leak of about 500 kOhm from each input to its coupled node, meant to unbalance the
   chain at DC, made source stepping fail where it had found the operating point without it. The
   attempts were not kept, and the buffer in ``ip/`` is the first one. Every lane toggled in
   every sample of every attempt. ``signoff/pending`` lists lane_duty_mismatch.

Harmonic sampler's instant past half a period
   With the kit's cells simulated from their extracted layouts, ``dll_tdelay``'s two
   sky130_fd_sc_hd__clkdlybuf4s18_1 delayed c0d 432 ps after c0 at tt and 582 ps at ss_hot in
   the sampler bench. The harmonic bench had read 303 and 399 ps from the kit's plain netlists,
   which carry no junction areas or wiring. The instant, which also takes in the sense
   amplifier's decision and the receivers' skew, came 43 to 133 ps after c0d. At 800 MHz it lay
   673 ps after t0 at ss_hot and 732 ps at ss, 1.71 V and -40 °C, after c2's rise in true lock
   at 625 ps, so s_harm read a false lock with c2 where true lock puts it (sampler bench, rows
   harmonic_reads_lock and harmonic_margin). The model's δ came from the plain netlists too,
   with c0 on a receiver of the input clock, so its search could not see it.

   Each chain below ran in the sampler bench at 800 MHz at the twelve ends of the supply,
   temperature and process ranges, in a scratch configuration of those corners. The margin is
   the least time from the instant to an edge of c2, in true lock or with the line at two
   periods.

   =====================================  =================  ==============  ==================
   chain                                  instant after t0   least margin    where least
   =====================================  =================  ==============  ==================
   two clkdlybuf4s18_1                    380 to 761 ps      -136 ps         ss, 1.71 V, -40 °C
   one clkdlybuf4s18_1                    224 to 488 ps      137 ps          ss, 1.71 V, -40 °C
   one clkdlybuf4s15_1                    224 to 468 ps      157 ps          ss, 1.71 V, -40 °C
   one clkdlybuf4s25_1                    263 to 566 ps      59 ps           ss, 1.71 V, -40 °C
   one dlygate4sd1_1                      224 to 488 ps      137 ps          ss, 1.71 V, -40 °C
   two buf_1                              224 to 468 ps      157 ps          ss, 1.71 V, -40 °C
   three buf_1 or three clkbuf_1          283 to 605 ps      20 ps           ss, 1.71 V, -40 °C
   four buf_1                             341 to 722 ps      -97 ps          ss, 1.71 V, -40 °C
   four inv_1                             205 to 410 ps      205 ps          ff, 1.89 V, -40 °C
   =====================================  =================  ==============  ==================

   Four minimum inverters put the instant nearest a quarter of the period at both ends and are
   the chain in ``ip/``. The model's instant is now fitted from the sampler deck, with c0 on a
   receiver of a tap-like clock and loaded as in ``dll_core``.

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

Loop bench started from VC_PRE in band 0
   On the one-section line the loop bench started band 0 at 0.66 of vdd and drew vctrl down to
   its lock level with a bench current, because from an operating point at the lock level the
   stages came up stuck. With the replica bias whose fold grows with the band, the operating
   point of the whole IP in band 0 at 0.66 of vdd fails gmin and source stepping at tt and
   ss_hot. ngspice then falls back on its transient operating point, which ran for 25 minutes
   without an end at tt and at ss_hot ended with vctrl at 0.56 V against its ``.ic`` of
   1.13 V, so that no edge crossed the line. At tt band 4 at the same level and band 0 at 1.0 V each
   found their operating point by gmin stepping. The two-section line started at its lock level
   in band 0 at 400 MHz came up running at all three corners (scratch loop runs), so the bench
   starts every band at its lock level and the approach is gone. The whole settling from
   VC_PRE in band 4 meets the same failure at ss and -40 °C (make crossings), where the transient
   operating point stops on a time step too small, and that is not mended.

Loop held at its start by an .ic
   With the wider second section, the run started in lock in band 0 at ss_hot and 400 MHz
   failed in the clean-clone run: the operating point of the whole IP with ``.ic`` at 1.029 V
   failed gmin and source stepping, and ngspice's transient operating point ended with vctrl at
   0.547 V and every tap at -0.534 V, so no edge crossed the line. With a source holding vctrl
   at the start level through a switch that opens 1 ns into the run, before the first input
   edge, the same run found its operating point by gmin stepping, ran, and showed its
   correction (``signoff sim`` of the loop bench at ss_hot and 400 MHz on the schematic). In
   the next clean-clone run the same source at ff_cold and 800 MHz failed gmin and source
   stepping, and its transient operating point ran 22 CPU minutes without an end. The bench
   therefore starts from the ``.ic``, and runs a deck again with the source only where its line
   does not run.

Flags left to the operating point
   With VC_SRCH at 0.45 vdd and the vlo trip at 0.372 vdd, the run started in lock in band 0 at
   tt and 400 MHz failed gmin and source stepping from its ``.ic`` at 0.929 V, and ngspice's
   transient operating point ended with vctrl at 0.21 V and the line stuck. The rerun with the
   source holding vctrl had not found its operating point after 37 CPU minutes when the
   clean-clone run was stopped. The lock decks now give vlo, vsrch and vhi a ``.nodeset`` at the
   levels that the start level gives them, and true gmin stepping then completes. The loop bench
   then ran at every corner and rate. At 400 MHz the static phase error moved by up to 1.5 ps
   and the lane phase error by up to 0.06 LSB, and band 0 at ff_cold and 400 MHz still starts
   again with the source.

Corner trial
------------

A redesign of the line, pump, receiver and interpolator was tried for every corner and then
dropped, because in the closed loop it missed rows that the first loop meets. The circuits in
``ip/`` are those of the first loop, with the ladder and rail monitor of the search threshold
added. The figures below are schematic, from scratch decks and the project's benches run on the
trial circuits while eight runs shared the machine.

One gate resistor a band
   Each band got its own xhigh_po resistor from the input to a junction, and each junction
   reached the pair gate through its own pass gate, with the band 0 resistor always in parallel.
   Band 4 at VC_HI reached 810 MHz at ss_hot (1235 ps, against 1087 ps for the 920 MHz target),
   D(band 4, VC_PRE) was 1292 ps at ss_hot against 1100 ps, and band 0 at VC_SRCH reached only
   428 MHz at ff_cold. A first version with the sections in series behind thermometer switches
   gave 1241 ps at VC_PRE at ss_hot. Shorter loads (0.35 um) with a wider tail gave 1156 ps but
   lowered band 4's longest delay below 1.25 ns at tt.

Kit resistor model in a false operating point
   The xhigh_po model's body term turns negative beyond a voltage that grows with the length,
   about 12 V per micron at w = 0.69 um. Gmin stepping then found operating points with the
   input chain at -13 to +10 V and taps outside the rails, and the transient kept them. In the
   dline bench bands 2 and 3 had no edge at tt, and in the quad bench 6 of 20 mismatch samples
   at tt started in such a state. The linear high_po model ran every reading. Any redesign of
   the gate resistor must start each bench from a known state or use high_po sections.

Band window too narrow for the corners
   Between VC_SRCH and VC_PRE a band's delay changes only 1.2 to 1.45 times, while band 4
   spreads about 1.9 times from ss_hot to ff_cold. Ten percent of overlap and 2.63 ns for band 0
   at VC_SRCH could not both hold at ff_cold, and the release chain missed by 4 to 43 ps there.
   This confirms DR-20 on the schematic: the control window or the corner spread must change,
   not only the resistors.

Loop gain collapses near VC_SRCH
   On the trial line K_DL at VC_SRCH was 0.01 to 0.4 ns/V against 1 to 2.4 ns/V at VC_PRE, and
   the pump current rises about 3.3 times across the window, so g spread 10 to 100 times over a
   band's lock points. No count of band-switched pump units holds 0.04 to 0.25 at both ends.

Pump follower and band units
   With eight units the 30 uA follower of the dummy node moved the pump's zero-current phase to
   -32 ps at tt in band 4, against +3.3 ps with three units, which confirms the cause named in
   the first loop's notes. A follower tail that follows the pump current, repeated
   single-finger sources and sinks (one n-finger device gave 1.9 % mismatch) and steering gates
   three times minimum held mismatch at 0.1 to 0.9 %, but the twelve-unit pump still moved the
   zero-current phase to -15 ps at ss_hot. These changes were not kept.

Receiver matching
   Standard-threshold input pairs, a 32 um2 reference diode, 192 um2 tails and 3 um mirrors
   brought the copy-to-copy delay sigma of dll_d2s from 20.5 ps to 6.2 ps at tt, 7.8 ps at
   ss_hot and 5.0 ps at ff_cold (six copies on one 800 MHz input, 12 samples), still over 6 ps,
   with 1.7 % of duty error at ff_cold. A resistive-feedback receiver stayed near 9 ps. The
   larger input adds about 10 fF a tap side and slowed the line about 5 %. Not kept.

Interpolator unit current
   Sixteen units of the first-cut size did not switch fully with the taps' swing, and the first
   step of each quadrant read up to 0.58 LSB long at the interpolator output. Units of a quarter
   the width gave 0.36 LSB of lane DNL at tt and 800 MHz on the first loop's line, with the
   INL hump of the lane buffer (1.5 to 2 LSB a quadrant, from its delay following the input
   slope) left in place. Not kept, because it changed the tap loads of every other bench.

Loop with every trial block
   With the trial line, pump, receiver and interpolator together, the loop at tt and 800 MHz
   showed -79 ps of static phase error and 45 % lane duty, and at ss_hot all four lanes stopped
   at vctrl 1.198 V. The tap swing decayed from 0.505 V at t0 to 0.425 V at t4 at the lock
   point, and the receiver delay rose from 608 to 677 ps with it, so the detector locked c4 to
   c0 while the taps sat 70 to 80 ps short. Every loop run took 600 to 1300 s of CPU.

KLU and the loop deck
   With KLU the loop deck's operating point put t4p at 4.37 V after gmin stepping, where the
   sparse solver found 0.05 V. The loop deck keeps the sparse solver.

Bench readings
   The replica bias lags a vctrl ramp and rings for 25 to 30 ns after a step, so a ramped
   tuning curve read band 4 at tt 146 ps short near VC_SRCH against a 50 ns hold, with a false
   turn-over near 0.52 vdd. Reading the end of held levels cures the lag but costs CPU. Receiver
   outputs left open tripled the solver's iterations at ff_cold, so benches load them.

Reach read from VC_LO
   The dline bench started band 4's reach steps 20 mV below the lowest level of its schedule. At
   ss_hot that level is VC_LO, 0.752 V, driven at 5.04 ns, below the lowest lock point at
   0.827 V, so the first step went to 0.732 V with the input period at 2.5 ns, and the edges in
   the line ran together and stopped within the hold. The bench printed the lock point's D/T of
   0.994 as the reach. Stepped down 20 mV at a time from the lock point, the same line carried
   edges down to 0.725 V, at D/T 1.49 (scratch decks cut from the bench's band 4 deck). The steps
   now start from the lowest lock point.

Line read at one rate a band
   The line decks of the line_fit bench read each band at one input rate, 400 MHz in band 0 to
   800 MHz in band 4. Below that rate's lock level the line runs longer than one period, its
   swing falls and its delay reads short. Held at 0.796 V and driven at 400 MHz, band 2 at tt
   read 2.95 ns where the fit read at 600 MHz gave 2.52 ns, so a level taken from that fit as a
   lock point sat at D = 1.18 T. Each level of the line decks is now driven at the period at
   which the committed fit says the line locks there, held within 400 to 800 MHz, and the fits
   were made again twice, until a third line_fit run stayed within the fit row's 3 % of the
   second.

VC_LO held without a step
   The dline bench first ended every held level, VC_LO too, in a 20 mV step. At VC_LO at ss_hot,
   in bands 1 and 2, where the fit's delay put the line past one period, vbp still moved by
   0.1 mV a cycle after ten cycles, over the quarter of the 2 % band that the step reading asks
   for before a step, and the bench gave no figures. VC_LO is read without a step. No row reads
   the replica's settling there.

Invalid codes read in sequence
   The dline bench's clamp run first held code 4 at each level and then codes 5, 6 and 7 for
   three cycles each. Near one period the held line's delay drifts on by about 10 ps a cycle
   after ten cycles with vbp at rest (band 2 at tt at VC_SRCH), and the codes read up to
   12.9 ps apart at tt, against the 0.003 ps of separate runs. Each invalid code is now read
   between two spans of code 4 and against their mean.

Model against transistors
   The model's line deck read the trial line 70 to 85 ps longer than the closed loop at the same
   vctrl, and the step response then disagreed by 63 % at tt. A step of the input period
   excites a line memory of about 3 cycles that a first-order model lacks, so the agree bench
   kicks charge into vctrl instead.

Logic bench against the trial fits
   At ss_hot band 3 peaked 20 mV above VC_SRCH, and a 600 MHz loop crept toward the peak and
   stayed above VC_SRCH for the 48 clean clocks, so the search declared lock, and the loop
   later ran past the peak towards vlo. Curves that fall through VC_SRCH at every corner are
   needed for the search rule to hold. The reset test first saw no reset edge because rstn
   started at 0, and now drives it from unknown to 0.

Loop model
----------

The model's fits come from the block decks that ``benches/loop_model.py`` runs at each corner.
The runs named here are ``signoff sim`` runs of the model bench, or scratch decks made from its
decks.

Line levels read before the bias settled
   The line deck held each vctrl level for two or three input periods and read its first or
   second edge after the step, while the replica bias needs 3 to 10 ns to follow a step of
   63 mV. The fitted delay was off by up to a fifth and alternated from level to level. The
   supply also ramped up from zero, and the bias took about 12 ns to start, so at ss_hot the
   top levels of band 4 were read while it started and the fitted curve rose with vctrl. The
   fit at tt gave band 4 about 1190 ps at most, where the dline bench and the loop find
   1.25 ns at 0.95 V. The deck now starts from the operating point at full supply, holds each
   level for the settling time measured with long holds at tt, steps just before an input edge
   and reads the level's last edge. The tt fit then lies within 1 % of the dline bench from
   0.909 to 1.224 V in every band, and 2.5 to 3.4 % above it at 0.846 V, where long holds agree
   with the fit, so the difference is the dline ramp's lag.

Jitter lane stuck at ff_cold
   The search at ff_cold selects band 2 for 800 MHz, at 1.105 V with the new fit. The lane deck
   of the jitter estimate, started from its operating point at that level, came up with
   t1 stuck at -0.83 V differential. vctrl now comes down to the lock level from 0.70 vdd
   over the first 5 ns, as after a release, and the stages switch. With 16 cycles of settling
   after that the estimate read 7.1 ps at ff_cold, because the lane's bias was still moving when
   the kicks came. Settled for 40 cycles it read 1.18 ps in a scratch run on the committed fit
   and 0.73 ps in the model bench, against 1.11 ps with the earlier fit.

Line lag from open-loop kicks
   A lag with overshoot was put between vctrl and the level that the model reads the line delay
   at, y = β + (1 − β)·(second-order step of natural frequency ω and damping ζ), with β, ω and
   ζ fitted from kick and no-kick decks of the line with the pump disabled, at VC_SRCH and
   VC_PRE at each corner. The open-loop decks gave β of 1.9 to 4.1, a first edge up to 2.7 times
   the settled step, while in the closed loop at tt the transistors move −38 ps at the first
   edge and peak at −52 ps. With the lag in the model, the agreement read 172.6 % at tt,
   82.3 % at ss_hot and 63.0 % at ff_cold, and 34.5, 82.2 and 12.8 % with it switched off on the
   same decks. The lagged bandwidth also let the filter_one_plate fault through at ff_cold
   (0.0492 against 0.0535 without the lag). The four kick decks added about 172 s of CPU at a
   corner. At ss_hot the line carried too few edges at VC_SRCH to read, because the replica took
   over 20 ns to settle. Not kept. The next fit is to use a kick sized and timed like the pump's
   own pulses, read as c4 − c0 at the agree lock point.

   Along the way, kicks in the steepest band lost band 0's edges at VC_SRCH at ff_cold, a fit of
   each stage on its own rang where the line had settled, an unbounded natural frequency
   aliased to 1.7 GHz, a line started at the kick level still drifted 50 ps a cycle after
   12 ns, and a baseline taken from the edges before the kick varied by ±30 ps because the
   replica was still moving 5 mV/ns.

Agreement from one state
   The agree bench was run as kick and no-kick decks written alike but for the kick and started
   from one state, which parted by under 0.2 ps before the kick, with each response compared
   about its own run. The transistors then showed the decay of the model within 0.01 a cycle
   (0.959 against 0.962 at tt), so the pump and filter side agree. The remaining 34.5 % at tt is
   the second edge's overshoot, and at ss_hot band 4 at 800 MHz lies beyond the fitted curve,
   so the model barely responds. The method came with the line lag above and was first dropped
   with it. It is now the agree bench's method without the lag, and its runs at the three
   corners read 34.5 %, 82.2 % and 12.8 % again (``signoff sim signoff/dll.toml agree`` at each
   corner on the schematic).

Bench time
----------

The runs named here are ``signoff sim`` runs of the benches, one at a time on this machine while
other runs shared it.

Interpolator trim by a ramp
   The eleven bisection trials of the interp bench were replaced by one ramp of vctrl from
   VC_HI to VC_LO over 125 ns, a 16-cycle hold at the crossing and one correction step. Read on
   the ramp, the line lagged its settled delay by about 4 ps at 800 MHz and 20 ps at ss_hot and
   400 MHz, and at tt and 400 MHz in band 1 it read up to 300 ps short all the way to VC_LO,
   although held at 0.806 V it settles 50 ps long. The trim then missed one period by 50 ps
   there and the lane was no longer monotonic. Runs took 388 to 664 s against about 1370 s.
   Not kept. The trials are shorter instead, with the approach from VC_HI over 5 to 15 ns and
   16 cycles after it, and the slots are three cycles at both rates.
   The code sweep still begins 32 cycles after its approach. Begun after 16, it read a worst
   DNL of 0.73 LSB at ff_cold and 800 MHz, where the line sits at the bottom of the range,
   against 0.50 LSB.

Faster dline ramp
   With the folded-cascode replica the dline bench's ramp from 0.60 to 0.42 of vdd was run over
   27 cycles instead of 54 at tt. The least overlap moved from 40.0 to 29.9 %, a third of its
   margin, so the ramp reads the long ends of the bands with the line behind vctrl and was not
   shortened.

Interpolator time step
   The interp bench was run at tt and 800 MHz with its time step a fiftieth of a period in
   place of a hundredth. It took 318 s against 656 s, its worst DNL moved from 0.346 to
   0.334 LSB and its INL and duty by under 0.002 LSB and 0.05 %, but single steps moved by up
   to 0.10 LSB, and 12 of the 64 by more than a tenth of their margin. Not kept.

Shorter time step of the held line
   The dline bench's band runs take their time step as a thirtieth of the shortest period of
   the run, in place of a fiftieth. Band 2 at tt ran in 132 s against 187 s, its delays moved
   by at most 4.4 ps (at VC_HI, 1.9 % of the margin of the highest frequency), its swings by
   0.005 and its replica errors and settling not at all. Below 0 C a longer step costs more,
   because ngspice rejects steps on the line. Band 0 at ff_cold took 464 s with a forty-fifth
   of a period, 420 s with a sixtieth, 308 s with a seventy-fifth and 283 s with a hundredth,
   its delays within 1.1 ps of each other, and the bench keeps a hundredth there.

Shorter holds in the step bench
   With the folded-cascode replica the step bench's holds were cut from 6, 8, 16, 8, 10 and 12
   cycles to 4, 6, 12, 6, 10 and 12, for 104 cycles a run against 120. At tt and ff_cold it
   settled in 3.21 and 3.35 cycles. At ss_hot vbp still moved 0.050 mV a cycle at the end of
   the first hold, over the quarter of the 2 % band that the bench asks for before a step, and
   with that hold back at 6 cycles it moved 0.080 mV a cycle at the end of the six cycles after
   the step at VC_PRE in band 0. Neither run gave figures, and the holds were not cut.

Delay line at the bottom of the range at ss_hot
   At ss_hot the last stages of the line drop edges below about 0.47 to 0.49 of vdd in bands 0
   to 2, in the dline bench before and after its ramp was shortened. The longest delays of those
   bands come from points in that region, so any change of the ramp moves them by up to 150 ps:
   the least overlap read 50.7 % before and 15.4 % after, while tt and ff_cold moved by under
   0.5 ps.

Loop started in lock
   The loop bench runs its whole settling on transistors only at tt and 800 MHz, for 170 cycles
   after release (it settles in 105), and elsewhere the settling on the model with the corner's
   committed fit and transistor cycles started in lock. Started at the fit's lock level with the
   line 10 ps short, the transistor loop sat off its own lock point by the receiver skew and
   the pump's offset, and at ss_hot spe read 2.9 ps against about 25 ps settled. A probe run now
   fills the line with the pump off and reads the tap error and the skew, and the start is set
   along the fit's K_DL so that the detector sees the line 6 ps short. With six fill cycles at
   800 MHz vctrl still rose about 4 mV, so the pump is held off for 12 ns. Band 0 started at its
   lock level came up with its stages stuck, so vctrl is brought down from 0.66 vdd. At ff_cold
   and 400 MHz the line reaches one period at the detector only at 0.774 V, below the vlo trip,
   and started there it dropped edges. That run now starts at the probe's level, reads divider,
   samplers and power out of lock and gives no settle_cycles. Against the whole run at tt and
   800 MHz the run started in lock moved spe from 7.18 to 3.13 ps, duty by 0.04 %, power by
   0.06 mW and lane phase by 0.018 LSB, each under a tenth of its margin.

Delay line read at held levels
   The dline bench was to read each point at a short fixed count of cycles. Held at 0.70, 0.68
   and 0.66 of vdd, the line settles within a few ps two cycles after each step, and those levels
   are now read so. Below 0.60 of vdd it does not. Started cold at 0.44 to 0.50 of vdd the line
   kept its swing collapsed for twelve cycles at tt, and stepped down by 0.02 of vdd every six
   cycles the held levels still moved 10 to 40 ps a cycle while vbp rose about 4 mV a cycle. The
   bottom of each band is still read on the 54-cycle ramp, so the bench simulates 525 cycles
   against 574. Its figures moved by under a tenth of their margin at tt and ff_cold. At ss_hot
   the least overlap moved from 15.4 to 13.5 % and the lowest frequency from 317 to 322 MHz,
   where the last stages drop edges. Held readings at the bottom are longer than the ramp's
   (band 0 at 0.44 vdd read 2466 ps held against 2321 ps on the ramp at ff_cold), so read settled
   the lowest frequency at ff_cold may be nearer 405 MHz than 431, which one long-hold run has
   yet to confirm.

Interpolator trim inside the sweep
   The eleven bisection trials of the interp bench were replaced by three trim points in the
   transient of the code sweep, each one measured cycle followed by a step along K_DL (first
   1.5 ps/mV, then the slope of the last two points), with the vctrl source altered while the
   transient was paused. A run cost about what the old sweep alone did. At tt and 800 MHz and at
   ff_cold the DNL moved by at most 0.004 LSB. At tt and 400 MHz in band 1 the line, trimmed
   within 3 ps, moved by up to 165 ps for about 30 cycles once the codes started, and the lane
   was no longer monotonic (1.06 LSB). Run in band 0, the band the loop deck runs at 400 MHz,
   the 400 MHz points were monotonic at all three corners, but at ss_hot and 800 MHz the lane
   gave no edge in code 0's slot, where the old deck is monotonic. Not kept, so the interp runs
   still take 700 to 955 s. Steps of a fiftieth of a period cut the tt run at 800 MHz by half
   but moved single steps by up to 0.065 LSB, and two-cycle slots at 400 MHz moved them by up to
   0.10 LSB.

Interpolator trim from the committed fit
   The interp bench is now a command bench that starts its trim where the committed fit of the
   corner gives one period in the deck's band, or where the fitted band is longest if it never
   reaches one period, and steps along the fit's K_DL and then along the slope of the last two
   trials. It stops within a 64th of an LSB, at a rail it has met twice, or after five trials,
   and the sweep runs at the trial nearest one period. Against the eleven bisection trials of
   the eight-core clean-clone run, the schematic runs here took one to five trials, and the
   worst DNL moved by 0.0007 LSB at tt and 800 MHz, 0.0021 at tt and 400 MHz, 0.0025 at ss_hot
   and 800 MHz, 0.0002 at ss_hot and 400 MHz, 0.0001 at ff_cold and 800 MHz and 0.0027 at
   ff_cold and 400 MHz, with duty within 0.04 % and power within 0.001 mW. The DNL margin at tt
   and 800 MHz is only 0.005 LSB, so there the move is a little over a tenth of it, and the
   points at ss_hot and 800 MHz and at 400 MHz outside tt are already over the limit. The runs
   took 877 to 1294 s against 1851 to 2367 s.

   At tt and 400 MHz the lane's rising edges then sat 2 ps outside both ends of one slot's last
   two periods, which left a single rising edge for the duty reading, and the bench stopped.
   The duty window now reaches a quarter period further back, which moved the duty of every run
   by under 0.04 %.

   Three starts were tried first. A stop at 0.3 ps took all five trials at tt and 400 MHz and
   ended 0.5 ps off. Started from the bottom of the range, where the fit's band 1 ends short of
   2.5 ns at tt, the trials walked between 0.79 and 0.815 V, where the line's delay jumps by
   150 ps, and ended 50 ps off. Band 0, which the loop deck runs at 400 MHz, trimmed to
   0.855 V, 57 mV below the fit's lock level, because the interp deck's line there was 92 ps
   shorter than the fit's, and the lane read a worst DNL of 2.46 LSB, was not monotonic and its
   duty fell to 32 %. Two-cycle slots at 400 MHz in band 0 read 0.77 LSB and left the duty window
   without a whole period. The deck keeps band 1 at 400 MHz and three-cycle slots, and the band
   table of DR-13 is still to come.

Time step below 0 C
   At ff_cold the clamp run of code 4 took 187 s with the dline bench's step of a fiftieth of a
   period, with 197 of 2780 steps rejected and eleven iterations a point. A limit of a 75th took
   129 s with none rejected, a 100th 137 s and a 150th 180 s, while at tt a 100th took 157 s
   against 70 s. The dline bench then held its step to a 75th below 0 C. Its whole run at
   ff_cold took 3004 s against 4181 s in the eight-core clean-clone run, and its figures moved
   by under a tenth of their margins: the lowest frequency from 431.17 to 431.16 MHz, the
   highest from 1321.0 to 1321.9 MHz, the least overlap from 31.21 to 31.28 % and D(band 4,
   VC_PRE) by 0.5 ps. The same limit gained
   nothing on the model bench's line decks (956 s against 918 s at ff_cold), stopped the loop
   bench's probe at ff_cold and 400 MHz with a time step too small on KLU, and on the agree decks
   at ff_cold cut 620 s to 470 s but moved the agreement from 12.8 to 15.5 %, over a tenth of
   its margin, so those decks keep a fiftieth.

Interp time step of 25 ps
   The interp deck integrates at a 100th of a period. A 50th cut the run at tt and 800 MHz from
   433 to 298 s and moved its worst step by 0.012 LSB and its duty by under 0.05 %, within a
   tenth of their margins. In a clean-clone run the same 50th at 400 MHz moved the worst step
   from 0.54 to 0.82 LSB at ff_cold and from 0.39 to 0.52 LSB at tt. At 800 MHz, where a 50th
   is 25 ps, the same run moved the worst step at ff_cold from 0.33 to 0.44 LSB, over a tenth of
   its margin, so a fixed step of 25 ps fails there too. The deck keeps a 100th of a period.

Line decks in a bench of their own
   The filter fault must move a row of the model, so it reran the whole model bench at every
   corner, and the five line decks were most of it (359 of 559 s at tt and 799 of 1054 s at
   ff_cold in the two-core clean-clone run). The faults took 33 of that run's 159 minutes. The
   line decks now run in the line_fit bench, which holds their tuning curves to the committed
   fit (row line_fit_current), and the model bench takes the line from the committed fit and
   fits the rest from its own decks. At tt the model bench then gave the figures of the
   clean-clone run, lock time 2.0 us, bandwidth ratio 0.0077 and random jitter 1.12 ps, and both
   fit rows were met (``signoff sim`` of model and line_fit on the schematic).

Four lanes stepped at once
   The interp bench was run with all four lanes under test, lane k stepping through codes 16k
   to 16k + 16, so that every step is read within one lane and the sweep takes 17 slots against
   65. At tt and 800 MHz on the schematic, with the lanes' whole flip-flops and other runs on
   the machine, its trims took 119 to 163 s each against 64 to 75 s in the two-core clean-clone
   run, and the whole run 1122 s against 1055 s. Its worst DNL
   moved from 0.594 to 0.626 LSB and single steps by up to 0.24 LSB. In each lane the first steps
   read longer and the last ones shorter, because the other three lanes stepped with the lane
   under test and the change of their loads on the taps entered every step. Not kept.

Flip-flop clock pins in the interp bench
   The interp bench's lane now clocks the flip-flop clock-pin model of the loop and agree
   benches (``benches/flop_clock_pin.sp``) on a supply of its own, in place of four whole
   sky130_fd_sc_hd__dfxtp_2 cells on the lane buffer's supply. At tt and 800 MHz on the schematic
   the worst DNL moved from 0.5940 to 0.5943 LSB, the worst INL by 0.0001 LSB, duty by under
   0.002 % and the interpolator's power by under 0.001 mW, with the same four trims and
   104,783 Newton iterations against 104,267. The lane buffer's power is now the buffer's alone,
   0.308 mW against 0.361 mW with the flip-flops' internal clocking. The run took 1339 s against
   1317 s for the old deck run alongside it, so the bench's cost did not fall, and the model is
   kept because the three benches now share one file.

Newton iterations at ff_cold
   At ff_cold the dline bench and the line decks take two to three times their time at tt. On
   15 cycles of band 0 cut from the dline deck of the two-core clean-clone run, ngspice took 10.2
   Newton iterations a time point at ff_cold against 5.2 at tt, at 1.8 times the points. The
   ff deck at 27 C took 4.8. With abstol 1e-10, vntol 1e-5, itl4 20, trtol 7, reltol 2e-3, gear
   integration with KLU, or linear resistors in place of the stages' gate resistors, the count
   stayed within 5 %. The line alone took 3.3 iterations a point, the line with the five tap
   receivers 7.9, and with the lanes as well 10.2, so the cost is in the loads' fast edges. The
   dline deck leaves the receivers' outputs and the lanes open. With 10 fF on each receiver
   output it took 7.5 iterations a point, and with 37 fF on each lane as well 5.0.

Loads on the dline bench's receiver and lane outputs
   The whole dline bench was run with those loads at the three corners, with other runs on the
   machine. At ff_cold its band runs took 166 to 333 s against 350 to 565 s in the two-core
   clean-clone run, and its figures moved little there and at tt (lowest frequency 431.16 to
   431.69 MHz at ff_cold and 378.38 to 378.92 MHz at tt, least overlap 20.34 to 20.13 % at tt).
   At ss_hot the least overlap fell from 13.5 to −24.0 % and band 3's longest delay from 1777
   to 1654 ps, both read below 0.47 to 0.49 of vdd where the last stages drop edges. The row
   band_overlap is met at ss_hot, so the dline bench keeps its outputs open and its cost at
   ff_cold.

Loads on the line decks' receiver outputs
   The five line decks of the line_fit bench now carry 10 fF on each receiver output. At ff_cold
   bands 0 to 3 took 88 to 109 s against 118 to 189 s open, the two run side by side. The line
   decks read held levels, and the tuning curves moved by at most 0.11 % at tt, 0.27 % at ss_hot and
   0.16 % at ff_cold (7.6 ps at most). The committed fits were made again with ``make fits``,
   which left their pump, rail monitor, filter and timing parts unchanged, and the logic bench
   against them fails the same 6 of 81 cases.

Noise analyses counted several times
   The model bench's noise deck runs seven ``.noise`` analyses after one reset and printed
   ngspice's analysis time after each. That time runs on across analyses that share a reset, so
   the list of ``make test``, which sums every printed time, counted the deck several times over.
   In the two-core clean-clone run the model run at ss_hot was listed at 336 s against its own
   ``cpu_s`` of 196 s. The deck now prints its time once, after the last analysis.

Bench time on the two-section line
   The clean-clone run of the first two-section tree summed 10,033 s of bench CPU against
   6,000 s. The runs below are ``signoff sim`` runs of a copy of the tree with up to ten ngspice
   runs sharing the eight cores, compared with that clean-clone run.

   #. The interp deck's trials and sweep now start from ngspice's operating point at the
      trial's level instead of an approach from VC_HI. Held there at ss_hot and 800 MHz, the
      line's delay came within 0.1 ps of its final value by the fourth edge, so a trial runs 10
      cycles and reads the seventh edge, and the sweep begins after 12.5 cycles. The six runs
      took 257 to 452 s against 486 to 613 s. The worst step moved by 0.006 LSB at tt and
      800 MHz and by under 0.005 LSB at tt and ss_hot at 400 MHz and at ff_cold at 800 MHz.
      At ff_cold and 400 MHz, where band 1 ends 133 ps short of one period at the bottom of the
      trim range, the wrap step moved by 0.015 LSB. At ss_hot and 800 MHz the trim ended
      3.7 mV lower and the wrap step fell from 1.66 to 1.19 LSB. After the old approach the
      lane's edge at code 0 moved 2.3 ps between the first and the last slot there, and from
      the operating point 0.2 ps.
   #. The dline deck now carries 10 fF on each receiver output and 37 fF on each lane, in place
      of open outputs, and its time step is a 30th of the shortest period at every corner. In
      band 0 at ff_cold the run took 220 s with a 100th and 147 s with a 30th against 278 s
      open, its delays within 3.7 ps and its swings within 0.005. With the flip-flop clock-pin
      models on the lanes it took 314 s, and with KLU 241 s. The whole bench took 884, 826 and
      1167 s at tt, ss_hot and ff_cold against 934, 933 and 1694 s, with its delays within
      5.8 ps, its swings within 0.008 and its reach within 0.007 of the clean-clone figures.
      Band 4 now steps six levels below its lowest lock point in place of eight, since c4, c2
      or c0 stopped by the fifth at every corner.
   #. Holds of five cycles plus one a 60 mV move, in place of seven plus one, were tried in the
      same runs. vbp passed its drift check before every step, but the line's delay still
      moved after it: D(band 3) at the lowest lock point at ss_hot read 2575.6 ps against
      2531.5 ps, and the swing there fell from 0.818 to 0.797. Not kept.
   #. The agree decks compare 16 cycles after the kick in place of 26, since the largest
      difference lies at the first edge after it at every corner, and ``dll_core`` gives c1
      and c3 a wire like c4's. The run at tt took 118.5 s against 154.1 s with the same
      step_error_pct of 41.46 %, and at ff_cold 182 s against 302 s, with 62.2 % against
      61.0 % and the transistor's peak response 23.7 ps against 25.4 ps. The whole settling run
      of the loop bench stops 120 cycles after release in place of 170, and at tt and 800 MHz
      it took 291 s against 383 s with its figures unchanged, apart from 0.044 mW more in the
      tap receivers for the two wires.
   #. The line decks of the line_fit bench integrate at a 30th of their shortest period in
      place of a 50th. At tt they took 172 s against 259 s, and the curves moved by at most
      4.4 ps, and by 9.9 ps, 0.22 %, at the lowest level of band 0, against the 3 % of
      line_fit_current. The committed fits were made again from them.
   #. With the second section at one and a half times the first, the clean-clone run found vbp
      at VC_HI in band 4 at ff_cold still moving 0.066 mV a cycle six cycles after the step,
      over the quarter of its 2 % band that the bench asks for, so the dline bench stopped. Its
      drift a cycle fell by about two thirds from one cycle to the next there, and the bench now
      holds eight cycles after the step at VC_HI.
