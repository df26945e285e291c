# Loop logic

The logic of amaryl-taps runs on clk_logic, the input clock divided by eight in the RX path, so
it keeps its clock when the delay line loses its bias. It searches the five delay bands, watches
the lock, steps the four lane codes and holds the register block. Every output to the analog
side comes straight from a flop.

| Module | Contents |
|---|---|
| dll_logic | top level, reset synchroniser, step-rate counter |
| dll_sync | two-flop synchroniser of the analog flags |
| dll_sequencer | band search and lock monitor |
| dll_stepper | code stepper of one lane, four copies |
| dll_registers | register block |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_logic | in | logic clock, f_in/8 |
| rstn | in | reset, asserted low at once and released on the clock |
| s_sign, s_harm | in | sampler outputs, synchronised in two flops |
| vlo, vsrch, vhi | in | rail monitor flags, synchronised in two flops |
| addr[3:0], wdata[7:0], we | in | register write port |
| rdata[7:0] | out | register addressed at the previous clock edge |
| band[2:0] | out | band code, 0 (longest delay) to 4 |
| preset | out | holds vctrl at VC_PRE |
| pump_en | out | enables the phase detector and pump |
| byp | out | lane buffers pass the RX clock |
| sela[3:0], selb[3:0] | out | interpolator side selects, one bit a lane |
| w[3:0][15:0] | out | interpolator weights, sixteen bits a lane |

## Reset

rstn clears two synchroniser flops at once, and every other flop is reset asynchronously from
the second. preset is high and pump_en low in reset with no clock. The registers take writes
from the third clock edge after rstn is released.

## Band search

The search starts at band 4. In each band the sequencer holds preset for 8 clocks and then
reads s_sign. A line longer than one period in band 4 (or in a manual band) ends the search
with FAIL_HIGH, and in a lower band, entered because the band above ran below VC_SRCH, it is
a failed attempt with FAIL_GAP. Otherwise the pump is released. If vsrch or vlo is read after
release, the search moves to the next longer band and presets again, without reading s_sign.
In band 0 it is a failed attempt with FAIL_LOW, so the band code never wraps. A lock needs 16
clocks with s_harm, vsrch, vlo and vhi all low, followed by 32 clocks of false-lock check.
s_harm in the check is a false lock, and a false lock or no lock 256 clocks after release is a
failed attempt with FAIL_SEARCH.

The lock bit is set at the end of the check, and the 256 clocks after it are a confirmation
window. A lock on a curve's flat top can be declared while the loop still crawls towards
VC_SRCH, so in the window vsrch or vlo still moves the search to the next longer band (in
band 0 a failed attempt with FAIL_LOW), and a loss of lock is a failed attempt with
FAIL_SEARCH (DR-30). A lock that outlasts the window is confirmed.

The first failed attempt restarts the search from band 4 (from the BAND register's band in
manual mode), and the second is reported by its STATUS bit. FAIL_HIGH is reported at once, because the line is already too long at the first
preset. A reported failure holds preset and retries the search every 1024 clocks, one pass at
a time, so an input that stopped or left the range and came back locks without rstn (DR-31).
The failure bit stays set through the retries and is cleared when a lock is confirmed.

| Figure | Clocks | At 800 MHz | At 400 MHz |
|---|---|---|---|
| Preset in each band | 8 | 80 ns | 160 ns |
| Quiet flags before the check | 16 | 160 ns | 320 ns |
| False-lock check | 32 | 320 ns | 640 ns |
| Release to timeout | 256 | 2.56 µs | 5.12 µs |
| Confirmation window after lock | 256 | 2.56 µs | 5.12 µs |
| Flags held for loss of lock | 8 | 80 ns | 160 ns |
| Retry of a reported failure | 1024 | 10.24 µs | 20.48 µs |

After the window, s_harm, vlo or vhi high for 8 clocks in a row is a loss of lock. It sets the
sticky flag and restarts the search from band 4 with a new restart allowance. A clean clock
clears the count. vsrch is not read after the window, so a supply step within ±5 % that
moves the ladder taps does not end a lock above VC_SRCH.

Hold stops the pump and freezes the sequencer where it stands. A lock in hold is still
watched, and a loss sets the sticky flag and clears the lock bit without a restart. Leaving hold
always clears the lock and runs a full search, because vctrl drifts with leakage while held.
In manual mode the search runs in the band of the BAND register alone, and vsrch or vlo after
release is a failed attempt with FAIL_LOW.

## Lane code stepper

Each lane moves one step toward its target code at every step tick, the short way round
(a distance of 32 goes up). For code c with q = c[5:4] and k = c[3:0], sela is high for q = 1
or 2, selb is high for q = 2 or 3, and the lowest k (even q) or 16 − k (odd q) w bits are set.
A step changes one w bit. At a quadrant boundary the w bit moves first and the select on the
next step, so sela changes only with all sixteen w bits set and selb only with none. Both
states of a boundary give the same phase. The step tick comes every STEP + 1 clocks.

## Registers

Writes take effect at the clock edge with we high. rdata shows the register addressed at the
previous edge. Unlisted addresses read 0. A failure bit of STATUS (bits 2 to 5) holds preset
and is retried every 1024 clocks, and it stays set until a lock is confirmed.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 enable | 1 | rw | runs the search. Low presets vctrl and clears the status |
| | | 1 hold | 0 | rw | stops the pump and freezes the band |
| | | 2 bypass | 0 | rw | drives byp |
| | | 3 restart | 0 | w | writing 1 restarts the search, reads 0 |
| | | 4 manual | 0 | rw | searches the BAND register's band alone. A change restarts the search |
| 0x1 | BAND | 2:0 band | 4 | r, w | reads the band in use. A write's bits 2:0 set the manual band, storing codes above 4 as 4, and in manual mode restart the search |
| | | 6:4 manual band | 4 | r | the manual band as last written |
| 0x2 | STATUS | 0 lock | 0 | r | locked |
| | | 1 searching | 0 | r | presetting or waiting for lock |
| | | 2 FAIL_LOW | 0 | r | input below band 0, or below a manual band, in two passes |
| | | 3 FAIL_HIGH | 0 | r | line longer than one period at the preset of band 4 or a manual band |
| | | 4 FAIL_GAP | 0 | r | input between two bands in two passes |
| | | 5 FAIL_SEARCH | 0 | r | a second timeout, false lock, or loss of lock in the confirmation window |
| | | 6 false lock | 0 | r, w1c | sticky, s_harm read in the false-lock check |
| | | 7 loss of lock | 0 | r, w1c | sticky, loss of lock |
| 0x3 | STEP | 7:0 | 0 | rw | clocks between lane steps, less one |
| 0x4 to 0x7 | LANE0 to LANE3 | 5:0 target | 0 | rw | lane target code |
| | | 7 settled | 1 | r | lane outputs stand at the target code |
