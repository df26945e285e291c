amaryl-taps delay line over band code and control voltage
.include ip/dll_stage.sp
.include ip/dll_rbias.sp
.include ip/dll_bandec.sp
.include ip/dll_d2s.sp
.include ip/dll_interp.sp
.include ip/dll_lanebuf.sp
.include ip/dll_line.sp

* Each band runs at its own input rate, 400 MHz in band 0 to 800 MHz in band 4, because the
* line's delay depends on the input rate. The line starts at 0.70 of vdd.
* vctrl holds 0.70, 0.68 and 0.66 of vdd for about four cycles each, and each level is read on
* the chains of edges that start two cycles after it arrives. The first level lasts six and a
* half cycles, because at ss_hot the first edge crosses the whole line only two cycles after
* the clock starts.
* Below 0.60 of vdd vctrl ramps to 0.42 of vdd over 54 cycles, and the bottom of each band is
* read on the ramp, with vctrl taken at each chain's first edge. The ramp was set for the first
* replica bias, which followed vctrl only over tens of ns there, and is kept until the line is
* read as a staircase of held levels.
* The invalid codes 5 to 7 and a second run of code 4 take a ramp three times faster from 0.72
* to 0.43 of vdd, so that each invalid code meets the same drive as code 4.
.param code = 4
.param clamp = 0
.param fin = {(400 + 100 * min(code, 4)) * 1e6}
.param period = {1 / fin}
.param t_clock = {0.5n + 4.5n * clamp}

* supplies, the line on its own source for its power
vsupply vdd 0 {vdd}
vline vdd vdd_line 0

* control levels in periods after the clock starts, the band schedule when clamp is 0
vband vctrl clamp_level pwl(0 {0.70*vdd*(1-clamp)}
+ {t_clock+6.5*period} {0.70*vdd*(1-clamp)} {t_clock+7.0*period} {0.68*vdd*(1-clamp)}
+ {t_clock+11.2*period} {0.68*vdd*(1-clamp)} {t_clock+11.7*period} {0.66*vdd*(1-clamp)}
+ {t_clock+15.9*period} {0.66*vdd*(1-clamp)} {t_clock+21.9*period} {0.60*vdd*(1-clamp)}
+ {t_clock+75.9*period} {0.42*vdd*(1-clamp)})
* and the clamp schedule when clamp is 1
vclamp clamp_level 0 pwl(0 {0.72*vdd*clamp}
+ {t_clock+3*period} {0.72*vdd*clamp} {t_clock+10*period} {0.65*vdd*clamp}
+ {t_clock+15*period} {0.60*vdd*clamp} {t_clock+32*period} {0.43*vdd*clamp})

* input clock through 100 ohm a side, 50 ps edges
vclock_p clock_p 0 pulse(0.4 0.8 {t_clock} 50p 50p {period/2-50p} {period})
vclock_n clock_n 0 pulse(0.8 0.4 {t_clock} 50p 50p {period/2-50p} {period})
rclock_p clock_p inp 100
rclock_n clock_n inn 100

* band code from bench sources, held from the start in the band runs
* The clamp runs start from code 0 and step to their code at 1 ns, 4 ns before the clock, so
* that every code starts from one state. Started at code 7 at ss_hot, S2 stayed latched.
vcode2 code2 0 pwl(0 {vdd*floor(code/4)*(1-clamp)} 1n {vdd*floor(code/4)*(1-clamp)}
+ 1.05n {vdd*floor(code/4)})
vcode1 code1 0 pwl(0 {vdd*(floor(code/2) - 2*floor(code/4))*(1-clamp)} 1n {vdd*(floor(code/2) - 2*floor(code/4))*(1-clamp)}
+ 1.05n {vdd*(floor(code/2) - 2*floor(code/4))})
vcode0 code0 0 pwl(0 {vdd*(code - 2*floor(code/2))*(1-clamp)} 1n {vdd*(code - 2*floor(code/2))*(1-clamp)}
+ 1.05n {vdd*(code - 2*floor(code/2))})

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
* Below 0 C a step of a fiftieth of a period makes ngspice reject steps on this line and take
* eleven iterations a point. There the step is held to a seventy-fifth, which ran the clamp run
* of code 4 at ff_cold in 129 s against 187 s, while at tt a hundredth doubled the time.
let max_step_scale = 1
if $temp < 0
  let max_step_scale = 50/75
end
foreach band_code 0 1 2 3 4
  alterparam code = $band_code
  alterparam clamp = 0
  reset
  * to the end of the band schedule, 75.9 periods after the clock at 0.5 ns
  let step = 1 / ((400 + 100 * $band_code) * 1e6) / 50
  let stop = 0.5e-9 + 75.9 / ((400 + 100 * $band_code) * 1e6)
  let max_step = step*max_step_scale
  tran $&step $&stop 0 $&max_step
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
  * to the end of the clamp schedule, 32 periods after the clock at 5 ns
  let step = 1 / 800e6 / 50
  let stop = 5e-9 + 32 / 800e6
  let max_step = step*max_step_scale
  tran $&step $&stop 0 $&max_step
  let t0 = v(t0p) - v(t0n)
  let t1 = v(t1p) - v(t1n)
  let t2 = v(t2p) - v(t2n)
  let t3 = v(t3p) - v(t3n)
  let t4 = v(t4p) - v(t4n)
  wrdata dline_clamp_$clamp_code t0 t1 t2 t3 t4 v(vctrl)
  rusage time
end
.endc
.end
