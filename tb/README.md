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
committed fit of tt, ss_hot and ff_cold, so one run makes 81 cases. `--corners` and
`--fit-folder` choose other fits, and `--rtl` another copy of the RTL.

A lock counts once it outlasts the sequencer's confirmation window. The band a case expects
comes from the search rule applied to the fit's curves (`search_rule` in `model/search.py`),
which reads D(k, VC_PRE) on entry to each band as the sequencer's s_sign does. Where the rule
gives a failure at a rate that a case needs locked, the fit has no band for that rate, and
the case fails and says so.

Throughout every case the bench checks that the band code never exceeds 4, that preset and
pump_en are never high together, that every release leaves the line shorter than one period,
and that every lane obeys the stepper rule at every clock. A case fails on any such miss or on
its own checks, and a failed case is printed with its misses and counted in `failures`.
`below_band_fail` is 1 when the input below every band ends in FAIL_LOW at every corner.

| Case | Input | Pass |
|---|---|---|
| lock_400, lock_600, lock_800 | reset at that rate | lock within 10 µs in the band the search rule selects, kept through the window, and within 5 ps of T 64 clocks later |
| lock_that_never_stays | 598 MHz for 3000 clocks (DR-30) | lock declared at most once, and at the end the rule's lock or its failure bit |
| below_every_band | 0.9 of the rate band 0 reaches at VC_SRCH | FAIL_LOW alone after two passes from band 4 to 0, preset held |
| above_every_band | 1.1 of the rate band 4 reaches at VC_PRE | FAIL_HIGH alone, no release |
| band_gap | model fit with a 150 ps gap between bands 2 and 3, input inside it | FAIL_GAP alone after two passes of bands 4, 3, 2 |
| timeout_in_band_0 | vsrch forced high after release in bands 4 to 1, s_harm forced high in band 0 | two passes from band 4 to 0, then FAIL_SEARCH |
| manual_band_above_period | manual band longer than T at VC_PRE | FAIL_HIGH alone, no release in that band |
| failure_retried | input below every band, then moved into range after FAIL_LOW (DR-31) | retry 1024 clocks after the report with FAIL_LOW kept, then lock and FAIL_LOW cleared |
| forced_harmonic_lock | s_harm forced high in lock, then in the false-lock check | loss of lock, then false lock, both flagged, and lock again |
| loss_filter | s_harm forced high in lock for 7 clocks, for 7, 1 clean and 7, and for 8 (DR-34) | no loss for the first two, loss of lock and lock again for the third |
| input_stopped | input stopped for 200 ns in lock | loss of lock and a new lock within 10 µs |
| stopped_settling_400, _600, _800 | input stopped for 200 ns three clocks after the selected band's release (DR-31) | lock within 10 µs of the input's return |
| hold_and_bypass | bypass in and out in lock, hold during the search | byp follows, lock kept, band and pump frozen in hold, full search on leaving it |
| hold_in_lower_band | hold entered while band 3 or 2 settles (DR-34) | band and pump frozen in hold, full search from band 4 on leaving it, lock |
| register_writes_searching | writes to every register during the search | values read back, manual band code 7 stored as 4, search not restarted, lanes at their targets |
| register_writes_lower_band | BAND and CTRL written while band 3 or lower settles (DR-34) | search not restarted, lock in the rule's band |
| lane_codes | lane 0 through every code upward, lane 1 downward, lanes 2 and 3 across quadrants and 63 to 0 | short way round, one code a step, canonical state at every code, settled flag set |
| lock_below_search | band k settling 10 to 30 mV below VC_SRCH with leakage (DR-16) | lock in band k − 1 without vlo |
| supply_step | +5 % supply after lock | lock kept, no loss flag |
| supply_step_at_search_edge | lock 15 mV above VC_SRCH, then +5 % supply (DR-17) | lock kept, no loss flag |
| supply_drift | lock 1 mV above VC_SRCH at 1.71 V, then the supply at 1.89 V (DR-37) | lock kept, no loss flag |
| hold_with_drift | hold with 200 nA of leakage for 200 clocks, then leave hold (DR-19) | lock cleared at once, preset in band 4, release short of T, lock again |
| band_0_between_trips | band 0 settling midway between the vlo trip and VC_SRCH (DR-21) | FAIL_LOW alone |

A case that forces a flag overrides the model's output only for that flag and only where the
table says. A case that cannot be set up on a fit, such as a lock point below VC_SRCH on a band
whose curve peaks above it, fails and says why.

## Slips

Three slips in the RTL are kept as patches in `tests/slips`, each opening with lines that say it
is a deliberate test bug. `tests/test_logic.py` applies each to a copy of the RTL, runs the
logic bench there on the test fit in `tests/cases/logic_fits`, prints whether the bench caught
it, and fails if it did not, unless the slip is listed there as a known miss with its reason.

| Slip | Caught by |
|---|---|
| band_write_restarts, a BAND write restarting the search in automatic mode | register_writes_lower_band |
| loss_count_kept, the loss count not cleared by a clean clock | loss_filter |
| loss_after_one_cycle, a loss of lock after one flagged clock | loss_filter |

## Reset bench

`tb/reset/reset_tb.sv` asserts rstn with no clock, releases it, lets the search release the
pump, then asserts rstn again with the clock stopped, and last resets from hold and bypass. At
each of its eight checks every output bit must be 0 or 1, and in reset preset must be high and
pump_en low.
