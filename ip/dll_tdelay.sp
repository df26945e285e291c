* kit cells from their extracted layouts (make kit)
.include build/extracted/sky130_fd_sc_hd__clkdlybuf4s18_1.spice

.subckt dll_tdelay in out vdd vss

* two equal delay buffers
* first stage: most delay for the least input load on c0
xdelay_first in vss vss vdd vdd mid sky130_fd_sc_hd__clkdlybuf4s18_1
* second stage: the pair gives about 300 ps at tt, midway in the 150 ps to 475 ps window
xdelay_second mid vss vss vdd vdd out sky130_fd_sc_hd__clkdlybuf4s18_1
.ends dll_tdelay
