# amaryl-taps

amaryl-taps is the clock IP of a serial-link receive macro on SKY130 (1.8 V ±5 %, −40 to 125 °C).
It is a quadrature delay-locked loop: a four-stage differential delay line is locked to one period
of a 400 to 800 MHz forwarded clock, and each of four receive lanes gets a sampling clock set in 64
steps a period (19.5 ps at 800 MHz).

The delay stage sets the design apart. It is a PMOS differential pair with symmetric NMOS loads,
replica-biased so that its outputs swing between 0 V and the control voltage, and sized for the
most transconductance per unit of output capacitance. Its load is split into six equal cells, and
a three-bit band code enables two to six of them. Every other block is plain: a tristate phase
detector, a charge pump mirrored from the stage tail current, a kit MIM capacitor as the loop
filter, samplers that watch the taps for harmonic lock, and a current-mode interpolator and
lane buffer for each lane.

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

The analog circuits are those of the first transistor loop, with a third comparator added to
the rail monitor for the search threshold VC_SRCH. All figures are schematic or model figures:
every block is simulated from its hand-written SPICE netlist with junction areas and estimated
wire capacitance, and nothing is extracted yet. A figure outside its limit is listed in
`signoff/pending` with its reason.

The figures below come from one whole clean-clone `.ci/run` of this tree on all eight cores
(with an empty HOME, and another bench run sharing the machine for its first 20 minutes). The
loop bench runs its whole settling on transistors at tt and 800 MHz (schematic). At the other
corners and rates it runs the specification's two runs: settle_cycles and the start error come
from the model with the corner's committed fit (model), and every other loop figure comes from
transistor cycles started in lock (schematic). In the loop, agree and interp benches each lane
flip-flop is modelled by what its clock pin drives (`benches/flop_clock_pin.sp`).

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Settling after release at 800 MHz, cycles | at most 200 | 105 (schematic) | 146 (model) | 66 (model) | loop |
| Settling after release at 400 MHz, cycles | at most 200 | not given | 135 (model) | not given | loop |
| Start error at 800 MHz, line short, ps | at least 150 | 227 (schematic) | −89.6 (model) | 428 (model) | loop |
| Start error at 400 MHz, line short, ps | at least 150 | 784 (model) | 246 (model) | 1191 (model) | loop |
| Static phase error at 800 MHz (taps), ps | ±60 | 7.2 | 24.1 | −33.7 | loop |
| Phase error at the detector inputs, 800 MHz, ps | | 7.6 | 0.8 | −27.8 | loop |
| Worst in-loop spacing error at 800 MHz, ps | | 2.4 | 17.6 | −11.9 | loop |
| Lane duty cycle at 800 MHz, % | 47 to 53 | 49.1 to 49.9 | 49.7 to 50.2 | 49.7 to 51.4 | loop |
| Worst lane phase error against code × T/64 at 800 / 400 MHz, LSB | ±0.5 (aim) | 0.65 / 0.38 | 0.80 / 0.33 | 0.80 / 1.64 | loop |
| Supply power at 800 MHz, four lanes, mW | at most 20 | 7.0 | 9.3 | 6.2 | loop |
| Divider ratio at 800 / 400 MHz | 7.99 to 8.01 | 8.000 / 7.999 | 8.000 / 8.000 | 8.001 / 8.000 | loop |
| Harmonic sampler reading lock, last 16 cycles | 1 | 1 | 1 | 1 | loop |
| vctrl in lock at 800 MHz, V | | 0.954 | 1.213 | 0.862 | loop |
| Lowest input frequency of band 0, MHz | at most 400 | 378 | 322 | 431 | dline |
| Highest input frequency of band 4, MHz | at least 800 | 1014 | 779 | 1322 | dline |
| Least overlap of adjacent bands, % | at least 10 | 20.3 | 27.6 | 31.3 | dline |
| Invalid codes against code 4, ps | at most 2 | 0.003 | 0.013 | 0.0002 | dline |
| D(band 4, VC_PRE), ps | target 1100 | 1024 | 1319 | 781 | dline |
| Interpolator DNL at 800 / 400 MHz, LSB | ±0.6 | 0.59 / 0.53 | 4.33 / 0.69 | 0.50 / 1.12 | interp |
| Lane duty cycle over the 64 codes at 800 / 400 MHz, % | 47 to 53 at 800 MHz | 49.1 to 50.0 / 46.8 to 50.0 | 49.6 to 50.8 / 49.6 to 50.2 | 49.3 to 50.1 / 49.4 to 49.9 | interp |
| Interpolator monotonic at 800 and 400 MHz | 1 | 1 | 1 | 1 | interp |

The lane phase errors are those of lanes at codes 8, 24, 40 and 56 with the lanes' common latency
taken out. At ff_cold and 400 MHz the transistor line in band 0 reaches one period at the
detector only at 0.773 V, below the vlo trip, and started there it drops edges. That run starts
at the level where the line still runs, about 250 ps short of lock, so its divider, samplers and
lane phase are read out of lock, and the bench gives no settle_cycles there.
At tt and 400 MHz the run started in lock does not close on lock, with the line 12.7 ps short
at the taps in its first cycle and 14.1 ps in its last, so it shows no correction of the right sign and the
bench gives no settle_cycles there either. The cause is not analysed yet.

At ss_hot the last stages drop edges below about 0.47 to 0.49 of vdd in bands 0 to 2, and the
longest delays of those bands, and with them the lowest frequency and the overlaps, come from
points in that region. Started from a set state (Design failures, Replica bias slow to follow
vctrl), the dline bench at ss_hot read the longest delay of band 2 74 ps longer than before,
and the least overlap there moved from 13.5 to 27.6 %, while tt and ff_cold moved by under
0.01 %.

The figures below come from the same clean-clone run (schematic, and model for the model and
agree benches). The model bench fits the pump, rail monitor, filter and detector timing to block
decks of its own at the corner and takes the line's tuning curves from the committed fit, which
the line_fit bench holds to the run's own line decks. The agree bench runs the committed fit of
the corner.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Pump mismatch, worst over every band and the matched range, % | at most 3 | 0.32 | 0.53 | 0.75 | pump |
| vlo / vsrch / vhi trip, fraction of vdd | | 0.412 / 0.499 / 0.731 | 0.413 / 0.500 / 0.731 | 0.412 / 0.499 / 0.731 | railmon |
| vsrch trip above the vlo trip, mV | at least 80 | 157.6 | 149.0 | 165.9 | railmon |
| Flag readings against vctrl, errors | 0 | 0 | 0 | 0 | railmon |
| Lock time, worst from 400 to 800 MHz, µs | at most 10 | 2.0 (at 472 MHz) | search fails at 560 MHz | search fails at 400 MHz | model |
| Closed-loop bandwidth over f_in, worst | at most 0.05 | 0.0077 | 0.0050 | 0.0129 | model |
| Loop gain g over the lock points the search selects | 0.04 to 0.25 (target) | 0.020 to 0.047 | 0.0012 to 0.031 | 0.047 to 0.078 | model |
| Random jitter added, 100 kHz to 100 MHz, ps rms (estimate) | at most 5 | 1.12 | 0.96 (at 750 MHz) | 0.75 | model |
| Step response, model against transistors, % | at most 20 | 33.0 | 83.1 | 12.4 | agree |
| s_sign reads 0 with the line short of T | 1 | 1 | 0 | 1 | harmonic |
| s_harm reads 1 with the line at 2T | 1 | 0 | 0 | 0 | harmonic |

The model's search now applies the sequencer's whole rule, so at ss_hot it also selects lock
points at the flat top of a band's curve, where g falls to 0.0012.

The plots in `doc/plots` come from the two-core clean-clone run of the earlier tree, whose dline figures at tt and whole settling at tt and 800 MHz this tree's run repeated to 0.1 ps, drawn by `make plots` and
`python3 -m model.plot_jitter`. `tuning_curves.png` is the dline bench at tt (schematic),
`lock_transient.png` the loop bench's whole settling at tt and 800 MHz (schematic), and
`jitter_by_source.png` the model bench's jitter estimate at tt and 800 MHz in band 4 (model,
weighting the noise of schematic block decks).

The logic bench runs the RTL in Icarus against the committed model fits of the three corners:
81 cases, 6 of them listed misses that follow from the fitted line at ss_hot and ff_cold, and an
input below every band reports FAIL_LOW at every corner. Three slips of the RTL, kept as patches
in `tests/slips`, are each caught by the bench. The reset bench finds no unknown output.

Below about 0.47 vdd the tuning curves of bands 3 and 4 turn over at 800 MHz, because the line
runs out of phase there. A loop that reaches that region runs away towards the rail, which the
rail monitor flags only 50 mV below VC_LO.

A redesign of the line, pump, receiver and interpolator for every corner was tried and dropped,
because in the closed loop it missed rows that these circuits meet. `doc/failures.rst` records it
under Corner trial.

### CPU time

Each bench run prints its whole CPU time (`cpu_s`), and `make test` lists every ngspice run's
analysis time against its allocation in `benches/bench_allocation.csv` and fails on a run that
gives none. The allocations come from a cost per delay-cell section and simulated cycle measured
in an earlier tree's clean-clone run, and they sum to 5,982 s.

This tree was run whole once, in a clean clone on all eight cores, with another bench run
sharing the machine for its first 20 minutes. It took 72 minutes: 293 tests in 3 minutes, the
spec check in 60 minutes (20 of 36 items passed) and the faults, 3 of 3 caught, in 9 minutes.
Its bench CPU summed to 21,257 s and the reference loop took 672 s, both raised by the shared
machine, so they are not comparable with the two-core runs below. No two-core run of this tree
was made.

The table gives the `cpu_s` of a whole clean-clone `.ci/run` of an earlier tree on two cores
(`taskset -c 0,1 bash .ci/run` with an empty HOME and nothing else running). The run took
135 minutes against the 120 allowed: 265 tests in 3 minutes, the spec check in 118 minutes with
13,587 s of bench CPU (the runs' `cpu_s` summed), and the faults, 3 of 3 caught, in 15 minutes.
It ended SIGNOFF OPEN with 20 of 36 spec items passed and every failing item on
`signoff/pending`. Machines of this kind differ in speed, so the loop at tt and
800 MHz serves as the reference run: it took 567 s in this run, and 559 s run alone on the same
machine with `make loop`. The figures of the results tables are those of this tree's
eight-core run.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, 800 MHz | 567 s (whole settling, 170 cycles) | 168 s | 301 s |
| loop, 400 MHz | 248 s | 202 s | 455 s |
| interp, 800 / 400 MHz | 813 / 916 s | 577 / 691 s | 699 / 658 s |
| dline | 1075 s | 962 s | 2463 s |
| line_fit | 351 s | 315 s | 409 s |
| model | 177 s | 196 s | 244 s |
| agree | 197 s | 180 s | 378 s |
| harmonic | 42 s | 37 s | 104 s |
| pump, railmon | 24, 10 s | 23, 10 s | 36, 10 s |

The logic bench took 48 s. Eight runs are over 600 s, the dline runs and five of the six interp
runs. The line benches wait for the replica bias, which takes tens of nanoseconds to follow
vctrl at the bottom of the range: the dline bench reads the bottom of each band on a 54-cycle
ramp, the line decks hold each level until the bias has settled, and each interp trial runs 16
cycles after its approach. The interp sweep of 64 three-cycle slots is most of each interp run
(`doc/failures.rst`, Bench time). `signoff/pending` lists the two-core time under ci_time.

In that run the list that `make test` prints counted the model bench's noise analyses several
times over (336 s at ss_hot against the run's `cpu_s` of 196 s), because they share one reset
and ngspice's analysis time runs on across them. The noise deck now prints its time once, at
the end. That change came after the run and alters no analysis.

A second clean-clone run on two cores of that earlier tree, in which the circuits and the analyses are those
of the first run and only the replica step bench (`benches/replica_step.sp`, not in the
configuration yet) and documents were added, reproduced every figure of the results tables
exactly. It took 150 minutes: 293 tests in 3 minutes, the spec check in 131 minutes with
15,218 s of bench CPU (the runs' `cpu_s` summed), and the faults, 3 of 3 caught, in 15 minutes.
The reference loop at tt and 800 MHz took 580 s in it. Most runs took longer than in the first,
up to 1.5 times for the model bench, and the line_fit runs about a tenth less.

## Commands

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at tt and 800 MHz through its settling and prints its figures |
| `make test` | runs the Python tests, then `signoff run signoff/dll.toml` whole, printing the pending list and each bench run's CPU time against its allocation |
| `make fits` | runs the model and line_fit benches at the three corners and writes the committed fits in `model/fits` |
| `make mismatch` | runs the loop at tt and 800 MHz under five fixed mismatch seeds, into `doc/mismatch_loop.txt` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, into `doc/crossings.txt` |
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
