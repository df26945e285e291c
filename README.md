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

The figures of the loop, dline and interp benches come from one whole clean-clone `.ci/run` of
this tree (schematic), in which each flip-flop on a lane is modelled by what its clock pin drives.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Settling after release at 800 MHz, cycles | at most 200 | 109 | 89 | over 207 | loop |
| Settling after release at 400 MHz, cycles | at most 200 | over 207 | 176 | over 207 | loop |
| Start error at 800 MHz, line short, ps | at least 150 | 227 | −66 | 448 | loop |
| Start error at 400 MHz, line short, ps | at least 150 | 802 | 274 | 1205 | loop |
| Static phase error at 800 MHz (taps), ps | ±60 | 7.8 | 25.8 | −17.0 | loop |
| Phase error at the detector inputs, 800 MHz, ps | | 8.1 | 2.8 | −4.9 | loop |
| Worst in-loop spacing error at 800 MHz, ps | | 2.6 | 18.0 | −16.2 | loop |
| Lane duty cycle at 800 MHz, % | 47 to 53 | 49.1 to 49.9 | 49.7 to 50.2 | 49.9 to 56.5 | loop |
| Worst lane phase error against code × T/64 at 800 / 400 MHz, LSB | ±0.5 (aim) | 0.65 / 0.26 | 0.81 / 0.34 | 0.93 / 0.92 | loop |
| Supply power at 800 MHz, four lanes, mW | at most 20 | 7.0 | 9.3 | 5.3 | loop |
| Divider ratio | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | loop |
| Harmonic sampler reading lock, last 16 cycles | 1 | 1 | 1 | 1 | loop |
| vctrl in lock at 800 MHz, V | | 0.953 | 1.210 | 0.810 | loop |
| Lowest input frequency of band 0, MHz | at most 400 | 377 | 317 | 431 | dline |
| Highest input frequency of band 4, MHz | at least 800 | 1012 | 777 | 1319 | dline |
| Least overlap of adjacent bands, % | at least 10 | 20.9 | 15.4 | 31.1 | dline |
| Invalid codes against code 4, ps | at most 2 | 0.003 | 0.013 | 0.001 | dline |
| D(band 4, VC_PRE), ps | target 1100 | 1027 | 1328 | 783 | dline |
| Interpolator DNL at 800 / 400 MHz, LSB | ±0.6 | 0.59 / 0.52 | 4.32 / 0.68 | 0.50 / 1.12 | interp |
| Lane duty cycle over the 64 codes at 800 / 400 MHz, % | 47 to 53 at 800 MHz | 49.1 to 50.0 / 46.9 to 50.0 | 49.6 to 50.8 / 49.6 to 50.2 | 49.3 to 50.1 / 49.4 to 49.9 | interp |
| Interpolator monotonic at 800 and 400 MHz | 1 | 1 | 1 | 1 | interp |

The lane phase errors are those of lanes at codes 8, 24, 40 and 56 with the lanes' common latency
taken out. The loops at ff_cold and at 400 MHz at tt have not settled when they are read.

At ss_hot the last stages drop edges below about 0.47 to 0.49 of vdd in bands 0 to 2, and the
longest delays of those bands, and with them the lowest frequency and the overlaps, come from
points in that region. A change of the dline ramp moved them by up to 150 ps there (overlap
50.7 % before the ramp was shortened, 15.4 % after), while tt and ff_cold moved by under 0.5 ps.

The figures below come from `signoff sim signoff/dll.toml BENCH` runs of this tree at each
corner (schematic, and model for the model and agree benches). The model bench fits the model to
block decks of its own at the corner, and the agree bench runs the committed fit of the corner.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Pump mismatch, worst over every band and the matched range, % | at most 3 | 0.32 | 0.53 | 0.75 | pump |
| vlo / vsrch / vhi trip, fraction of vdd | | 0.412 / 0.499 / 0.731 | 0.413 / 0.500 / 0.731 | 0.412 / 0.499 / 0.731 | railmon |
| vsrch trip above the vlo trip, mV | at least 80 | 157.6 | 149.0 | 165.9 | railmon |
| Flag readings against vctrl, errors | 0 | 0 | 0 | 0 | railmon |
| Lock time, worst from 400 to 800 MHz, µs | at most 10 | 2.0 (at 472 MHz) | search fails at 560 MHz | search fails at 400 MHz | model |
| Closed-loop bandwidth over f_in, worst | at most 0.05 | 0.0077 | 0.0050 | 0.0129 | model |
| Loop gain g over the lock points the search selects | 0.04 to 0.25 (target) | 0.020 to 0.047 | 0.0024 to 0.031 | 0.047 to 0.078 | model |
| Random jitter added, 100 kHz to 100 MHz, ps rms (estimate) | at most 5 | 1.12 | 0.96 (at 750 MHz) | 0.73 | model |
| Step response, model against transistors, % | at most 20 | 27.9 | 110 | 96.9 | agree |
| s_sign reads 0 with the line short of T | 1 | 1 | 0 | 1 | harmonic |
| s_harm reads 1 with the line at 2T | 1 | 0 | 0 | 0 | harmonic |

The plot `doc/plots/jitter_by_source.png` shows the jitter estimate by source from the model
bench at tt and 800 MHz in band 4 (`signoff sim signoff/dll.toml model --corner tt`, model fitted
to schematic block decks). The tuning-curve and lock-transient plots come from the first loop's
whole run.

The logic bench runs the RTL in Icarus against the committed model fits of the three corners:
54 cases, 4 of them listed misses that follow from the fitted line at ss_hot and ff_cold, and an
input below every band reports FAIL_LOW at every corner (`signoff sim signoff/dll.toml logic`). The reset bench finds no unknown output.

Below about 0.47 vdd the tuning curves of bands 3 and 4 turn over at 800 MHz, because the line
runs out of phase there. A loop that reaches that region runs away towards the rail, which the
rail monitor flags only 50 mV below VC_LO.

A redesign of the line, pump, receiver and interpolator for every corner was tried and dropped,
because in the closed loop it missed rows that these circuits meet. `doc/failures.rst` records it
under Corner trial.

### CPU time

Each bench run prints its whole CPU time (`cpu_s`), summed over all its analyses, and `make test`
lists them all and fails on a run that gives none. The table gives the times of the whole
clean-clone `.ci/run` named above, where up to eight runs shared the eight cores. That run took
59 minutes, of which the bench runs took 15389 s of CPU and 45 minutes of wall time, and the
faults 11 minutes.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, 800 MHz, 240 cycles after release | 649 s | 606 s | 1217 s |
| loop, 400 MHz, 240 cycles after release | 923 s | 742 s | 1927 s |
| interp, 800 / 400 MHz | 743 / 700 s | 749 / 698 s | 955 / 910 s |
| dline | 573 s | 548 s | 1798 s |
| model | 280 s | 347 s | 482 s |
| agree | 95 s | 80 s | 184 s |
| harmonic | 30 s | 24 s | 57 s |
| pump, railmon | 16, 7 s | 15, 7 s | 23, 7 s |

Against the first loop's tree, the loop takes a third less for the same cycles because each
lane flip-flop is modelled by its clock pin, the interp bench about half, with trim trials of 16
cycles after a 10 ns approach and three-cycle slots, and the dline bench a third less, with a
shorter start and a short clamp run for the invalid codes. The agree bench runs the committed
fit and no block decks. Every loop and dline run and the interp runs still take more than the
400 s of CPU here that 20 minutes on a machine three times slower allows, which is listed in
`signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at tt and 800 MHz and prints its figures |
| `make test` | runs the Python tests, then `signoff run signoff/dll.toml` whole, printing the pending list and each bench's CPU time |
| `make fits` | runs the model bench at the three corners and writes the committed fits in `model/fits` |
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
| `benches/` | ngspice decks and their measurement scripts, and the model's bench script |
| `model/` | the edge-by-edge loop model, its fitting code and the committed fits |
| `rtl/` | the SystemVerilog logic: sequencer, lock monitor, lane code steppers and registers |
| `tb/` | the cocotb logic bench, the Icarus reset bench and a Yosys check of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | reference manual, design review table, failure notes and plots |
| `tests/` | tests of the measurement code, the model and the logic, and the planted faults |
