amaryl-taps charge pump currents at band 4
.include ip/dll_bandec.sp
.include ip/dll_rbias.sp
.include ip/dll_cp.sp

.param settle = 150n
.param hold = 100n
.param gap = 40n
.param step = {settle + 2*hold + 2*gap}
.param edge = 50p

vdd vdd 0 {vdd}

* band 4 through the real decoder, the bias from the real replica
vcode2 code2 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 0
xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec
xrbias vctrl b3 b4 b5 b6 vbp vdd 0 dll_rbias
cwire_vbp vbp 0 15f

* vctrl held at five points across the matched range, 0.44 to 0.70 of vdd
vhold vhold 0 pwl(0 {0.44*vdd}
+ {1*step} {0.44*vdd} {1*step+1n} {0.505*vdd}
+ {2*step} {0.505*vdd} {2*step+1n} {0.57*vdd}
+ {3*step} {0.57*vdd} {3*step+1n} {0.635*vdd}
+ {4*step} {0.635*vdd} {4*step+1n} {0.70*vdd})
vsense vhold vctrl 0
cwire_vctrl vctrl 0 15f

* up alone, then dn alone, at every point
vup up 0 pulse(0 {vdd} {settle} {edge} {edge} {hold} {step})
vupb upb 0 pulse({vdd} 0 {settle} {edge} {edge} {hold} {step})
vdn dn 0 pulse(0 {vdd} {settle+hold+gap} {edge} {edge} {hold} {step})
vdnb dnb 0 pulse({vdd} 0 {settle+hold+gap} {edge} {edge} {hold} {step})
ven en 0 {vdd}
xpump up upb dn dnb en vbp b3 b4 b5 b6 vctrl vdd 0 dll_cp

.tran 0.5n {5*step} 0 1n

.control
run
set wr_vecnames
set wr_singlescale
let pump_current = -i(vsense)
wrdata pump.txt v(vctrl) v(up) v(dn) pump_current
rusage all
.endc
.end
