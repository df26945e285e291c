# Logic testbenches

The logic is tested by two command benches of `signoff/dll.toml`. Both run the RTL in Icarus
and take no transistor corner.

| Bench | Script | Figures |
|---|---|---|
| logic | `tb/logic/run.py` | failures, cases, below_band_fail, cpu_s |
| reset | `tb/reset/run.py` | checks, unknown_outputs, preset_missing, cpu_s |

`tb/synth/check.py` synthesises every module with Yosys (read_slang) onto sky130_fd_sc_hd and
prints its cell count. It fails on a latch or on a problem reported by Yosys' check.

## Logic bench

The cocotb bench closes the logic around the loop model. At every clk_logic edge it takes band,
preset and pump_en from the RTL, runs the model for eight input periods, and drives s_sign,
s_harm, vlo, vsrch and vhi from the model's flags. It runs every case below against the
committed fit of tt, ss_hot and ff_cold, so one run makes 54 cases. `--corners` and
`--fit-folder` choose other fits, and `--rtl` another copy of the RTL.

Throughout every case the bench checks that the band code never exceeds 4, that preset and
pump_en are never high together, that every release leaves the line shorter than one period,
and that every lane obeys the stepper rule at every clock. A case fails on any such miss or on
its own checks, and a failed case is printed with its misses and counted in `failures`.
`below_band_fail` is 1 when the input below every band ends in FAIL_LOW at every corner.

| Case | Input | Pass |
|---|---|---|
| lock_400, lock_600, lock_800 | reset at that rate | lock within 10 µs in the band the search rule selects, and within 5 ps of T 64 clocks later |
| below_every_band | 0.9 of the rate band 0 reaches at VC_SRCH | FAIL_LOW alone after bands 4 to 0, preset held |
| above_every_band | 1.1 of the rate band 4 reaches at VC_PRE | FAIL_HIGH alone, no release |
| band_gap | model fit with a 150 ps gap between bands 2 and 3, input inside it | FAIL_GAP alone after bands 4, 3, 2 |
| timeout_in_band_0 | vsrch forced high after release in bands 4 to 1, s_harm forced high in band 0 | two passes from band 4 to 0, then FAIL_SEARCH |
| manual_band_above_period | manual band longer than T at VC_PRE | FAIL_HIGH alone, no release in that band |
| forced_harmonic_lock | s_harm forced high in lock, then in the false-lock check | loss of lock, then false lock, both flagged, and lock again |
| input_stopped | input stopped for 200 ns in lock | loss of lock and a new lock within 10 µs |
| hold_and_bypass | bypass in and out in lock, hold during the search | byp follows, lock kept, band and pump frozen in hold, full search on leaving it |
| register_writes_searching | writes to every register during the search | values read back, manual band code 7 stored as 4, search not restarted, lanes at their targets |
| lane_codes | lane 0 through every code upward, lane 1 downward, lanes 2 and 3 across quadrants and 63 to 0 | short way round, one code a step, canonical state at every code, settled flag set |
| lock_below_search | band k settling 10 to 30 mV below VC_SRCH with leakage (DR-16) | lock in band k − 1 without vlo |
| supply_step | +5 % supply after lock | lock kept, no loss flag |
| supply_step_at_search_edge | lock 15 mV above VC_SRCH, then +5 % supply (DR-17) | lock kept, no loss flag |
| hold_with_drift | hold with 200 nA of leakage for 200 clocks, then leave hold (DR-19) | lock cleared at once, preset in band 4, release short of T, lock again |
| band_0_between_trips | band 0 settling midway between the vlo trip and VC_SRCH (DR-21) | FAIL_LOW alone |

A case that forces a flag overrides the model's output only for that flag and only where the
table says. A case that cannot be set up on a fit, such as a lock point below VC_SRCH on a band
whose curve peaks above it, fails and says why.

## Reset bench

`tb/reset/reset_tb.sv` asserts rstn with no clock, releases it, lets the search release the
pump, then asserts rstn again with the clock stopped, and last resets from hold and bypass. At
each of its eight checks every output bit must be 0 or 1, and in reset preset must be high and
pump_en low.
