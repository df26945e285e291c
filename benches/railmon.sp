amaryl-taps rail monitor trip points and delays
.include ip/dll_ladder.sp
.include ip/dll_railmon.sp
.include ip/dll_lf.sp

.param settle = 0.3u
.param ramp = 4u
.param hold = 200n
.param overdrive = 20m
.param fraction_low = 0.372222
.param fraction_search = 0.45
.param fraction_high = 0.727778
.param top = {0.80*vdd}
.param bottom = {0.32*vdd}
.param steps = {2*settle + 2*ramp + settle}
.param edge = 50p

vdd vdd 0 {vdd}
xladder vpre vlo_ref vsrch_ref vhi_ref vdd 0 dll_ladder
xrailmon vctrl vlo_ref vsrch_ref vhi_ref vlo vsrch vhi vdd 0 dll_railmon
vpreset preset 0 0
xfilter vctrl preset vpre vdd 0 dll_lf

* each flag drives one flop's data pin in the logic
xflop_low 0 vlo 0 0 vdd vdd q_low sky130_fd_sc_hd__dfxtp_2
xflop_search 0 vsrch 0 0 vdd vdd q_search sky130_fd_sc_hd__dfxtp_2
xflop_high 0 vhi 0 0 vdd vdd q_high sky130_fd_sc_hd__dfxtp_2

* a slow ramp down and up for the trip points, then a step of 20 mV
* either side of each threshold, out and back, for the delays
vctrl vctrl 0 pwl(0 {top} {settle} {top}
+ {settle+ramp} {bottom} {2*settle+ramp} {bottom} {2*settle+2*ramp} {top}
+ {steps} {top} {steps+edge} {fraction_low*vdd+overdrive}
+ {steps+hold} {fraction_low*vdd+overdrive} {steps+hold+edge} {fraction_low*vdd-overdrive}
+ {steps+2*hold} {fraction_low*vdd-overdrive} {steps+2*hold+edge} {fraction_low*vdd+overdrive}
+ {steps+3*hold} {fraction_low*vdd+overdrive} {steps+3*hold+edge} {fraction_search*vdd+overdrive}
+ {steps+4*hold} {fraction_search*vdd+overdrive} {steps+4*hold+edge} {fraction_search*vdd-overdrive}
+ {steps+5*hold} {fraction_search*vdd-overdrive} {steps+5*hold+edge} {fraction_search*vdd+overdrive}
+ {steps+6*hold} {fraction_search*vdd+overdrive} {steps+6*hold+edge} {fraction_high*vdd-overdrive}
+ {steps+7*hold} {fraction_high*vdd-overdrive} {steps+7*hold+edge} {fraction_high*vdd+overdrive}
+ {steps+8*hold} {fraction_high*vdd+overdrive} {steps+8*hold+edge} {fraction_high*vdd-overdrive})

.tran 0.5n {steps+9*hold} 0 1n

.control
run
set wr_vecnames
set wr_singlescale
wrdata railmon.txt v(vctrl) v(vlo) v(vsrch) v(vhi)
rusage all
.endc
.end
