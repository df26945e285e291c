amaryl-taps replica bias answer to steps of vctrl
.include ip/dll_stage.sp
.include ip/dll_rbias.sp
.include ip/dll_bandec.sp
.include ip/dll_d2s.sp
.include ip/dll_interp.sp
.include ip/dll_lanebuf.sp

* Each band runs at its own input rate, 400 MHz in band 0 and 800 MHz in band 4. vctrl holds
* VC_PRE, steps up 20 mV, moves to VC_SRCH and steps up 20 mV, then moves to VC_LO
* and steps to VC_HI. Every hold and step lasts a whole number of input cycles from the clock's
* start, so each step lands on a rising input edge, and the moves of 0.5 ns are taken out of the
* hold that follows them.
* The hold at VC_SRCH is the longest, because there the line is near the level where its swing
* falls away and vbp creeps for several cycles after the move.
* vbp slews for most of the step to VC_HI, and the hold after it lets it settle to be read.
.param code = 4
.param start_hold = 6
.param search_hold = 16
.param low_hold = 10
.param small_step = 8
.param range_step = 12
.param fin = {(400 + 100 * min(code, 4)) * 1e6}
.param period = {1 / fin}
.param t_clock = 0.5n
.param preset_at = {t_clock + start_hold*period}
.param search_from = {preset_at + small_step*period}
.param search_at = {search_from + search_hold*period}
.param low_from = {search_at + small_step*period}
.param range_at = {low_from + low_hold*period}

* supplies, the replica bias on a source of its own for its current
vsupply vdd 0 {vdd}
vbias vdd vdd_bias 0

* control levels in cycles after the clock starts
vcontrol vctrl 0 pwl(0 {0.66*vdd}
+ {preset_at} {0.66*vdd} {preset_at+20p} {0.66*vdd+0.02}
+ {search_from} {0.66*vdd+0.02} {search_from+0.5n} {0.50*vdd}
+ {search_at} {0.50*vdd} {search_at+20p} {0.50*vdd+0.02}
+ {low_from} {0.50*vdd+0.02} {low_from+0.5n} {0.44*vdd}
+ {range_at} {0.44*vdd} {range_at+200p} {0.70*vdd})

* The source's value is the end of the schedule, so that the .control block reads the stop time
* from the params after each reset.
vschedule_end schedule_end 0 {range_at+range_step*period}

* input clock through 100 ohm a side, 50 ps edges
vclock_p clock_p 0 pulse(0.4 0.8 {t_clock} 50p 50p {period/2-50p} {period})
vclock_n clock_n 0 pulse(0.8 0.4 {t_clock} 50p 50p {period/2-50p} {period})
rclock_p clock_p inp 100
rclock_n clock_n inn 100

* band code, held from the start
vcode2 code2 0 {vdd*floor(code/4)}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}

* The line is written out here as ip/dll_line.sp builds it, so that the bias has a supply of
* its own.
* stages
xs0 inp inn t0p t0n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs1 t0p t0n t1p t1n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs2 t1p t1n t2p t2n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs3 t2p t2n t3p t3n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage
xs4 t3p t3n t4p t4n vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage

* dummy stage, so t4 carries the same load as t0 to t3
xs5 t4p t4n dummyp dummyn vctrl vbp b3 b4 b5 b6 vdd 0 dll_stage

* bias and band decoder
xrbias vctrl b3 b4 b5 b6 vbp vdd_bias 0 dll_rbias
xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec

* control and bias lines along the six stages
cwire_vctrl vctrl 0 15f
cwire_vbp vbp 0 15f

* the pump's three unit sources and its replica source, which mirror vbp in the loop
* Their drains go to vctrl, near which the pump's switches hold them, so each source conducts
* and loads vbp with the gate of a saturated device.
xpump_source1 vctrl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpump_source2 vctrl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpump_source3 vctrl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpump_replica vctrl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

.save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(vctrl) v(vbp)
+ i(vbias)

.control
set wr_vecnames
set wr_singlescale
* Below 0 C a step of a fiftieth of a period makes ngspice reject steps on this line and take
* eleven iterations a point, so there the step is held to a seventy-fifth, as in dline.sp.
let max_step_scale = 1
if $temp < 0
  let max_step_scale = 50/75
end
foreach band_code 0 4
  alterparam code = $band_code
  reset
  let time_step = 1 / ((400 + 100 * $band_code) * 1e6) / 50
  let stop = @vschedule_end[dc]
  let max_step = time_step*max_step_scale
  tran $&time_step $&stop 0 $&max_step
  let t0 = v(t0p) - v(t0n)
  let t1 = v(t1p) - v(t1n)
  let t2 = v(t2p) - v(t2n)
  let t3 = v(t3p) - v(t3n)
  let t4 = v(t4p) - v(t4n)
  * vbias runs from vdd into the bias, so its current is the negative of a supply's
  let replica_current = -i(vbias)
  wrdata replica_step_$band_code t0 t1 t2 t3 t4 v(vctrl) v(vbp) replica_current
  * ngspice reports only the analysis since the last reset, so print each one's time
  rusage time
end
.endc
.end
