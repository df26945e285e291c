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

All figures below come from the schematic: every block is simulated from its hand-written SPICE
netlist with junction areas and estimated wire capacitance, and nothing is extracted yet. They
were made by one `signoff run signoff/dll.toml` of this tree (benches dline, interp and loop at
tt, ss_hot and ff_cold), except the pump figures, which come from `signoff sim signoff/dll.toml
pump`. A figure outside its limit is listed in `signoff/pending` with its reason.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Settling after release at 800 MHz, cycles | at most 200 | 108 | 88 | over 207 | loop |
| Settling after release at 400 MHz, cycles | at most 200 | over 207 | 179 | over 207 | loop |
| Start error at 800 MHz, line short, ps | at least 150 | 227 | −66 | 448 | loop |
| Start error at 400 MHz, line short, ps | at least 150 | 802 | 274 | 1205 | loop |
| Static phase error at 800 MHz (taps), ps | ±60 | 7.8 | 25.8 | −17.9 | loop |
| Phase error at the detector inputs, 800 MHz, ps | | 8.1 | 2.8 | −6.6 | loop |
| Worst in-loop spacing error at 800 MHz, ps | | 2.6 | 18.0 | −17.0 | loop |
| Lane duty cycle at 800 MHz, % | 47 to 53 | 49.1 to 49.9 | 49.7 to 50.2 | 49.9 to 56.9 | loop |
| Supply power at 800 MHz, four lanes, mW | at most 20 | 7.0 | 9.3 | 5.2 | loop |
| Divider ratio | 7.99 to 8.01 | 8.000 | 8.000 | 8.000 | loop |
| Harmonic sampler reading lock, last 16 cycles | 1 | 1 | 1 | 1 | loop |
| vctrl in lock at 800 MHz, V | | 0.953 | 1.210 | 0.809 | loop |
| Lowest input frequency of band 0, MHz | at most 400 | 377 | 335 | 431 | dline |
| Highest input frequency of band 4, MHz | at least 800 | 1012 | 776 | 1319 | dline |
| Least overlap of adjacent bands, % | at least 10 | 20.9 | 50.7 | 31.1 | dline |
| Invalid codes against code 4, ps | at most 2 | 0.001 | 0.57 | 0.001 | dline |
| D(band 4, VC_PRE), ps | target 1100 | 1027 | 1328 | 783 | dline |
| Interpolator DNL at 800 / 400 MHz, LSB | ±0.6 | 0.61 / 0.92 | 4.28 / 0.69 | 0.45 / 1.12 | interp |
| Interpolator monotonic at 800 and 400 MHz | 1 | 1 | 1 | 1 | interp |
| Pump up and down currents at 0.44 / 0.57 / 0.70 vdd, uA | | 17 / 74 / 145 | 10 / 44 / 92 | 30 / 126 / 222 | pump |
| Pump mismatch, worst over the range, % | | 0.31 | 0.10 | 0.75 | pump |

The rows of the specification at tt and 800 MHz are met: the loop settles in 108 cycles from a
start 227 ps short of one period, with 7.8 ps of static phase error, lane duty cycles of 49.1
to 49.9 % and 7.0 mW. The corners and 400 MHz are open, and the figures above show where.
The plots `doc/plots/tuning_curves.png` (dline at tt) and `doc/plots/lock_transient.png` (loop
at tt and 800 MHz) come from the same run.

Below about 0.47 vdd the tuning curves of bands 3 and 4 turn over at 800 MHz, because the line
runs out of phase there. A loop that reaches that region runs away towards the rail, which the
rail monitor flags only 50 mV below VC_LO.

### CPU time

Each bench run prints its analysis time (`cpu_s`), and `make test` lists them all. The table
gives ngspice's reported analysis time of each run in one whole `.ci/run` of this tree in a
clean clone, where eight single-threaded runs share eight cores. The same loop deck at tt and
800 MHz took 176 s for 272 reference cycles (about 0.65 s a cycle) in an earlier whole run with
lighter runs beside it, and the interpolator bench at tt and 800 MHz took 144 s with only one
other run beside it, so contention makes these times two to four times longer.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, 800 MHz, 240 cycles after release | 630 s | 616 s | 1329 s |
| loop, 400 MHz, 240 cycles after release | 953 s | 815 s | 2160 s |
| dline, eight codes | 68 s | 67 s | 246 s |
| interp, 64 codes, 800 MHz | 341 s | 314 s | 389 s |
| interp, 64 codes, 400 MHz | 263 s | 270 s | 314 s |

That whole `.ci/run` took 53 minutes on eight cores, which is over the 30 minutes aimed at. The
ff_cold loop at 400 MHz is the longest run.

## Commands

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at tt and 800 MHz and prints its figures |
| `make test` | runs the Python tests, then `signoff run signoff/dll.toml` whole, printing the pending list and each bench's CPU time |

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice 45 and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
`signoff/pending`, which lists each row, cell and fault that is not met or not built yet.
`.ci/run` installs the Python packages in `requirements.txt` and runs `make test`.

## Tree

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the levels `dll_line`, `dll_core` and `dll_top` |
| `benches/` | ngspice decks and their measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | reference manual, design review table, failure notes and plots |
| `tests/` | tests of the measurement code |
