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
each stage takes two sections of about 45 degrees at lock. Both poles scale with the cells on
and with vctrl, so no resistor sits in the signal path. The replica bias is a half section
whose folded-cascode amplifier drives vbp directly, with the twelve section tails as its
compensation, so vbp follows a step of vctrl within a few input cycles. Every other block is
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

The line is that of two-section stages and the folded-cascode replica bias; every other analog
block is that of the first transistor loop. All figures are schematic or model figures: every
block is simulated from its hand-written SPICE netlist with junction areas and estimated wire
capacitance, and nothing is extracted yet. A figure outside its limit is listed in
`signoff/pending` with its reason.

The figures below come from a whole clean-clone `.ci/run` of these circuits and benches on all
eight cores with an empty HOME and nothing else running, and the clean-clone run of this tree
under CPU time repeated every one of them. The loop bench runs its whole settling on transistors at
tt and 800 MHz (schematic). At the other corners and rates it runs the specification's two runs:
settle_cycles and the start error come from the model with the corner's committed fit (model),
and every other loop figure comes from transistor cycles started in lock (schematic), each of
which showed a correction of the right sign. In the loop, agree and interp benches each lane
flip-flop is modelled by what its clock pin drives (`benches/flop_clock_pin.sp`).

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Settling after release at 800 MHz, cycles | at most 200 | 46 (schematic) | 42 (model) | 31 (model) | loop |
| Settling after release at 400 MHz, cycles | at most 200 | 56 (model) | 67 (model) | 44 (model) | loop |
| Start error at 800 MHz, line short, ps | at least 150 | 491 (schematic) | 118.6 (model) | 648 (model) | loop |
| Start error at 400 MHz, line short, ps | at least 150 | 950 (model) | 299 (model) | 1435 (model) | loop |
| Band selected at 800 / 400 MHz | | 4 / 0 | 4 / 0 | 3 / 0 | loop |
| Static phase error at 800 MHz (taps), ps | ±60 | 0.6 | −13.3 | −1.9 | loop |
| Static phase error at 400 MHz (taps), ps | | −21.5 | −19.8 | −23.0 | loop |
| Phase error at the detector inputs, 800 MHz, ps | | 4.8 | −8.5 | 4.7 | loop |
| Worst in-loop spacing error at 800 MHz, ps | | −3.3 | −6.8 | −4.0 | loop |
| Lane duty cycle at 800 MHz, % | 47 to 53 | 49.0 to 49.9 | 49.2 to 50.3 | 49.2 to 50.0 | loop |
| Worst lane phase error against code × T/64 at 800 / 400 MHz, LSB | ±0.5 (aim) | 0.61 / 0.25 | 1.07 / 0.35 | 0.41 / 0.35 | loop |
| Supply power at 800 MHz, four lanes, mW | at most 20 | 11.4 | 12.7 | 11.8 | loop |
| Divider ratio at 800 / 400 MHz | 7.99 to 8.01 | 8.000 / 7.999 | 8.000 / 8.000 | 8.000 / 8.000 | loop |
| Harmonic sampler reading lock, last 16 cycles, 800 and 400 MHz | 1 | 1 | 1 | 1 | loop |
| vctrl in lock at 800 / 400 MHz, V | | 0.934 / 0.946 | 1.062 / 1.046 | 0.897 / 0.881 | loop |
| Lowest input frequency of band 0, MHz | at most 400 | 252 | 237 | 333 | dline |
| Highest input frequency of band 4, MHz | at least 800 | 1465 | 985 | 2144 | dline |
| Least overlap of adjacent bands, % | at least 10 | 86.6 | 80.6 | 88.2 | dline |
| Invalid codes against code 4, ps | at most 2 | 0.003 | 0.037 | 0.007 | dline |
| D(band 4, VC_PRE), ps | target 1100 | 759 | 1118 | 521 | dline |
| Interpolator DNL at 800 / 400 MHz, LSB | ±0.6 | 0.35 / −0.39 | 1.66 / 0.44 | −0.33 / 0.48 | interp |
| Lane duty cycle over the 64 codes at 800 / 400 MHz, % | 47 to 53 at 800 MHz | 48.9 to 50.1 / 49.2 to 49.9 | 49.3 to 50.6 / 49.5 to 50.2 | 49.2 to 50.2 / 49.4 to 50.1 | interp |
| Interpolator monotonic at 800 and 400 MHz | 1 | 1 | 1 | 1 | interp |

The lane phase errors are those of lanes at codes 8, 24, 40 and 56 with the lanes' common latency
taken out. The interp bench trims band 4 at 800 MHz and band 1 at 400 MHz, not the band that the
search selects at 400 MHz. The dline bench still reads the bottom of each band on a ramp of
vctrl, so its lowest frequencies are those of a line behind vctrl and not of levels at which the
line holds lock.

The replica bias and the line's share of the power come from the replica_step and dline benches
of the same run (schematic). The replica_step bench steps vctrl by 20 mV at VC_PRE and at
VC_SRCH in band 0 at 400 MHz and in band 4 at 800 MHz, and moves it from VC_LO to VC_HI, with the
line clocked and loaded as in the loop. Settling is the input cycles until vbp's mean over one
period stays within 2 % of its move, and the first-edge ratio is the line's delay change at the
first edge after a small step over its settled change.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| vbp settling after a 20 mV step, worst, cycles | at most 4 | 1.87 | 3.06 | 1.97 | replica_step |
| vbp overshoot, worst over every step, % | at most 10 | 1.7 | 2.6 | 0.8 | replica_step |
| Steps after which vbp rings | 0 | 0 | 0 | 0 | replica_step |
| First-edge ratio, band 0 / band 4, at VC_SRCH | | 1.08 / 1.12 | 1.09 / 1.62 | 1.01 / 0.95 | replica_step |
| First-edge ratio, band 0 / band 4, at VC_PRE | | 0.75 / 0.76 | 0.79 / 0.90 | 0.66 / 0.67 | replica_step |
| Replica bias supply at VC_PRE in band 4, mW | budget 1.5 (est.) | 1.44 | 0.97 | 2.15 | replica_step |
| Line supply in band 4 from 0.59 of vdd to the end of the ramp, mW | | 6.6 | 3.9 | 11.4 | dline |

The figures below come from the same run (schematic, and model for the model and agree benches).
The model bench fits the pump, rail monitor, filter and detector timing to block decks of its own
at the corner and takes the line's tuning curves from the committed fit, which the line_fit bench
holds to the run's own line decks. The agree bench runs the committed fit of the corner.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Pump mismatch, worst over every band and the matched range, % | at most 3 | 0.44 | 0.18 | 1.08 | pump |
| vlo / vsrch / vhi trip, fraction of vdd | | 0.4119 / 0.4995 / 0.7310 | 0.4128 / 0.4999 / 0.7315 | 0.4116 / 0.4994 / 0.7307 | railmon |
| vsrch trip above the vlo trip, mV | at least 80 | 157.6 | 149.0 | 165.9 | railmon |
| Flag readings against vctrl, errors | 0 | 0 | 0 | 0 | railmon |
| Lock time, worst from 400 to 800 MHz, µs | at most 10 | 1.88 (at 400 MHz) | 1.92 (at 400 MHz) | search fails below about 488 MHz | model |
| Closed-loop bandwidth over f_in, worst | at most 0.05 | 0.019 | 0.014 | 0.027 | model |
| Loop gain g over the lock points the search selects | 0.04 to 0.25 (target) | 0.083 to 0.111 | 0.059 to 0.087 | 0.120 to 0.153 | model |
| Random jitter added, 100 kHz to 100 MHz, ps rms (estimate) | at most 5 | 2.64 | 2.45 | 3.66 | model |
| Step response, model against transistors, % | at most 20 | 33.2 | 42.6 | 34.8 | agree |
| s_sign reads 0 with the line short of T | 1 | 1 | 1 | 1 | harmonic |
| s_harm reads 1 with the line at 2T | 1 | 0 | 0 | 0 | harmonic |

At ff_cold band 0 reaches only 2.05 ns at VC_SRCH, 0.50 of vdd, so the model's search reports
FAIL_LOW at 400 MHz. The logic bench runs the RTL in Icarus against the committed model fits of
the three corners: 81 cases, 3 of them listed misses that follow from that short band 0 at
ff_cold, and an input below every band reports FAIL_LOW at every corner. Three slips of the RTL,
kept as patches in `tests/slips`, are each caught by the bench. The reset bench finds no unknown
output.

`make mismatch` ran the loop at tt and 800 MHz with its whole settling on transistors under five
fixed mismatch seeds, outside CI, on this tree (schematic, `doc/mismatch_loop.txt`). Every sample
settled, in 45 to 76 cycles, with static phase errors from −22.5 to 38.8 ps, in-loop spacing
errors within ±14.5 ps and lane phase errors of 0.18 to 2.03 LSB.

`make crossings` ran the dline, interp, loop (800 MHz), pump, railmon and harmonic benches at the
crossings of the ranges on this tree, outside CI (schematic, `doc/crossings.txt`). At ss and
−40 °C the pump's currents at VC_LO differ by 95 % in band 0 and 49 % in band 1, the loop's lane
duty falls to 46.7 %, and the dline bench's clamp run finds no edge through the line at 0.46 of
vdd in code 4. The interp runs fail at every crossing, because the bench trims from a committed
fit and no crossing has one. ff at 125 °C and 1.71 V and tt with the passives at either end met
the rows of every bench that ran. `signoff/pending` lists these under crossings.

The plots in `doc/plots` are drawn by `make plots` from the same run: `tuning_curves.png` is the
dline bench at tt (schematic) and `lock_transient.png` the loop bench's whole settling at tt and
800 MHz (schematic). `jitter_by_source.png`, drawn by `python3 -m model.plot_jitter`, is still
that of the one-section line and was not redrawn.

### CPU time

Each bench run prints its whole CPU time (`cpu_s`), and `make test` lists every ngspice run's
CPU time against its allocation in `benches/bench_allocation.csv`, marking a run over its
allocation or over 600 s, and fails on a run that gives none. The allocations are each run's
whole `cpu_s` in single `signoff sim` runs of this tree, cut by one share (0.51) to fit the
6,000 s of all runs, and no deck is cut yet.

The clean-clone run of this tree took 37 minutes on eight cores: 295 tests in 2 minutes, the
spec check in 29 minutes (27 of 39 items passed, every failing item on `signoff/pending`) and the
faults, 3 of 3 caught, in 6 minutes. It ended SIGNOFF OPEN. The bench runs' `cpu_s` summed to
11,507 s against the 6,000 s allocated, and the reference run, the loop at tt and 800 MHz with
its whole settling on transistors, took 412 s. The results tables above come from an earlier clean-clone run of the same circuits
and benches, made before the documents and comments were last changed, and this run gave every
one of their figures to the last digit. No two-core run of this tree was made.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, 800 MHz | 412 s (whole settling, 46 cycles) | 136 s | 288 s |
| loop, 400 MHz | 175 s | 145 s | 404 s |
| interp, 800 / 400 MHz | 656 / 599 s | 616 / 585 s | 570 / 573 s |
| dline | 794 s | 732 s | 1728 s |
| replica_step | 167 s | 155 s | 415 s |
| line_fit | 260 s | 216 s | 271 s |
| model | 132 s | 167 s | 180 s |
| agree | 173 s | 166 s | 320 s |
| harmonic | 53 s | 35 s | 91 s |
| pump, railmon | 99, 7 s | 83, 7 s | 89, 9 s |

The logic bench took 41 s. Five runs are over 600 s, the dline runs at the three corners and the
interp runs at 800 MHz at tt and ss_hot.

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
