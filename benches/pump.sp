amaryl-taps charge pump currents in every band
.include ip/dll_bandec.sp
.include ip/dll_rbias.sp
.include ip/dll_cp.sp
.include ip/dll_stage.sp

.param code = 4
* Each current is held 300 ns, because at VC_LO in band 0 at ss_hot the pump needs more
* than 100 ns to settle after the dummy node's swing.
.param settle = 150n
.param hold = 300n
.param gap = 40n
.param step = {settle + 2*hold + 2*gap}
.param edge = 50p

vdd vdd 0 {vdd}

* band through the real decoder, the bias from the real replica
vcode2 code2 0 {vdd*floor(code/4)}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec
xrbias vctrl b3 b4 b5 b6 vbp vdd 0 dll_rbias
cwire_vbp vbp 0 15f

* The section tails of the line load vbp as in the IP, where they are the replica amplifier's
* compensation. Each stage's input is held at its high level.
xs0 vctrl 0 s0p s0n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs1 vctrl 0 s1p s1n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs2 vctrl 0 s2p s2n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs3 vctrl 0 s3p s3n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs4 vctrl 0 s4p s4n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs5 vctrl 0 s5p s5n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage

* vctrl held at VC_LO, VC_SRCH, mid-window, VC_PRE and VC_HI, then at mid-window with en low
vhold vhold 0 pwl(0 {0.44*vdd}
+ {1*step} {0.44*vdd} {1*step+1n} {0.45*vdd}
+ {2*step} {0.45*vdd} {2*step+1n} {0.555*vdd}
+ {3*step} {0.555*vdd} {3*step+1n} {0.66*vdd}
+ {4*step} {0.66*vdd} {4*step+1n} {0.70*vdd}
+ {5*step} {0.70*vdd} {5*step+1n} {0.555*vdd})
vsense vhold vctrl 0
cwire_vctrl vctrl 0 15f

* up alone, then dn alone, at every point
vup up 0 pulse(0 {vdd} {settle} {edge} {edge} {hold} {step})
vupb upb 0 pulse({vdd} 0 {settle} {edge} {edge} {hold} {step})
vdn dn 0 pulse(0 {vdd} {settle+hold+gap} {edge} {edge} {hold} {step})
vdnb dnb 0 pulse({vdd} 0 {settle+hold+gap} {edge} {edge} {hold} {step})
ven en 0 pwl(0 {vdd} {5*step} {vdd} {5*step+edge} 0)
xpump up upb dn dnb en vbp b3 b4 b5 b6 vctrl vdd 0 dll_cp

.save v(vctrl) v(up) v(dn) v(en) v(xpump.dummy) i(vsense)
.tran 0.5n {6*step} 0 1n

.control
set wr_vecnames
set wr_singlescale
foreach band_code 0 1 2 3 4
  alterparam code = $band_code
  reset
  run
  let pump_current = -i(vsense)
  wrdata pump_$band_code v(vctrl) v(up) v(dn) v(en) v(xpump.dummy) pump_current
  rusage time
end
.endc
.end
