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

RESULTS_TABLE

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
