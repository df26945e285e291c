# amaryl-taps

amaryl-taps is the clock IP of a serial-link receive macro on SKY130 (1.8 V ±5 %, −40 to 125 °C).
It is a quadrature delay-locked loop: a four-stage differential delay line is locked to one period
of a 400 to 800 MHz forwarded clock, and each of four receive lanes gets a sampling clock set in 64
steps a period (19.5 ps at 800 MHz).

The delay stage sets the design apart. Each stage is two sections of the delay cell in series.
A section is a PMOS differential pair with symmetric NMOS loads, replica-biased so that its
outputs swing between 0 V and the control voltage, and sized for the most transconductance per
unit of output capacitance. Its load is split into six equal cells, and a three-bit band code
enables two to six of them through one switch a side for each cell. A section has one pole, and
a line of single-pole stages reaches a quarter period a stage only as its swing goes to zero, so
each stage takes two sections of about 45 degrees at lock. The second section is the first at
one and a half times its width, because the tap it drives carries the receiver, interpolator and
wire loads that the middle node does not, and equal poles keep the most swing at lock. Both
poles scale with the cells on and with vctrl, so no resistor sits in the signal path. The replica bias is a half section
whose folded-cascode amplifier drives vbp directly, with the twelve section tails as its
compensation, so vbp follows a step of vctrl within a few input cycles. The amplifier's tail and
its fold current grow with the band, as the current it sets does. Every other block is
plain: a tristate phase detector, a charge pump mirrored from a section's tail current, a kit
MIM capacitor as the loop filter, samplers that watch the taps for harmonic lock, and a
current-mode interpolator and lane buffer for each lane.

```
 ckin ──► RX (d2s) ──► DIV8 ──► clk_logic
   │
   └──► S0 ─t0─► S1 ─t1─► S2 ─t2─► S3 ─t3─► S4 ─t4
        every tap ──► D2S ──► c0..c4 (CMOS), and t1..t4 ──► the four interpolators
        c0 (ref), c4 (fb) ──► PFD ──► PUMP ──► vctrl on MIM ──► RBIAS ──► vbp ──► S0..S4
        c2 at c0 ──► SAMPLER s_sign       c2 at c0 + δ (TDELAY) ──► SAMPLER s_harm
        vctrl ──► RAILMON ──► vlo vhi      vbp ──► pump current
 t1..t4 ──► INTERP[k] ──► LANEBUF[k] ──► lane_clk[k]       (k = 0..3)
```

## Results

The line is that of two-section stages, the second section one and a half times the first, and
the folded-cascode replica bias whose fold current grows with the band. Every other analog block
is that of the first transistor loop, and the fixed delay ahead of the harmonic sampler is four
minimum kit inverters. All figures are schematic or model figures. Every block is simulated from
its hand-written SPICE netlist with junction areas and estimated wire capacitance. The kit's
standard cells in the blocks are simulated from netlists that `make kit` extracts from the
kit's own cell layouts, and nothing of the project's own is drawn yet. A figure outside its
limit is listed in `signoff/pending` with its reason.

The figures hold for the input clock as the benches drive it. Every bench that drives ckp and
ckn, or the line's input, drives them differentially, each side from a source that swings from
0.4 V to 0.8 V with 50 ps edges through 100 Ω. Only these levels were run. No run of the project
covers another common mode or swing, such as that of an LVDS clock.

The figures below come from a whole clean-clone `.ci/run` of 96e16fd on all eight cores with an empty HOME and nothing else running. The loop bench runs its whole settling on transistors at tt
and 800 MHz (schematic). At the other corners and rates it runs the specification's two runs:
settle_cycles and the start error come from the model with the corner's committed fit (model),
and every other loop figure comes from transistor cycles started in lock (schematic), each of
which showed a correction of the right sign. In band 0 at ff_cold and 400 MHz the line started
from an `.ic` on vctrl did not run, and that run started again with vctrl held by a source. In
the loop, agree and interp benches each lane flip-flop is modelled by what its clock pin drives
(`benches/flop_clock_pin.sp`).

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Settling after release at 800 MHz, cycles | at most 200 | 53 (schematic) | 48 (model) | 36 (model) | loop |
| Settling after release at 400 MHz, cycles | at most 200 | 49 (model) | 57 (model) | 36 (model) | loop |
| Start error at 800 MHz, line short, ps | at least 150 | 512.4 (schematic) | 143.9 (model) | 668.7 (model) | loop |
| Start error at 400 MHz, line short, ps | at least 150 | 1171 (model) | 461 (model) | 1552 (model) | loop |
| Band set in the loop deck at 800 / 400 MHz | | 4 / 0 | 4 / 0 | 3 / 0 | loop |
| Static phase error at 800 MHz (taps), ps | ±60 | 5.8 | −11.4 | 11.1 | loop |
| Static phase error at 400 MHz (taps), ps | | −5.3 | −14.7 | 11.7 | loop |
| Phase error at the detector inputs, 800 MHz, ps | | 9.9 | −8.4 | 14.1 | loop |
| Worst in-loop spacing error at 800 MHz, ps | | 2.3 | −4.3 | 3.8 | loop |
| Lane duty cycle at 800 MHz, % | 47 to 53 | 48.9 to 49.9 | 49.1 to 50.3 | 49.2 to 50.2 | loop |
| Worst lane phase error against code × T/64 at 800 / 400 MHz, LSB | ±0.5 (aim) | 0.62 / 0.42 | 1.02 / 0.39 | 0.45 / 0.23 | loop |
| Least tap swing in lock at 800 / 400 MHz, of 2·vctrl | | 0.94 / 0.91 | 0.87 / 0.83 | 0.98 / 0.96 | loop |
| Supply power at 800 MHz, four lanes, mW | at most 20 | 12.3 | 13.9 | 12.6 | loop |
| Divider ratio at 800 / 400 MHz | 7.99 to 8.01 | 8.000 / 8.000 | 8.000 / 8.001 | 8.000 / 8.001 | loop |
| Harmonic sampler reading lock, last 16 cycles, 800 and 400 MHz | 1 | 1 | 1 | 1 | loop |
| vctrl in lock at 800 / 400 MHz, V | | 0.919 / 0.930 | 1.045 / 1.028 | 0.884 / 0.870 | loop |
| Lowest rate the search locks, band 0 at VC_SRCH, MHz | at most 400 | 219 | 132 | 357 | search_range |
| Highest rate the search locks, band 4 at VC_PRE, MHz | at least 800 | 1351 | 915 | 1961 | search_range |
| Rate of band 0 at VC_LO (row range_low), MHz | at most 400 | 185 | 128 | 293 | dline |
| Rate of band 4 at VC_HI (row range_high), MHz | at least 800 | 1493 | 1003 | 2167 | dline |
| Least overlap of adjacent bands, % | at least 10 | 93.8 | 92.9 | 90.9 | dline |
| Invalid codes against code 4, ps | at most 2 | 0.290 | 0.044 | 0.094 | dline |
| D(band 4, VC_PRE), ps | target 1100 | 740 | 1093 | 510 | dline |
| Interpolator DNL at 800 / 400 MHz, LSB | ±0.6 | 0.42 / 0.54 | 0.90 / 0.37 | 0.36 / 0.84 | interp |
| Lane duty cycle over the 64 codes at 800 / 400 MHz, % | 47 to 53 at 800 MHz | 48.9 to 50.0 / 49.2 to 49.9 | 49.3 to 50.5 / 49.5 to 50.2 | 49.1 to 50.2 / 49.4 to 50.0 | interp |
| Interpolator monotonic at 800 and 400 MHz | 1 | 1 | 1 | 1 | interp |
| Lane duty at 800 MHz under 50 fixed mismatch seeds, vctrl held, % | 47 to 53 in every sample | 31.1 to 60.0, 41 samples outside | 24.6 to 63.2, 46 samples outside | not run | lanes |
| Samples in which every lane rises once in every cycle | 50 of 50 | 50 of 50 | 50 of 50 | not run | lanes |

The loop deck sets its band by rate and supply alone. The search's rule,
`model.search.search_rule` run on the committed fits of this tree (model), selects band 4 at
800 MHz at every corner, and at 400 MHz band 2 at tt, band 4 at ss_hot and band 0 at ff_cold,
so the loop figures at 400 MHz at tt and ss_hot and at 800 MHz at ff_cold come from a band that
the search does not select there.

The search_range bench holds band 0 at VC_SRCH, driven at the rate at which it locks there,
and band 4 at VC_PRE at 800 MHz, so its two rows give the range that the search accepts. At ff,
1.89 V and 125 °C it reads 368 and 1375 MHz. The dline bench's rows range_low and range_high read
band 0 at VC_LO and band 4 at VC_HI, outside the levels at which the search accepts a lock.

The lanes bench runs `dll_top` at 800 MHz with the pump off and vctrl held at the committed
fit's lock level in band 4, under 50 fixed mismatch seeds at tt and ss_hot, and reads each lane
over five cycles after three (schematic). Five lane buffers tried against its duty row are
recorded in Design failures, Lane buffer under mismatch, and none was kept.

The lane phase errors are those of lanes at codes 8, 24, 40 and 56 with the lanes' common latency
taken out. The interp bench trims band 4 at 800 MHz and band 1 at 400 MHz, not the band that the
search selects at 400 MHz. The dline bench reads each band at levels held long enough for the
line to settle, each at the rate at which the committed fit says the band locks there, so its
band ends are levels at which the line holds lock.

The replica bias and the line's share of the power come from the dline bench of the same run
(schematic). The bench holds vctrl at VC_HI, VC_PRE, VC_SRCH, VC_LO and the band's lowest lock
point in each band, with the line clocked and loaded as in the IP, and ends each of these levels
except VC_LO in a 20 mV step. Settling is the input cycles until vbp's mean over one period stays within 2 % of
its move after the step, and the replica's error is its high level less vctrl at the end of
each held level. The tail margin is the least drain-source voltage of a section tail above its
saturation voltage at the operating point at VC_HI, with one side of every pair conducting, and
the hand-over margin is D(b + 1, VC_SRCH) less 50 ps less D(b, VC_PRE). The swing at lock is
the least tap swing, over twice vctrl, at each band's lowest lock point with the line about
20 ps longer than the period. The reach is D/T at the lowest 20 mV step below band 4's lowest
lock point at which c4, c2 and c0 still toggle, and the start swing is the least tap swing
after band 0 starts from a supply ramp of 200 ns.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| vbp settling after a 20 mV step, worst, cycles | at most 4 | 2.24 | 2.63 | 2.08 | dline |
| vbp overshoot, worst over every step, % | at most 10 | 0.08 | 0.82 | 0.02 | dline |
| Steps after which vbp rings | 0 | 0 | 0 | 0 | dline |
| Replica high level against vctrl, worst, mV | at most 5 | 1.69 | 3.36 | 2.64 | dline |
| Tail margin above saturation at VC_HI, least, V | at least 0.1 | 0.025 | 0.066 | −0.027 | dline |
| Tail margin above saturation at the vhi trip, least, V | | −0.071 | −0.013 | −0.152 | dline |
| Hand-over margin, least over the four hand-overs, ps | at least 0 | 1148 | 1799 | 693 | dline |
| Tap swing at the lowest lock points, least, of 2·vctrl | at least 0.8 | 0.900 | 0.823 | 0.944 | dline |
| Reach in band 4, D/T | at least 1.1 | 1.16 | 1.53 | 1.43 | dline |
| Tap swing after a supply ramp in band 0, least, of 2·vctrl | at least 0.8 | 1.015 | 0.956 | 1.035 | dline |
| Gate capacitance on vbp in band 4, pF | | 3.90 | 3.57 | 4.18 | dline |
| Replica bias supply at VC_PRE in band 4, 800 MHz, mW | budget 1.5 (est.) | 1.50 | 1.00 | 2.24 | dline |
| Line supply at VC_PRE in band 4, 800 MHz, mW | | 19.7 | 11.2 | 33.8 | dline |
| Line and replica bias supply in lock at 800 MHz, mW | | 6.89 and 1.08 | 8.53 and 0.91 | 6.59 and 1.16 | loop |

The tail margin falls band by band to its least in band 4, where the conducting pair device
drops most, and it is under 0.1 V in bands 3 and 4 at tt, in band 4 at ss_hot and in bands 2 to
4 at ff_cold. The least of each corner is the replica's tail. The line's supply at VC_PRE in band
4 is the top of its range at the corner, and in lock at 800 MHz the line draws 6.6 to 8.5 mW.

The figures below come from the same run (schematic, and model for the model and agree benches).
The model bench fits the pump, rail monitor, filter, detector reset and the harmonic sampler's
instant to block decks of its own at the corner and takes the line's tuning curves from the
committed fit, which the line_fit bench holds to the run's own line decks. The agree bench runs
the committed fit of the corner.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Pump mismatch, worst over every band and the matched range, % | at most 3 | 0.44 | 0.18 | 1.08 | pump |
| vlo / vsrch / vhi trip, fraction of vdd | | 0.3720 / 0.4496 / 0.7310 | 0.3728 / 0.4501 / 0.7316 | 0.3716 / 0.4495 / 0.7308 | railmon |
| vsrch trip above the vlo trip, mV | at least 80 | 139.8 | 132.1 | 147.2 | railmon |
| Flag readings against vctrl, errors | 0 | 0 | 0 | 0 | railmon |
| Lock time, worst from 400 to 800 MHz, µs | at most 10 | 1.54 (at 400 MHz) | 1.12 (at 400 MHz) | 1.86 (at 400 MHz) | model |
| Closed-loop bandwidth over f_in, worst | at most 0.05 | 0.034 | 0.020 | 0.040 | model |
| Loop gain g over the lock points the search selects | 0.04 to 0.25 (target) | 0.104 to 0.190 | 0.081 to 0.118 | 0.147 to 0.220 | model |
| Random jitter added, 100 kHz to 100 MHz, ps rms (estimate) | at most 5 | 2.39 | 3.99 | 2.29 | model |
| Step response, model against transistors, % | at most 20 | 29.2 | 29.6 | 61.1 | agree |
| s_sign reads 0 with the line short of T | 1 | 1 | 1 | 1 | harmonic |
| s_harm reads 1 with the line at 2T | 1 | 0 | 0 | 0 | harmonic |
| Harmonic sampler's instant after t0 at 800 MHz, −40 / 125 °C, ps | | 263 to 293 / 244 to 273 | 361 to 410 / 341 to 371 | 205 to 234 / 224 to 234 | sampler |
| Least time from that instant to an edge of c2, in true lock or at 2T, −40 / 125 °C, ps | at least 150 | 263 / 244 | 215 / 254 | 205 / 224 | sampler |
| s_harm reads lock with t2 rising half a period after t0, −40 / 125 °C | 1 | 1 / 1 | 1 / 1 | 1 / 1 | sampler |

The sampler bench reads the harmonic sampler's instant at each corner's process and supply at
−40 and 125 °C, as t2's rising and falling crossings see it (reference manual, Operation).
The agree bench's worst edge is the first after the kick at every corner, where the transistor
line moved 26.1, 19.4 and 15.6 ps against the model's 37.8, 31.3 and 40.0 ps, because the model's
line follows vctrl at once. The logic bench runs the RTL in Icarus against the committed model
fits of the three corners: 81 cases, 2 of them listed misses that come from the fits and not
from the RTL, and an input below every band reports FAIL_LOW at every corner. At ss_hot band 4
locks every rate from 400 to 800 MHz, and at tt a lock at VC_SRCH at 1.71 V lies below 400 MHz,
so the cases that need a lower band or such a lock run there with a slower input, from 250 to
378 MHz. Three slips of
the RTL, kept as patches in `tests/slips`, are each caught by the bench. The reset bench finds no
unknown output.

`make mismatch` ran the loop at tt and 800 MHz with its whole settling on transistors under five
fixed mismatch seeds, outside CI, on b1492b6, whose circuits this tree keeps apart from the
ladder's vlo and vsrch taps, whose flags no logic reads in those runs (schematic,
`doc/mismatch_loop.txt`). Every sample
settled, in 44 to 60 cycles. The static phase error at the taps read −65.4 to 46.1 ps, outside
the ±60 ps limit in one sample, while the detector inputs read −24.4 to 9.3 ps, so the c0 and c4
receivers carry most of it. In-loop spacing errors reached −19.8 ps and lane phase errors 0.87 to
3.92 LSB. `signoff/pending` lists these under d2s_matching and lane_phase.

`make crossings` ran the dline, interp, loop (800 MHz), pump, railmon and harmonic benches at the
crossings of the ranges on b1492b6, whose circuits this tree keeps apart from the ladder's vlo
and vsrch taps, outside CI (schematic, `doc/crossings.txt`). At ss and
−40 °C the pump's currents at VC_LO differ by 5.3 % in band 0, and the loop, which found its
operating point there and settled in 46 cycles, gave a lane duty of 46.6 to 48.6 % and a lane
phase error of 1.22 LSB, with the harmonic sampler reading lock. At tt with the passives high the
loop found no operating point. ngspice's gmin and source stepping failed, and its transient
operating point had run 16 CPU minutes without an end when the run was stopped. A scratch
operating point of the same deck converged with the band decoder's gates from the kit's plain
netlists and failed with them extracted. The dline and interp runs fail at every crossing,
because these benches take their rates and trims from a committed fit and no crossing has one.
ff at 125 °C and 1.71 V and tt with the passives low met the rows of every bench that ran, apart
from the harmonic row that no corner meets. `signoff/pending` lists these under crossings.

`make sampler_crossings` ran the sampler bench at the twelve ends of the supply, temperature and
process ranges and at four corners with the passives at the other end, at 400 and 800 MHz,
outside CI, on b1492b6, whose sampler bench and the circuits in it this tree keeps (schematic,
`doc/sampler_crossings.txt`). The harmonic sampler's
instant lay 205 to 410 ps after t0 at 800 MHz and 214 to 429 ps at 400 MHz, at least 205 ps
from an edge of c2 in true lock and with the line at two periods, and s_harm read lock and a
harmonic where it should at all 32 points.

`make range_crossings` ran the search_range bench at the same sixteen corners, outside CI, on a
tree whose search_range bench and circuits are those of 4fe7062 (schematic,
`doc/range_crossings.txt`). The lowest rate that the search locks lay between 66.6
and 370.4 MHz, highest at ff, 1.89 V and 125 °C, and the highest between 914.8 and 1964.8 MHz,
lowest at ss, 1.71 V and 125 °C, so the search locks from 400 to 800 MHz at every one. At 1.71 V
and −40 °C band 0 carried no edge at VC_SRCH at 400 or 200 MHz, and was read driven at 8.8 ns
with tt transistors and 15.3 ns with ss.

The plots in `doc/plots` are drawn from the clean-clone run of 4fe7062, whose figures the run of
96e16fd repeats. `tuning_curves.png` (`make plots`) is the line_fit bench's curves at tt with
the dline bench's held levels marked on them (schematic), `lock_transient.png` (`make plots`) the loop bench's whole settling at tt and
800 MHz (schematic), and `jitter_by_source.png` (`python3 -m model.plot_jitter` on the model
bench's run at tt) the model's estimate of random jitter by source.

### CPU time

Each bench run prints its whole CPU time (`cpu_s`), and `make test` lists every ngspice run's
CPU time against its allocation in `benches/bench_allocation.csv`, marking a run over its
allocation or over 600 s, and fails on a run that gives none. The allocations are written by
`python3 benches/bench_times.py --allocate` from each run's whole `cpu_s` in the clean-clone run
of 4fe7062, each cut by one share (0.292) so that all runs fit 6,000 s.

The clean-clone run of 96e16fd took 73 minutes on all eight cores with an empty HOME and nothing
else running: 341 tests in 1 minute, the spec check in 59 minutes (40 of 53 items passed, every
failing item on `signoff/pending`) and the faults, 3 of 3 caught, in 12 minutes. It ended
SIGNOFF OPEN. Every figure its benches printed, apart from `cpu_s`, equals that of the runs of
d5ef7e3 and 4fe7062 in all 145 runs. The bench runs' `cpu_s` summed to 23,691 s (20,789 s in the
run of d5ef7e3 and 20,480 s in that of 4fe7062 on the same benches), over the 6,000 s that lets
CI fit two cores of the slower machines, and `signoff/pending` lists it under ci_time. The sum
cannot be set against the 8,866 s of the run of bc92a4a. Benches whose decks and circuits did not
change took more CPU in this run as well, the harmonic bench 341 s against 104 s and the lanes
bench 3,875 s against 1,609 s, so the machine gave each run less speed while many ran at once.
The search_range bench's runs took 798 s, and 429 s in signoff sim runs with few runs beside
them. Nine runs were over 600 s: the six interp runs (714 to 959 s), the loop at ff_cold and
400 MHz (764 s), line_fit at ff_cold (669 s) and the dline bench's band 4 at ff_cold (604 s). The
reference run, the loop at tt and 800 MHz with its whole settling on transistors, took 550 s. No
two-core run of this tree was made.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, 800 MHz | 550 s (whole settling) | 196 s | 388 s |
| loop, 400 MHz | 220 s | 146 s | 764 s (two starts) |
| interp, 800 / 400 MHz | 789 / 794 s | 714 / 785 s | 959 / 844 s |
| dline, ten ngspice runs | 2,094 s | 1,929 s | 3,126 s |
| search_range | 133 s | 233 s (three runs of band 0) | 286 s, and 146 s at 125 °C |
| line_fit | 536 s | 482 s | 669 s |
| model | 266 s | 311 s | 396 s |
| agree | 182 s | 181 s | 295 s |
| harmonic | 77 s | 69 s | 196 s |
| sampler, −40 / 125 °C | 19 / 21 s | 22 / 21 s | 33 / 25 s |
| pump, railmon | 285, 8 s | 295, 8 s | 316, 8 s |
| lanes, 50 samples | 2,097 s | 1,779 s | not run |

## Commands

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at tt and 800 MHz through its settling and prints its figures |
| `make test` | runs the Python tests, then `signoff run signoff/dll.toml` whole, printing the pending list and each bench run's CPU time against its allocation |
| `make fits` | runs the model and line_fit benches at the three corners and writes the committed fits in `model/fits` |
| `make mismatch` | runs the loop at tt and 800 MHz under five fixed mismatch seeds, into `doc/mismatch_loop.txt` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, into `doc/crossings.txt` |
| `make sampler_crossings` | runs the sampler bench at every end of the ranges at 400 and 800 MHz, into `doc/sampler_crossings.txt` |
| `make range_crossings` | runs the search_range bench at every end of the ranges, into `doc/range_crossings.txt` |
| `make kit` | extracts the kit's cells that the blocks use from their layouts into `build/extracted`, which every simulation target does first |
| `make plots` | redraws the plots in `doc/plots` from the last whole run |

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45 and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
`signoff/pending`, which lists each row, cell and fault that is not met or not built yet.
`.ci/run` installs make, Icarus and patch where the machine lacks them and the Python packages
in `requirements.txt` (cocotb among them), and runs `make test`.

## Tree

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the levels `dll_line`, `dll_core` and `dll_top` |
| `benches/` | ngspice decks and their measurement scripts, the model's and the loop's bench scripts, and the CPU allocation of every run |
| `model/` | the edge-by-edge loop model, its fitting code and the committed fits |
| `rtl/` | the SystemVerilog logic: sequencer, lock monitor, lane code steppers and registers |
| `tb/` | the cocotb logic bench, the Icarus reset bench and a Yosys check of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | reference manual, design review table, failure notes and plots |
| `tests/` | tests of the measurement code, the model and the logic, the planted faults, and the slips that the logic bench must catch |
