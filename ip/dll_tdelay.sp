* kit cells from their extracted layouts (make kit)
.include build/extracted/sky130_fd_sc_hd__inv_1.spice

.subckt dll_tdelay in out vdd vss

* The chain puts the harmonic sampler's instant near a quarter of the shortest period after
* tap 0, where it lies furthest from tap 2's edges both in true lock and with the line at two
* periods.
* first inverter: minimum, the least load on c0
xinvert_first in vss vss vdd vdd first sky130_fd_sc_hd__inv_1
* inverters: minimum, four of them set the delay
xinvert_second first vss vss vdd vdd second sky130_fd_sc_hd__inv_1
xinvert_third second vss vss vdd vdd third sky130_fd_sc_hd__inv_1
xinvert_fourth third vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends dll_tdelay
