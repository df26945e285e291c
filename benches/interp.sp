interp bench: line trimmed to one period, one lane interpolator and buffer stepped over all 64 codes
.include trim.inc

.include ip/dll_stage.sp
.include ip/dll_rbias.sp
.include ip/dll_bandec.sp
.include ip/dll_line.sp
.include ip/dll_d2s.sp
.include ip/dll_interp.sp
.include ip/dll_lanebuf.sp
.include benches/flop_clock_pin.sp

* timing
* Each code is held for a slot of three cycles because a side that comes back from no
* current needs about 3 ns to recharge its tail. The last edge of a slot is measured, and at
* 800 MHz it lay within 0.04 LSB of the fourth edge of a four-cycle slot.
.param period={1e-6/fin_mhz}
.param slot_cycles=3
.param slot={slot_cycles*period}
* Every run starts from ngspice's operating point at its trial level, where the line's delay
* settles within 0.1 ps by the fourth edge. After an approach from VC_HI the lane's edge at
* code 0 moved 2.3 ps between the first and the last slot at ss_hot and 800 MHz.
.param start={12.5*period}
.param vtrim={trim_guess}
.param edge=50p
vperiod period_probe 0 {period}
vslot slot_probe 0 {slot}
vstart start_probe 0 {start}
vguess guess_probe 0 {trim_guess}
vgain gain_probe 0 {trim_gain*1e9}

* band code from trim.inc
vcode2 code2 0 {vdd*floor(band/4)}
vcode1 code1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vcode0 code0 0 {vdd*(band - 2*floor(band/2))}

* supplies
vdd vdd 0 {vdd}
vdd_interp vdd_interp 0 {vdd}
vdd_lane vdd_lane 0 {vdd}
vdd_load vdd_load 0 {vdd}
vctrl vctrl 0 {vtrim}

* input clock through 100 ohm a side
vclkp clkp 0 pulse(0.4 0.8 0 {edge} {edge} {period/2-edge} {period})
vclkn clkn 0 pulse(0.8 0.4 0 {edge} {edge} {period/2-edge} {period})
rclkp clkp inp 100
rclkn clkn inn 100

* line
xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vctrl code2 code1 code0 vbp b3 b4 b5 b6 vdd 0
+ dll_line

* tap receivers and their next stages
xd2s0 t0p t0n c0 vdd 0 dll_d2s
xd2s1 t1p t1n c1 vdd 0 dll_d2s
xd2s2 t2p t2n c2 vdd 0 dll_d2s
xd2s3 t3p t3n c3 vdd 0 dll_d2s
xd2s4 t4p t4n c4 vdd 0 dll_d2s
cc0 c0 0 10f
cc1 c1 0 10f
cc2 c2 0 10f
cc3 c3 0 10f
cc4 c4 0 10f

* tap wires to the four lanes
cwire_t1p t1p 0 10f
cwire_t1n t1n 0 10f
cwire_t2p t2p 0 10f
cwire_t2n t2n 0 10f
cwire_t3p t3p 0 10f
cwire_t3n t3n 0 10f
cwire_t4p t4p 0 10f
cwire_t4n t4n 0 10f

* lane under test
* The lane clocks four flip-flops on a supply of their own, so that vdd_lane carries the buffer alone.
xlane t4p t4n t2p t2n t1p t1n t3p t3n sela selb w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2
+ w1 w0 mixp mixn vctrl vdd_interp 0 dll_interp
xbuf mixp mixn t0p t0n 0 lane vdd_lane 0 dll_lanebuf
xflop0 lane vdd_load 0 flop_clock_pin
xflop1 lane vdd_load 0 flop_clock_pin
xflop2 lane vdd_load 0 flop_clock_pin
xflop3 lane vdd_load 0 flop_clock_pin
clane lane 0 30f

* other three lanes at fixed codes 8, 24 and 40, so every tap carries four inputs
xdummy1 t4p t4n t2p t2n t1p t1n t3p t3n 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ dummy1p dummy1n vctrl vdd 0 dll_interp
xdummy2 t4p t4n t2p t2n t1p t1n t3p t3n vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ dummy2p dummy2n vctrl vdd 0 dll_interp
xdummy3 t4p t4n t2p t2n t1p t1n t3p t3n vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ dummy3p dummy3n vctrl vdd 0 dll_interp

* code sources
* Code c holds from start + c*slot, and code 64 is code 0 again after the wrap. Bit w(i) is set
* for codes i+1 to 31-i of every 32, sela for quadrants 1 and 2, selb for quadrants 2 and 3.
vsela sela 0 pulse(0 {vdd} {start+16*slot} {edge} {edge} {32*slot-edge} {64*slot})
vselb selb 0 pulse(0 {vdd} {start+32*slot} {edge} {edge} {32*slot-edge} {64*slot})
vw0 w0 0 pulse(0 {vdd} {start+1*slot} {edge} {edge} {31*slot-edge} {32*slot})
vw1 w1 0 pulse(0 {vdd} {start+2*slot} {edge} {edge} {29*slot-edge} {32*slot})
vw2 w2 0 pulse(0 {vdd} {start+3*slot} {edge} {edge} {27*slot-edge} {32*slot})
vw3 w3 0 pulse(0 {vdd} {start+4*slot} {edge} {edge} {25*slot-edge} {32*slot})
vw4 w4 0 pulse(0 {vdd} {start+5*slot} {edge} {edge} {23*slot-edge} {32*slot})
vw5 w5 0 pulse(0 {vdd} {start+6*slot} {edge} {edge} {21*slot-edge} {32*slot})
vw6 w6 0 pulse(0 {vdd} {start+7*slot} {edge} {edge} {19*slot-edge} {32*slot})
vw7 w7 0 pulse(0 {vdd} {start+8*slot} {edge} {edge} {17*slot-edge} {32*slot})
vw8 w8 0 pulse(0 {vdd} {start+9*slot} {edge} {edge} {15*slot-edge} {32*slot})
vw9 w9 0 pulse(0 {vdd} {start+10*slot} {edge} {edge} {13*slot-edge} {32*slot})
vw10 w10 0 pulse(0 {vdd} {start+11*slot} {edge} {edge} {11*slot-edge} {32*slot})
vw11 w11 0 pulse(0 {vdd} {start+12*slot} {edge} {edge} {9*slot-edge} {32*slot})
vw12 w12 0 pulse(0 {vdd} {start+13*slot} {edge} {edge} {7*slot-edge} {32*slot})
vw13 w13 0 pulse(0 {vdd} {start+14*slot} {edge} {edge} {5*slot-edge} {32*slot})
vw14 w14 0 pulse(0 {vdd} {start+15*slot} {edge} {edge} {3*slot-edge} {32*slot})
vw15 w15 0 pulse(0 {vdd} {start+16*slot} {edge} {edge} {1*slot-edge} {32*slot})

* Only the vectors that the control block and the post script read are kept: with every node
* saved, one run takes up to 10 GB and parallel runs are killed for memory.
.save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(mixp) v(mixn)
.save v(lane) i(vdd_interp) i(vdd_lane) v(period_probe) v(slot_probe) v(start_probe) v(vdd)
.save v(guess_probe) v(gain_probe)

.control
set wr_vecnames
set wr_singlescale

* timing from the probes, since parameters are not visible here
* Loop state lives in the const plot, because every tran opens a plot of its own.
op
set period_value = "$&v(period_probe)"
set slot_value = "$&v(slot_probe)"
set start_value = "$&v(start_probe)"
set vdd_value = "$&v(vdd)"
set guess_value = "$&v(guess_probe)"
set gain_value = "$&v(gain_probe)"
setplot const
let period = $period_value
let total = $start_value + 65*$slot_value
let step = period/100
let trim_stop = 10*period
let measured_edge = 7
let vlow = 0.44*$vdd_value
let vhigh = 0.70*$vdd_value
let vtrial = $guess_value
let slope = $gain_value*1e-9
let best_v = vtrial
let best_error = 2*period
let previous_v = 0
let previous_error = 0
let trials = 0

* trim the line to one period
* The first trial runs where the committed fit gives one period, and each next one steps along
* the line's slope, the fit's K_DL after the first trial and the slope between the last two
* after that. The trim stops within a 64th of an LSB, at a rail it has met twice, or after five
* trials. A stop at 0.3 ps took all five trials at tt and 400 MHz in band 0 and still ended
* 0.5 ps off.
* Each trial runs 10 cycles from the operating point and measures the seventh edge.
* D is t4 less t0 for the same input edge, found tap by tap as the first edge after the
* previous tap's, so that no stage delay near half a period can pair the wrong edges. A line
* that no longer switches in the second half of the run reads as too long, so that no measure
* fails.
while trials < 5
  setplot const
  alterparam vtrim = $&vtrial
  reset
  tran $&step $&trim_stop 0 $&step
  * ngspice reports only the analysis since the last reset, so each trial prints its own time
  rusage time
  let points = length(time)
  let t0_late = v(t0p)[floor(points/2), points - 1] - v(t0n)[floor(points/2), points - 1]
  let t4_late = v(t4p)[floor(points/2), points - 1] - v(t4n)[floor(points/2), points - 1]
  let delay_now = 2*$period_value
  if vecmax(t0_late) > 0.05 & vecmin(t0_late) < -0.05 & vecmax(t4_late) > 0.05 & vecmin(t4_late) < -0.05
    meas tran t0_edge when v(t0p)=v(t0n) rise=$&measured_edge
    meas tran t1_edge when v(t1p)=v(t1n) rise=1 td=$&t0_edge
    meas tran t2_edge when v(t2p)=v(t2n) rise=1 td=$&t1_edge
    meas tran t3_edge when v(t3p)=v(t3n) rise=1 td=$&t2_edge
    meas tran t4_edge when v(t4p)=v(t4n) rise=1 td=$&t3_edge
    let delay_now = t4_edge - t0_edge
  end
  set delay_value = "$&delay_now"
  setplot const
  let trials = trials + 1
  let trial_error = $delay_value - period
  echo trial $&trials at $&vtrial V is off by $&trial_error s
  if abs(trial_error) < abs(best_error)
    let best_v = vtrial
    let best_error = trial_error
  end
  if abs(trial_error) < period/4096
    break
  end
  if trials > 1
    let secant = (trial_error - previous_error)/(vtrial - previous_v)
    if secant < 0
      let slope = secant
    end
  end
  let previous_v = vtrial
  let previous_error = trial_error
  let vtrial = vtrial - trial_error/slope
  if vtrial < vlow
    let vtrial = vlow
  end
  if vtrial > vhigh
    let vtrial = vhigh
  end
  if abs(vtrial - previous_v) < 1e-6
    break
  end
end
let vctrl_trim = best_v
let trim_error_ps = best_error*1e12
print vctrl_trim
print trim_error_ps
print trials

* all codes at the trimmed control voltage
alterparam vtrim = $&vctrl_trim
reset
tran $&step $&total 0 $&step
wrdata interp.dat v(t0p) v(t0n) v(mixp) v(mixn) v(lane) i(vdd_interp) i(vdd_lane) v(period_probe) v(slot_probe) v(start_probe) v(vdd)
rusage all
.endc
.end
