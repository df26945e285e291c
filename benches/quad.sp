quad bench: line at 800 MHz under mismatch, tap spacings read where the line delay is one period

.include ip/dll_stage.sp
.include ip/dll_rbias.sp
.include ip/dll_bandec.sp
.include ip/dll_line.sp
.include ip/dll_d2s.sp
.include ip/dll_interp.sp
.include ip/dll_tapload.sp

.param fin_mhz=800

* band 4 until the band table takes over
.param band=4
.param period={1e-6/fin_mhz}
.param edge=50p

* trim schedule
* The line approaches its first trim level from VC_HI, as after a release, because a line
* started cold near one period can come up with its swing collapsed. It is measured over one
* cycle at each trim point in the same transient, vctrl steps between them, and the post script
* reads the spacings over two cycles at the last level.
.param ramp_top={0.70*vdd}
.param first_level={0.54*vdd}
.param approach_start=2n
.param approach_end=12n
.param first_cycles=16
.param point_cycles=6
.param trim_points=3
.param read_start={approach_end + (first_cycles + trim_points*point_cycles)*period}
.param read_end={read_start + 2*period}
vperiod period_probe 0 {period}
vstart start_probe 0 {read_start}
vend end_probe 0 {read_end}
vfirst first_probe 0 {approach_end + first_cycles*period}
vpoint point_probe 0 {point_cycles*period}
vpoints points_probe 0 {trim_points}

* A relative tolerance of 3e-3 moves the spacings by under 0.2 ps at tt against the default and
* saves about a fifth of the run.
.options reltol=3e-3

vcode2 code2 0 {vdd*floor(band/4)}
vcode1 code1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vcode0 code0 0 {vdd*(band - 2*floor(band/2))}

* supplies
vdd vdd 0 {vdd}
* vctrl is a trim level that the control block alters between trim points, with the approach
* from VC_HI added in series
vlevel level 0 {first_level}
vctrl vctrl level pwl(0 {ramp_top - first_level} {approach_start} {ramp_top - first_level} {approach_end} 0)

* input clock through 100 ohm a side
vclkp clkp 0 pulse(0.4 0.8 0 {edge} {edge} {period/2-edge} {period})
vclkn clkn 0 pulse(0.8 0.4 0 {edge} {edge} {period/2-edge} {period})
rclkp clkp inp 100
rclkn clkn inn 100

* line
xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vctrl code2 code1 code0 vbp b3 b4 b5 b6 vdd 0
+ dll_line

* tap receivers, each into the detector or sampler load of the core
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

* four lanes on t1 to t4 as in the top level
* The lanes hold codes 8, 24, 40 and 56, mid-quadrant in each quadrant, so every tap carries
* four inputs with half their units steered on. Each output sees the lane buffer's input.
xlane0 t4p t4n t2p t2n t1p t1n t3p t3n 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix0p mix0n vctrl vdd 0 dll_interp
xlane1 t4p t4n t2p t2n t1p t1n t3p t3n vdd 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix1p mix1n vctrl vdd 0 dll_interp
xlane2 t4p t4n t2p t2n t1p t1n t3p t3n vdd vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix2p mix2n vctrl vdd 0 dll_interp
xlane3 t4p t4n t2p t2n t1p t1n t3p t3n 0 vdd 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ mix3p mix3n vctrl vdd 0 dll_interp
cmix0p mix0p 0 5f
cmix0n mix0n 0 5f
cmix1p mix1p 0 5f
cmix1n mix1n 0 5f
cmix2p mix2p 0 5f
cmix2n mix2n 0 5f
cmix3p mix3p 0 5f
cmix3n mix3n 0 5f

* four tap loads on t0
xtapload0 t0p t0n vctrl vdd 0 dll_tapload
xtapload1 t0p t0n vctrl vdd 0 dll_tapload
xtapload2 t0p t0n vctrl vdd 0 dll_tapload
xtapload3 t0p t0n vctrl vdd 0 dll_tapload

* tap wires past four lanes, about 150 um each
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

.nodeset v(t0p)=0 v(t0n)={0.9*ramp_top} v(t1p)=0 v(t1n)={0.9*ramp_top} v(t2p)=0 v(t2n)={0.9*ramp_top}
.nodeset v(t3p)=0 v(t3n)={0.9*ramp_top} v(t4p)=0 v(t4n)={0.9*ramp_top}

.save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(vctrl)
.save v(period_probe) v(start_probe) v(end_probe) v(first_probe) v(point_probe) v(points_probe)
.save v(level) v(vdd)

.control
set wr_vecnames
set wr_singlescale

* timing from the probes, since parameters are not visible here
op
set period_value = "$&v(period_probe)"
set end_value = "$&v(end_probe)"
set first_value = "$&v(first_probe)"
set point_value = "$&v(point_probe)"
set points_value = "$&v(points_probe)"
set vdd_value = "$&v(vdd)"
set level_value = "$&v(level)"
setplot const
let period = $period_value
let total = $end_value + 1.5*period
let step = period/40
let vlow = 0.44*$vdd_value
let vhigh = 0.70*$vdd_value
let level = $level_value
let measure_at = $first_value
let points = $points_value

* trim the line to one period
* As in the interp bench, each point measures one whole cycle that ends before its stop, tap by
* tap, and a line that does not switch reads as two periods long. The first step uses a gain of
* 1.5 ps/mV, about K_DL near one period at tt, and each later step the slope between the last
* two points, falling back to 1.5 ps/mV below a fifth of it. Each step is held within 0.05 vdd
* and every level within 0.44 to 0.70 vdd.
let gain = 1.5e-9
let step_limit = 0.05*$vdd_value
let previous_level = level
let previous_delay = 0
let held = 0
let point = 0
stop when time = $&measure_at
tran $&step $&total 0 $&step
while point < points
  setplot tran1
  let window = $&measure_at - 2.5*$&period
  meas tran t0_high max v(t0p) from=$&window to=$&measure_at
  meas tran t0_low min v(t0p) from=$&window to=$&measure_at
  meas tran t4_high max v(t4p) from=$&window to=$&measure_at
  meas tran t4_low min v(t4p) from=$&window to=$&measure_at
  let delay_now = 2*$&period
  if t0_high - t0_low > 0.1 & t4_high - t4_low > 0.1
    meas tran t0_edge when v(t0p)=v(t0n) rise=1 td=$&window
    meas tran t1_edge when v(t1p)=v(t1n) rise=1 td=$&t0_edge
    meas tran t2_edge when v(t2p)=v(t2n) rise=1 td=$&t1_edge
    meas tran t3_edge when v(t3p)=v(t3n) rise=1 td=$&t2_edge
    meas tran t4_edge when v(t4p)=v(t4n) rise=1 td=$&t3_edge
    let delay_now = t4_edge - t0_edge
  end
  set delay_value = "$&delay_now"
  setplot const
  let delay = $delay_value
  let error = delay - period
  let trim_point_error_ps = error*1e12
  print trim_point_error_ps
  let slope = gain
  if point > 0
    if abs(level - previous_level) > 1e-3
      let slope = (previous_delay - delay)/(level - previous_level)
      if slope > 0.2*1.5e-9
        let gain = slope
      else
        let gain = 1.5e-9
      end
    end
  end
  let move = error/gain
  if move > step_limit
    let move = step_limit
  end
  if move < -step_limit
    let move = -step_limit
  end
  * A step that moved the delay against the tuning curve went past its turn, so the level
  * goes back to the better point and holds there, where the line ends short of one period.
  if point > 0 & slope <= 0 & abs(error) > abs(previous_delay - period)
    let held = 1
    let move = previous_level - level
  end
  if held = 0
    let previous_level = level
    let previous_delay = delay
  else
    let move = previous_level - level
  end
  * the first step is at least 0.005 vdd, so that the second point gives a usable slope
  if point = 0 & abs(move) < 0.005*$vdd_value
    if error < 0
      let move = -0.005*$vdd_value
    else
      let move = 0.005*$vdd_value
    end
  end
  let level = level + move
  if level < vlow
    let level = vlow
  end
  if level > vhigh
    let level = vhigh
  end
  alter vlevel dc = $&level
  let point = point + 1
  if point < points
    let measure_at = measure_at + $point_value
    stop when time = $&measure_at
  end
  resume
end
let vctrl_trim = level
let trim_trials = points
print vctrl_trim
print trim_trials

setplot tran1
wrdata quad.dat v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(vctrl) v(period_probe) v(start_probe) v(end_probe)
rusage all
.endc
.end
