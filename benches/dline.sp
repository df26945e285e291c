delay line over band code and control voltage
.include ip/dll_stage.sp
.include ip/dll_rbias.sp
.include ip/dll_bandec.sp
.include ip/dll_line.sp
.include ip/dll_d2s.sp
.include ip/dll_interp.sp

* supplies, the line on its own source for power
vsupply vdd 0 {vdd}
vline vdd vdd_line 0
vctrl vctrl 0 {0.58*vdd}

* input clock through 100 ohm a side, 50 ps edges, period set from the control block
* The clock starts after 12 ns, once the replica bias has settled on the new code, so that
* the n-th edges of t0 and t4 are the same edge.
vclock_p clock_p 0 pulse(0.4 0.8 12n 50p 50p 0.95n 2n)
vclock_n clock_n 0 pulse(0.8 0.4 12n 50p 50p 0.95n 2n)
rclock_p clock_p inp 100
rclock_n clock_n inn 100

* band code, stepped from code 0 at 0.2 ns with 100 ps edges
vcode2 code2 0 pwl(0 0 0.2n 0 0.3n 0)
vcode1 code1 0 pwl(0 0 0.2n 0 0.3n 0)
vcode0 code0 0 pwl(0 0 0.2n 0 0.3n 0)

xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vctrl code2 code1 code0 vbp b3 b4 b5 b6
+ vdd_line 0 dll_line

* one receiver a tap
xd2s0 t0p t0n c0 vdd 0 dll_d2s
xd2s1 t1p t1n c1 vdd 0 dll_d2s
xd2s2 t2p t2n c2 vdd 0 dll_d2s
xd2s3 t3p t3n c3 vdd 0 dll_d2s
xd2s4 t4p t4n c4 vdd 0 dll_d2s

* four lane interpolators on t1 to t4, held at code 0
xinterp0 t4p t4n t2p t2n t1p t1n t3p t3n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mix0p mix0n vctrl vdd 0
+ dll_interp
xinterp1 t4p t4n t2p t2n t1p t1n t3p t3n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mix1p mix1n vctrl vdd 0
+ dll_interp
xinterp2 t4p t4n t2p t2n t1p t1n t3p t3n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mix2p mix2n vctrl vdd 0
+ dll_interp
xinterp3 t4p t4n t2p t2n t1p t1n t3p t3n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mix3p mix3n vctrl vdd 0
+ dll_interp

* t0 feeds the four lane buffers' bypass inputs instead, about 8 fF of gate a side
cload_t0p t0p 0 8f
cload_t0n t0n 0 8f

* tap wires past the four lanes, as in the top level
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

.control
set wr_vecnames
set wr_singlescale
op
let supply_op = v(vdd)
setplot const
let supply = op1.supply_op
destroy all
let fractions = vector(7)
let fractions[0] = 0.44
let fractions[1] = 0.48
let fractions[2] = 0.52
let fractions[3] = 0.56
let fractions[4] = 0.60
let fractions[5] = 0.66
let fractions[6] = 0.70
let npoint = 8 * 7
let out_code = vector(npoint)
let out_vctrl = vector(npoint)
let out_delay = vector(npoint)
let out_period = vector(npoint)
let out_power = vector(npoint)
let out_swing = vector(npoint)
let guess = vector(8) * 0 + 2e-9
let period = vector(2)
let settled = vector(2)
let point = 0
let f = 0
while f < 7
  let vc = fractions[f] * supply
  alter vctrl dc = $&vc
  let code = 0
  while code < 8
    let bit2 = floor(code / 4)
    let bit1 = floor(code / 2) - 2 * bit2
    let bit0 = code - 2 * floor(code / 2)
    let level2 = bit2 * supply
    let level1 = bit1 * supply
    let level0 = bit0 * supply
    alter @vcode2[pwl] = [ 0 0 0.2e-9 0 0.3e-9 $&level2 ]
    alter @vcode1[pwl] = [ 0 0 0.2e-9 0 0.3e-9 $&level1 ]
    alter @vcode0[pwl] = [ 0 0 0.2e-9 0 0.3e-9 $&level0 ]
    * codes 5 to 7 run at the period that code 4 settled on, so only the decoder can differ
    if code > 4
      let period[0] = guess[4]
      let passes = 1
    else
      let period[0] = guess[code]
      let passes = 2
    end
    let pass = 0
    while pass < passes
      let high = period[0] / 2 - 50e-12
      let per = period[0]
      alter @vclock_p[pulse] = [ 0.4 0.8 12e-9 50e-12 50e-12 $&high $&per ]
      alter @vclock_n[pulse] = [ 0.8 0.4 12e-9 50e-12 50e-12 $&high $&per ]
      let last = 4
      let stop = 12e-9 + last * per + 4.5e-9
      let step = per / 60
      let begin = 12e-9 + (last - 2) * per
      let finish = 12e-9 + last * per
      tran $&step $&stop 0 $&step
      let ref = v(t0p) - v(t0n)
      let tap = v(t4p) - v(t4n)
      meas tran ref_rise when ref = 0 rise = $&last
      meas tran tap_rise when tap = 0 rise = $&last
      meas tran ref_fall when ref = 0 fall = $&last
      meas tran tap_fall when tap = 0 fall = $&last
      meas tran supply_current avg i(vline) from = $&begin to = $&finish
      meas tran tap_max max v(t2p) from = $&begin to = $&finish
      meas tran tap_min min v(t2p) from = $&begin to = $&finish
      let delay = (tap_rise - ref_rise + tap_fall - ref_fall) / 2
      let settled[0] = abs(delay - per) / per
      let period[0] = min(max(delay, 1e-9), 4e-9)
      let out_code[point] = code
      let out_vctrl[point] = vc
      let out_delay[point] = delay
      let out_period[point] = per
      let out_power[point] = supply_current * supply
      let out_swing[point] = tap_max - tap_min
      destroy all
      let pass = pass + 1
      if settled[0] < 0.04
        let pass = passes
      end
    end
    let guess[code] = period[0]
    let point = point + 1
    let code = code + 1
  end
  let f = f + 1
end
setplot new
let point = vector(npoint)
let band_code = const.out_code
let control = const.out_vctrl
let line_delay = const.out_delay
let input_period = const.out_period
let line_power = const.out_power
let tap_swing = const.out_swing
setscale point
wrdata dline_raw band_code control line_delay input_period line_power tap_swing
.endc
.end
