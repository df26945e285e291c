.subckt dll_ladder vpre vlo_ref vsrch_ref vhi_ref vdd vss
* A tap sits at the resistance below it over the total. Each section is
* 526 ohm of contact heads plus 471 ohm per um of body at w = 0.69 um.
* To move one tap, shift length between the two sections beside it and
* keep their sum, so that the other taps and the current stay where they are.

* bottom section, vlo_ref at 0.3722 of vdd and 28 uA through the ladder
* The trip sits 122 mV below VC_LO (0.44 of vdd) at 1.8 V, so that a lock accepted at
* VC_SRCH at 1.71 V still keeps 66 mV to it once the supply reaches 1.89 V.
xbottom vss vlo_ref vss sky130_fd_pr__res_high_po w=0.69 l=50.024
* vsrch_ref at 0.45 of vdd
* Band 0 must reach 2.5 ns at VC_SRCH at ff and 1.89 V, or the search gives up 400 MHz there.
xlow_to_search vlo_ref vsrch_ref vss sky130_fd_pr__res_high_po w=0.69 l=9.569
* vpre at 0.66 of vdd
xsearch_to_preset vsrch_ref vpre vss sky130_fd_pr__res_high_po w=0.69 l=27.737
* vhi_ref at 0.7278 of vdd
xpreset_to_high vpre vhi_ref vss sky130_fd_pr__res_high_po w=0.69 l=8.196
* top section, w = 0.69 um keeps every tap within 0.05 % of its fraction
xtop vhi_ref vdd vss sky130_fd_pr__res_high_po w=0.69 l=36.284
.ends
