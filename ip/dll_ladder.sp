.subckt dll_ladder vpre vlo_ref vhi_ref vdd vss
* A tap sits at the resistance below it over the total. Each section is
* 409 ohm of contact heads plus 471.7 ohm per um of body at w = 0.69 um.
* To move vpre, shift length between xlow_to_preset and xpreset_to_high and
* keep their sum, so that vlo_ref, vhi_ref and the current stay where they are.

* bottom section, vlo_ref at 0.4122 of vdd and 28 uA through the ladder
xbottom vss vlo_ref vss sky130_fd_pr__res_high_po w=0.69 l=55.51
* middle section, vpre at 0.66 of vdd
xlow_to_preset vlo_ref vpre vss sky130_fd_pr__res_high_po w=0.69 l=32.925
* short section, vhi_ref at 0.7278 of vdd
xpreset_to_high vpre vhi_ref vss sky130_fd_pr__res_high_po w=0.69 l=8.2
* top section, w = 0.69 um keeps every tap within 0.05 % of its fraction
xtop vhi_ref vdd vss sky130_fd_pr__res_high_po w=0.69 l=36.28
.ends
