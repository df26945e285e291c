amaryl-taps delay line over band code and control voltage
.include ip/dll_stage.sp
.include ip/dll_rbias.sp
.include ip/dll_bandec.sp
.include ip/dll_d2s.sp
.include ip/dll_interp.sp
.include ip/dll_lanebuf.sp
.include ip/dll_line.sp

* Band 0 runs at 400 MHz, band 4 at 800 MHz and the bands between at 500 to 700 MHz, each
* while vctrl ramps from above VC_HI to below VC_LO, so that one transient gives a band's whole
* tuning curve with the line running as it does in the loop. The line's delay depends on the
* input rate, so each band is measured near its own.
* The ramp runs three times faster from 0.65 to 0.60 of vdd, where no figure is read and the line
* settles within two cycles of a step in vctrl. Elsewhere a faster ramp moves the figures: each
* point takes vctrl at the chain's first edge, so a fast ramp shifts the delays near VC_HI, and
* below 0.60 the line takes about twenty cycles to settle after a step, so a ramp three times
* faster there lowers the longest delay by tens of ps.
* The invalid codes 5 to 7 and a second run of code 4 take a ramp three times faster from 0.72
* to 0.43 of vdd, so that each invalid code meets the same drive as code 4. Held levels would
* be shorter, but after a step to a low level the last stages drop edges for a cycle or two.
.param code = 4
.param clamp = 0
.param fin = {(400 + 100 * min(code, 4)) * 1e6}
.param period = {1 / fin}
.param t_clock = 5n
.param t_ramp = {t_clock + 3 * period}
.param t_fast = {t_ramp + (21 - 14 * clamp) * period}
.param t_slow = {t_fast + 5 * period}
.param t_stop = {t_slow + (54 - 37 * clamp) * period}

* supplies, the line on its own source for its power
vsupply vdd 0 {vdd}
vline vdd vdd_line 0

* control ramp, starting three cycles after the clock, by which the line has settled
vctrl vctrl 0 pwl(0 {0.72*vdd} {t_ramp} {0.72*vdd} {t_fast} {0.65*vdd} {t_slow} {0.60*vdd}
+ {t_stop} {(0.42 + 0.01 * clamp)*vdd})

* input clock through 100 ohm a side, 50 ps edges
vclock_p clock_p 0 pulse(0.4 0.8 {t_clock} 50p 50p {period/2-50p} {period})
vclock_n clock_n 0 pulse(0.8 0.4 {t_clock} 50p 50p {period/2-50p} {period})
rclock_p clock_p inp 100
rclock_n clock_n inn 100

* band code from bench sources with real edges
vcode2 code2 0 pwl(0 0 1n 0 1.05n {vdd*floor(code/4)})
vcode1 code1 0 pwl(0 0 1n 0 1.05n {vdd*(floor(code/2) - 2*floor(code/4))})
vcode0 code0 0 pwl(0 0 1n 0 1.05n {vdd*(code - 2*floor(code/2))})

xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vctrl code2 code1 code0 vbp b3 b4 b5 b6
+ vdd_line 0 dll_line

* the taps' real loads, as in dll_top: one receiver a tap, four lanes on t1 to t4, and the
* lane buffers' bypass inputs on t0
xd2s0 t0p t0n c0 vdd 0 dll_d2s
xd2s1 t1p t1n c1 vdd 0 dll_d2s
xd2s2 t2p t2n c2 vdd 0 dll_d2s
xd2s3 t3p t3n c3 vdd 0 dll_d2s
xd2s4 t4p t4n c4 vdd 0 dll_d2s
xinterp0 t4p t4n t2p t2n t1p t1n t3p t3n 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix0p mix0n vctrl vdd 0 dll_interp
xinterp1 t4p t4n t2p t2n t1p t1n t3p t3n vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix1p mix1n vctrl vdd 0 dll_interp
xinterp2 t4p t4n t2p t2n t1p t1n t3p t3n vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix2p mix2n vctrl vdd 0 dll_interp
xinterp3 t4p t4n t2p t2n t1p t1n t3p t3n 0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix3p mix3n vctrl vdd 0 dll_interp
xlanebuf0 mix0p mix0n t0p t0n 0 lane0 vdd 0 dll_lanebuf
xlanebuf1 mix1p mix1n t0p t0n 0 lane1 vdd 0 dll_lanebuf
xlanebuf2 mix2p mix2n t0p t0n 0 lane2 vdd 0 dll_lanebuf
xlanebuf3 mix3p mix3n t0p t0n 0 lane3 vdd 0 dll_lanebuf
cwire_t0p t0p 0 15f
cwire_t0n t0n 0 15f
cwire_t1p t1p 0 15f
cwire_t1n t1n 0 15f
cwire_t2p t2p 0 15f
cwire_t2n t2n 0 15f
cwire_t3p t3p 0 15f
cwire_t3n t3n 0 15f
cwire_t4p t4p 0 15f
cwire_t4n t4n 0 15f

.save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(vctrl) i(vline)

.control
set wr_vecnames
set wr_singlescale
foreach band_code 0 1 2 3 4
  alterparam code = $band_code
  alterparam clamp = 0
  reset
  * to t_stop, 5 ns and 83 periods
  let step = 1 / ((400 + 100 * $band_code) * 1e6) / 50
  let stop = 5e-9 + 83 / ((400 + 100 * $band_code) * 1e6)
  tran $&step $&stop
  let t0 = v(t0p) - v(t0n)
  let t1 = v(t1p) - v(t1n)
  let t2 = v(t2p) - v(t2n)
  let t3 = v(t3p) - v(t3n)
  let t4 = v(t4p) - v(t4n)
  * vline runs from vdd into the line, so its current is the negative of a supply's
  let line_current = -i(vline)
  wrdata dline_$band_code t0 t1 t2 t3 t4 v(vctrl) line_current
  * ngspice reports only the analysis since the last reset, so print each one's time
  rusage time
end
foreach clamp_code 4 5 6 7
  alterparam code = $clamp_code
  alterparam clamp = 1
  reset
  * to t_stop, 5 ns and 32 periods
  let step = 1 / 800e6 / 50
  let stop = 5e-9 + 32 / 800e6
  tran $&step $&stop
  let t0 = v(t0p) - v(t0n)
  let t1 = v(t1p) - v(t1n)
  let t2 = v(t2p) - v(t2n)
  let t3 = v(t3p) - v(t3n)
  let t4 = v(t4p) - v(t4n)
  wrdata dline_clamp_$clamp_code t0 t1 t2 t3 t4 v(vctrl)
  if $clamp_code = 7
    rusage all
  else
    rusage time
  end
end
.endc
.end
