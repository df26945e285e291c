amaryl-taps harmonic sampler's instant against a walking tap edge
.include ip/dll_d2s.sp
.include ip/dll_pfd.sp
.include ip/dll_tdelay.sp
.include ip/dll_sampler.sp

* Tap 0 carries the input clock, and tap 2 a clock of steps + 1 periods in steps, so that its
* edges walk a period and a quarter past the harmonic sampler's instant, a 64th of a period a
* cycle. Each tap swings from 0 V to the lock level with edges of a fifth of a period, as the
* line's taps do.
.param fin_mhz = 800
.param period = {1e-6/fin_mhz}
.param steps = 64
.param walk_period = {period * (1 + 1 / steps)}
.param level = {0.6 * vdd}
.param edge = {period / 5}
.param t_clock = 1n
.param t_walk = {t_clock + 4 * period - period / 2}
.param t_stop = {t_clock + (1.25 * steps + 6) * period}

vsupply vdd 0 {vdd}

* taps through 100 ohm a side
vtap0_p tap0_source_p 0 pulse(0 {level} {t_clock} {edge} {edge} {period / 2 - edge} {period})
vtap0_n tap0_source_n 0 pulse({level} 0 {t_clock} {edge} {edge} {period / 2 - edge} {period})
rtap0_p tap0_source_p tap0p 100
rtap0_n tap0_source_n tap0n 100
vtap2_p tap2_source_p 0 pulse(0 {level} {t_walk} {edge} {edge} {walk_period / 2 - edge} {walk_period})
vtap2_n tap2_source_n 0 pulse({level} 0 {t_walk} {edge} {edge} {walk_period / 2 - edge} {walk_period})
rtap2_p tap2_source_p tap2p 100
rtap2_n tap2_source_n tap2n 100

* receivers, detector, delay and samplers loaded as in dll_core, the feedback receiver on tap 0
xd2s0 tap0p tap0n c0 vdd 0 dll_d2s
xd2s2 tap2p tap2n c2 vdd 0 dll_d2s
xd2s4 tap0p tap0n c4 vdd 0 dll_d2s
xpfd c0 c4 vdd up upb dn dnb vdd 0 dll_pfd
xtdelay c0 c0d vdd 0 dll_tdelay
xsign c2 c0 s_sign vdd 0 dll_sampler
xharm c2 c0d s_harm vdd 0 dll_sampler
xtdelay_dummy c4 c4d vdd 0 dll_tdelay
xsign_dummy 0 c4 sign_dummy vdd 0 dll_sampler
cwire_c0 c0 0 8f
cwire_c4 c4 0 8f
cwire_c2 c2 0 6f
cwire_c0d c0d 0 3f
cwire_c4d c4d 0 3f

* pump switch gates on the detector outputs
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f

.tran {period / 50} {t_stop}

.control
set wr_vecnames
set wr_singlescale
run
let tap0 = v(tap0p) - v(tap0n)
let tap2 = v(tap2p) - v(tap2n)
wrdata sampler tap0 tap2 v(c0) v(c0d) v(c2) v(s_harm)
rusage time
.endc
.end
