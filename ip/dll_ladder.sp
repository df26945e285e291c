.subckt dll_ladder vpre vlo_ref vsrch_ref vhi_ref vdd vss
* A tap sits at the resistance below it over the total. Each section is
* 526 ohm of contact heads plus 471 ohm per um of body at w = 0.69 um.
* To move one tap, shift length between the two sections beside it and
* keep their sum, so that the other taps and the current stay where they are.

* bottom section, vlo_ref at 0.4122 of vdd and 28 uA through the ladder
xbottom vss vlo_ref vss sky130_fd_pr__res_high_po w=0.69 l=55.52
* vsrch_ref at 0.50 of vdd
xlow_to_search vlo_ref vsrch_ref vss sky130_fd_pr__res_high_po w=0.69 l=10.944
* vpre at 0.66 of vdd
xsearch_to_preset vsrch_ref vpre vss sky130_fd_pr__res_high_po w=0.69 l=20.866
* vhi_ref at 0.7278 of vdd
xpreset_to_high vpre vhi_ref vss sky130_fd_pr__res_high_po w=0.69 l=8.196
* top section, w = 0.69 um keeps every tap within 0.05 % of its fraction
xtop vhi_ref vdd vss sky130_fd_pr__res_high_po w=0.69 l=36.284
.ends
