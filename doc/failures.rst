Design failures
===============

Each failure met while the first loop was built, with its cause and the fix taken. Runs named
here are scratch runs of the schematic unless a bench is named.

Closed loop on stand-in blocks
------------------------------

The loop was first closed with behavioural stand-ins of every block (a scratch deck, not part of
the product), and then the blocks were replaced by their transistor subcircuits.

Stand-in detector never reset
   The flip-flops of the stand-in detector had their set inputs tied high, so UP and DN stayed
   on and vctrl never moved. The set inputs were tied to a pulled-down node.

Stand-in loop too slow
   With a fixed 60 uA pump the loop gain g was about 0.03 and the error was still 100 ps after
   130 cycles. This is the fixed-pump spread of DR-02, and the product pump mirrors the stage
   tail current instead.

Release with the line longer than one period
   With the stand-in line at 1.30 ns for VC_PRE at 800 MHz, the detector paired each feedback
   edge with the reference edge before it and the pump drove vctrl to the rail. This is the
   failing case of DR-05. The line's range was set so that D(band 4, VC_PRE) stays below 1.1 ns,
   and the loop bench prints start_error_ps to hold it.

Stand-in line swallowed edges near one period
   A slew-limited stand-in stage lost whole pulses when its delay approached T/4, the detector
   then saw two reference edges in a row and pumped UP without end. The stand-in was changed to
   an RC stage.
