amaryl-taps reference manual
============================

Design
------

amaryl-taps is a quadrature delay-locked loop for the receive macro of a serial link. A
four-stage differential delay line (S1 to S4, behind the input stage S0) is locked so that the
delay from tap t0 to tap t4 equals one period of the forwarded clock, 400 to 800 MHz. Taps t1
to t4 then lie 90 degrees apart, and each of four lanes blends two adjacent taps in a
current-mode interpolator, in 16 steps a quadrant and 64 steps a period.

The delay stage ``dll_stage`` is two sections of the delay cell in series. A section is a
PMOS lvt differential pair with symmetric NMOS loads. Each side's load is six equal cells of a
diode-connected device in parallel with a device whose gate is vctrl, so the outputs swing
between 0 V and vctrl. Cells 1 and 2 are always on, and the band code enables cells 3 to 6
through one switch a side for each cell, so band c has 2 + c cells and codes 5 to 7 act as 4.
A section has one pole, and a line of single-pole stages reaches a quarter period a stage only
as its swing goes to zero. Two sections give each stage two poles of about 45 degrees at lock,
and both scale with the cells on and with vctrl, so every band keeps its swing at one period
without a resistor in the signal path. The second section is the first at one and a half times,
in fingers of the same size, since its output, the tap, also carries a receiver, four
interpolator inputs and wire. With both sections alike the tap's pole was the slower, and the
low bands kept only 0.75 to 0.80 of their swing at lock at ss_hot (Design failures, Unequal
poles of the two sections). Separate switches on each side keep a disabled cell from
joining outp to outn.

The replica bias ``dll_rbias`` holds a half section with the same cells on, its pair input hard
on, and a folded-cascode amplifier drives vbp until the replica's high level equals vctrl. The
amplifier drives vbp directly, so the twelve section tails on vbp are its compensation, and its
tail grows with the band as the replica's load does. The leg that biases the fold sources grows
with the band too, so that the fold sources carry about the tail's current and the amplifier's
mirror only a small remainder, since the mirror's current sets the amplifier's offset. The
cascodes are lvt to keep the fold sources, which share their gate, in saturation. vbp comes
within 2 % of a 20 mV step of vctrl at VC_PRE and VC_SRCH in 1.02 to 2.63 input cycles at the
three corners (dline bench in the README's clean-clone run, schematic). The amplifier is stable
only with the line's tails on vbp, so every bench of the bias loads vbp with the six stages.

The loop is first order. The detector ``dll_pfd`` compares c0 with c4, the receiver outputs of
t0 and t4, and the pump ``dll_cp`` mirrors a quarter of a section's tail current onto the MIM
filter ``dll_lf``, so the loop gain follows the stage's overdrive and not the band. Delay falls
as vctrl rises, and UP raises vctrl.

Two samplers ``dll_sampler`` watch c2, the receiver output of t2. s_sign is clocked by c0 and
reads 0 while the line is short of one period. s_harm is clocked by c0 through ``dll_tdelay``,
four minimum kit inverters, and must read 0 in true lock, where c2 rises half a period after
c0, and 1 with the line at two periods, where c2 rises with c0. Both readings hold while the
harmonic sampler's instant lies inside the first half period after t0, and the inverters put
it near a quarter of the shortest period. Over every end of the supply, temperature and process
ranges it lies 205 to 410 ps after t0 at 800 MHz, at least 205 ps from either edge of c2 in
true lock and with the line at two periods (``make sampler_crossings`` on b1492b6, whose sampler
bench and the circuits in it this tree keeps,
``doc/sampler_crossings.txt``, schematic).

The kit's standard cells in the IP, the band decoder's gates, the fixed delay's inverters and
the samplers' input inverter and output latch, are simulated from netlists that ``make kit``
extracts from the kit's own cell layouts with ``signoff extract``, because the kit's plain
netlists carry no junction areas or wiring.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - dll_stage
     - inp inn outp outn vctrl vbp b3 b4 b5 b6 vdd vss
     - delay stage of two sections, outp follows inp
   * - dll_bandec
     - code2 code1 code0 b3 b4 b5 b6 vdd vss
     - band decoder of kit gates
   * - dll_rbias
     - vctrl b3 b4 b5 b6 vbp vdd vss
     - replica bias, a half section and a folded-cascode amplifier on vbp
   * - dll_d2s
     - inp inn out vdd vss
     - line swing to CMOS, also the input receiver RX
   * - dll_pfd
     - ref fb en up upb dn dnb vdd vss
     - tristate detector, enable retimed on ref
   * - dll_cp
     - up upb dn dnb en vbp b3 b4 b5 b6 vctrl vdd vss
     - current-steering pump mirrored from vbp
   * - dll_lf
     - vctrl preset vpre vdd vss
     - MIM filter of about 2 pF and the buffered preset
   * - dll_ladder
     - vpre vlo_ref vsrch_ref vhi_ref vdd vss
     - kit-resistor ladder for VC_PRE, VC_SRCH and the rail thresholds
   * - dll_railmon
     - vctrl vlo_ref vsrch_ref vhi_ref vlo vsrch vhi vdd vss
     - three comparators, vlo below the range, vhi above it, vsrch below VC_SRCH
   * - dll_tdelay
     - in out vdd vss
     - four kit inverters that set the harmonic sampler's instant
   * - dll_sampler
     - d clk q vdd vss
     - sampling latch with an SR output
   * - dll_interp
     - a0p a0n a180p a180n b90p b90n b270p b270n sela selb w15 to w0 outp outn vctrl vdd vss
     - current-mode interpolator
   * - dll_lanebuf
     - inp inn refp refn byp out vdd vss
     - lane receiver with the bypass select
   * - dll_div8
     - in rstb out vdd vss
     - TSPC divide-by-8 for the logic clock
   * - dll_tapload
     - inp inn vctrl vdd vss
     - the load of one interpolator input pair, for benches that load a tap without a lane

The levels ``dll_line`` (S0 to S4, a dummy S5 on t4, the replica bias and the decoder),
``dll_core`` (the loop) and ``dll_top`` (receiver, divider, loop and lanes) are netlists of
these blocks.

Control range
-------------

The matched range of vctrl is 0.44 vdd to 0.70 vdd, VC_PRE is 0.66 vdd and the search
threshold VC_SRCH is 0.45 vdd. vhi trips 50 mV above the range at 1.8 V and vlo at 0.372 vdd,
122 mV below it, and the third comparator raises vsrch while vctrl is below VC_SRCH. All of
these are taps of ``dll_ladder`` on vdd, so they move with the supply, while a replica-biased
lock point does not. VC_SRCH is low enough that band 0 still reaches one period of 400 MHz
there at ff and 1.89 V. The vlo trip is low enough that a lock accepted at VC_SRCH at 1.71 V
keeps 66 mV to it when the supply rises to 1.89 V, nominally and before the comparators'
offsets. The railmon bench measures the trips at each corner, and VC_SRCH sits 132 to 147 mV
above the vlo trip (railmon bench in the README's clean-clone run, schematic), so a lock that
the search accepts stays clear of vlo through a supply step within 5 %.

Operation
---------

The forwarded clock drives ckp and ckn, the inputs of the receiver RX and of S0. Every bench
that drives them, or the line's input, drives it differentially, each side from a source that
swings from 0.4 V to 0.8 V with 50 ps edges through 100 Ω, and the results hold for that input.
Only these levels were run, and no run of the project covers another common mode or swing, such
as that of an LVDS clock.

While preset is high, ``dll_lf`` holds vctrl at VC_PRE and the pump is disabled. The band is
chosen so that the line is short of one period at VC_PRE. Releasing preset and raising the pump
enable starts the loop. The detector's enable is retimed on ref, so the first feedback edge it
sees is paired with the following reference edge, and DN pulses lower vctrl until t4 meets the
next t0 edge. Lane k's code c sets sela for quadrants 1 and 2, selb for quadrants 2 and 3, and
k or 16 - k of the w bits.

The logic runs on clk_logic and drives band, preset, pump_en, byp and the lane codes. It starts
at band 4, presets vctrl to VC_PRE, reads s_sign, releases the pump and moves to the next longer
band whenever vsrch or vlo follows a release. For a confirmation window of the release time
after lock, vsrch still moves the search to the next longer band, and a loss of lock inside the
window counts as a failed attempt. A timeout, a false lock, FAIL_LOW, FAIL_GAP or a loss in the
window restarts the search once from band 4, and the second failure is reported. A reported
failure keeps its STATUS bit, holds preset and retries the search every 1024 logic clocks, so a
clock that stopped and came back locks again without rstn. ``rtl/README.md`` gives its ports,
timing and registers.

The loop bench runs the whole IP on transistors from VC_PRE through its settling at tt and 800
MHz, for 120 cycles after release, which confirms a settling of up to 88 cycles. At the other
corners and rates it runs the specification's two runs. The settling comes from the model with
the corner's committed fit and gives settle_cycles and start_error_ps. A transistor run then
starts from an operating point at the fit's lock level and fills the line with the pump off to
read the detector error and the receiver skew. The loop is started from there with the line 6 ps
short at the detector and run for 36 cycles at 800 MHz or 18 at 400 MHz. Each of these runs
starts from an ``.ic`` on vctrl, and where that line does not run, again with vctrl held by a
source through the operating point. The run started in lock gives the static phase error, duty,
power, divider, samplers, lane phase and the least tap swing, and shows the correction's sign.
The loop deck puts the supply pin of every block of ``dll_top``, ``dll_core`` and ``dll_line``
on a zero-volt source of its own, so that the power in lock is also printed block by block.
Where the transistor line cannot start in lock, the bench gives no settle_cycles.

The sampler bench drives the receivers of t0 and t2, loaded as in ``dll_core``, from two
clocks that swing from 0 V to 0.6 vdd with edges of a fifth of a period. t2's clock is 65
periods long for every 64 of t0's, so its edges walk a period and a quarter past the samplers'
instants in steps of a 64th of a period. Where s_harm's reading changes as t2's rising and
falling crossings walk past is its instant, read to within half a step. The bench gives the
margins in true lock and with the line at two periods, and the readings with t2 rising half a
period after t0 and with it, at 800 MHz at each corner at -40 and 125 C.

The lanes bench runs ``dll_top`` at 800 MHz with the pump off and vctrl held by a source at the
committed fit's lock level, in band 4 at tt and ss_hot, with the lanes at codes 8, 24, 40 and 56,
each loaded as in the loop bench. After three cycles it reads each lane over five more, whether
it rises once in every cycle and its duty, under 50 fixed mismatch seeds at each corner.

The interp bench trims the line to one period in band 4 at 800 MHz and in band 1 at 400 MHz,
then steps one lane through the 64 codes, three input cycles a code. The first trim trial runs
where the corner's committed fit gives one period, and each next one steps along the fit's K_DL
and then along the slope of the last two trials, up to five trials, stopping within a 64th of
an LSB. Each trial and the sweep start from ngspice's operating point at the trial's level,
where the line's delay settles within 0.1 ps by the fourth edge, and a trial runs 10 cycles.

The dline bench reads the line held, one ngspice run a band. The line carries the receivers,
interpolators and lane buffers of ``dll_top``, the four pump sources on vbp, and the line and
the replica bias each on a supply of their own. Each receiver output carries 10 fF and each
lane 37 fF for what ``dll_top`` hangs on them. vctrl steps down through VC_HI, VC_PRE, VC_SRCH,
VC_LO and the band's lowest lock point, and each level except VC_LO ends in a 20 mV step into
the matched range. Each level is driven at the period at which the committed fit says the band
locks there. Where the fit's delay at VC_LO is beyond 400 MHz, VC_LO is driven half as long
again, because the fit there comes from line decks driven at 400 MHz past the line's reach and
reads short. VC_PRE is driven at the rate at which the search hands over from the next shorter
band, and in band 4 at 800 MHz. The lowest lock point is the vlo trip, or the level where the
band locks at 400 MHz if that lies higher, with the line 20 ps longer than the period. From each
level the bench reads the delay, the least tap swing and the replica's error over its last two
cycles, and vbp's settling, overshoot and ringing after its step. The operating points at VC_HI
and at the vhi trip give every tail's margin above saturation and the gate capacitance on vbp.
Band 4 then steps down by 20 mV at a time until c4, c2 or c0 stops, which gives the line's
reach. Codes 4 to 7 each run once under the same drive, held at VC_HI and at 0.55 vdd, for the
clamp row, and band 0 starts once from a supply ramp of 200 ns with the input clock still. The
time step is a 30th of the shortest period of a run.

The search_range bench reads the ends of the range that the search accepts, in the dline
bench's deck. Band 0 is held at VC_SRCH for eight cycles, first at the period at which the
committed fit says it locks there, or at 400 MHz where the corner has no fit, and again at
the delay that the first run read. One over the second delay is the lowest rate that the
search locks, since it gives up a band that settles below VC_SRCH. Band 4 is held at VC_PRE
at 800 MHz, and one over its delay is the highest rate, since every search starts from a
release in band 4 at VC_PRE with the line short. The bench runs at the three corners and at
ff, 1.89 V and 125 C, and ``make range_crossings`` runs it at every end of the supply,
temperature and process ranges.

Model
-----

``model/`` is an edge-by-edge model of the loop. Each reference edge it takes the line delay
D(band, vctrl) from fitted tuning curves, pairs the detector's edges as the circuit does at
release, moves vctrl by the pump's up and down charge on the filter capacitance, and reads the
rail monitor and the samplers. s_harm reads c2 at the harmonic sampler's instant, which the
model bench fits from the sampler deck at 800 MHz. ``model.search`` runs the sequencer's rule on it for the
lock time, and ``model.jitter`` weights device noise from ``.noise`` runs by an impulse
sensitivity from charge kicks to estimate the random jitter. The fits in ``model/fits`` are made
by ``python3 -m model.fit`` from the block decks of the model and line_fit benches at each
corner, and the logic bench and the agree bench run against them. The line_fit bench runs the
five line decks and holds their tuning curves to the committed fit within 3 %. Each level of a
line deck is driven at the period at which the committed fit says the band locks there, within
400 to 800 MHz, so the fitted curve is the line's delay in lock. The model bench runs the pump,
rail monitor, filter, timing and jitter decks, takes the line from the committed fit, and holds
the rest of its fit to the committed one. The line decks are most of the model's CPU time, and
apart from the model bench they are not rerun by a planted fault in another block. The agree
bench runs the whole IP on transistors twice from one state, with and without a charge kick on
vctrl, and compares each response, the kicked run less the other, with the model's response to
the same kick over the 16 cycles after it. The line deck holds each vctrl level until the replica bias has settled and reads
the level's last edge, because the bias needs up to about two and a half input cycles to follow
a step (dline bench, schematic). The jitter figure is an estimate, because ngspice devices are
silent in a transient.

The model reads the line's settled delay at the present vctrl. The transistor line answers a
step of vctrl at once through the load gates and again as the replica bias follows it, so the
model misses the overshoot of the first edges after a pump pulse and leaves that lag out of its
loop gain and bandwidth. ``signoff/pending`` lists it under line_lag.

The results of the benches are in the README, each with the run that made it.
