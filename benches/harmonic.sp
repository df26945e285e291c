amaryl-taps sign and harmonic samplers with the line short of one period and near two periods
.include ip/dll_stage.sp
.include ip/dll_rbias.sp
.include ip/dll_bandec.sp
.include ip/dll_d2s.sp
.include ip/dll_interp.sp
.include ip/dll_lanebuf.sp
.include ip/dll_pfd.sp
.include ip/dll_tdelay.sp
.include ip/dll_sampler.sp
.include ip/dll_line.sp

* The first run holds band 4 at VC_PRE, where every release starts with the line short of one
* period. The second runs band 0 while vctrl falls from 0.60 to 0.44 of vdd, so that the line
* passes through its longest delay, and through two periods where it reaches them. The samplers
* decide on every cycle and the delay to t2 is measured on the same edges, so the ramp needs no
* settling.
.param band = 4
.param fin = 800e6
.param period = {1 / fin}
.param t_clock = 1n
.param start_level = 0.66
.param end_level = 0.66
.param t_ramp = {t_clock + 4 * period}
.param t_ramp_end = {t_ramp + 6 * period}

* supply and control voltage
vsupply vdd 0 {vdd}
vctrl vctrl 0 pwl(0 {start_level * vdd} {t_ramp} {start_level * vdd} {t_ramp_end} {end_level * vdd})

* input clock through 100 ohm a side, 50 ps edges
vclock_p clock_p 0 pulse(0.4 0.8 {t_clock} 50p 50p {period/2-50p} {period})
vclock_n clock_n 0 pulse(0.8 0.4 {t_clock} 50p 50p {period/2-50p} {period})
rclock_p clock_p inp 100
rclock_n clock_n inn 100

* band code
vcode2 code2 0 {vdd * floor(band / 4)}
vcode1 code1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vcode0 code0 0 {vdd * (band - 2 * floor(band / 2))}

xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vctrl code2 code1 code0 vbp b3 b4 b5 b6
+ vdd 0 dll_line

* receivers, detector, delay and samplers as in the core
xd2s0 t0p t0n c0 vdd 0 dll_d2s
xd2s1 t1p t1n c1 vdd 0 dll_d2s
xd2s2 t2p t2n c2 vdd 0 dll_d2s
xd2s3 t3p t3n c3 vdd 0 dll_d2s
xd2s4 t4p t4n c4 vdd 0 dll_d2s
xpfd c0 c4 vdd up upb dn dnb vdd 0 dll_pfd
xtdelay c0 c0d vdd 0 dll_tdelay
xsign c2 c0 s_sign vdd 0 dll_sampler
xharm c2 c0d s_harm vdd 0 dll_sampler
xtdelay_dummy c4 c4d vdd 0 dll_tdelay
xsign_dummy 0 c4 sign_dummy vdd 0 dll_sampler
xharm_dummy 0 c4d harm_dummy vdd 0 dll_sampler
cwire_c0 c0 0 8f
cwire_c4 c4 0 8f
cwire_c2 c2 0 6f
cwire_c0d c0d 0 3f
cwire_c4d c4d 0 3f

* The pump is left out, so the detector outputs carry an estimate of its switch gates.
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f

* four lanes on t1 to t4, as in the delay-line bench
xlane0 t4p t4n t2p t2n t1p t1n t3p t3n 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix0p mix0n vctrl vdd 0 dll_interp
xlane1 t4p t4n t2p t2n t1p t1n t3p t3n vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix1p mix1n vctrl vdd 0 dll_interp
xlane2 t4p t4n t2p t2n t1p t1n t3p t3n vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix2p mix2n vctrl vdd 0 dll_interp
xlane3 t4p t4n t2p t2n t1p t1n t3p t3n 0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix3p mix3n vctrl vdd 0 dll_interp
* t0 carries the four lane buffers' bypass inputs, as in dll_top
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

.save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(vctrl)
.save v(c0) v(c0d) v(c2) v(s_sign) v(s_harm)

.control
set wr_vecnames
set wr_singlescale

* line short of one period
alterparam band = 4
alterparam start_level = 0.66
alterparam end_level = 0.66
reset
tran 25p 11n
let t0 = v(t0p) - v(t0n)
let t1 = v(t1p) - v(t1n)
let t2 = v(t2p) - v(t2n)
let t3 = v(t3p) - v(t3n)
let t4 = v(t4p) - v(t4n)
wrdata harmonic_short t0 t1 t2 t3 t4 v(vctrl) v(c0) v(c0d) v(c2) v(s_sign) v(s_harm)
rusage time

* band 0 falling through two periods
alterparam band = 0
alterparam start_level = 0.60
alterparam end_level = 0.44
reset
tran 25p 15n
let t0 = v(t0p) - v(t0n)
let t1 = v(t1p) - v(t1n)
let t2 = v(t2p) - v(t2n)
let t3 = v(t3p) - v(t3n)
let t4 = v(t4p) - v(t4n)
wrdata harmonic_double t0 t1 t2 t3 t4 v(vctrl) v(c0) v(c0d) v(c2) v(s_sign) v(s_harm)
rusage time
.endc
.end
