amaryl-taps delay line held at levels of vctrl, one band a run
.include ip/dll_stage.sp
.include ip/dll_rbias.sp
.include ip/dll_bandec.sp
.include ip/dll_d2s.sp
.include ip/dll_interp.sp
.include ip/dll_lanebuf.sp

* schedule.inc is written by benches/dline.py for each run. Its sources vsupply, vcontrol,
* vclock_p, vclock_n and vcode2 to vcode0 give the supply, vctrl's staircase, the input clock
* edge by edge and the band code, and its params the time step, the stop and the offset of the
* vhi trip.
.include schedule.inc

* the line and the replica bias each on a source of its own for its power
vline vdd vdd_line 0
vbias vdd vdd_bias 0

* vctrl is the schedule plus an offset that the control block sets only for its second
* operating point
voffset vctrl vctrl_schedule 0
vrun_stop run_stop 0 {stop_time}
vrun_step run_step 0 {time_step}
vrun_offset run_offset 0 {vhi_offset}

* input clock through 100 ohm a side
rclock_p clock_p inp 100
rclock_n clock_n inn 100

* The line is written out here as ip/dll_line.sp builds it, so that the line and the bias
* have supplies of their own.
xs0 inp inn t0p t0n vctrl vbp b3 b4 b5 b6 vdd_line 0 dll_stage
xs1 t0p t0n t1p t1n vctrl vbp b3 b4 b5 b6 vdd_line 0 dll_stage
xs2 t1p t1n t2p t2n vctrl vbp b3 b4 b5 b6 vdd_line 0 dll_stage
xs3 t2p t2n t3p t3n vctrl vbp b3 b4 b5 b6 vdd_line 0 dll_stage
xs4 t3p t3n t4p t4n vctrl vbp b3 b4 b5 b6 vdd_line 0 dll_stage
xs5 t4p t4n dummyp dummyn vctrl vbp b3 b4 b5 b6 vdd_line 0 dll_stage
xrbias vctrl b3 b4 b5 b6 vbp vdd_bias 0 dll_rbias
xbandec code2 code1 code0 b3 b4 b5 b6 vdd 0 dll_bandec
cwire_vctrl vctrl 0 15f
cwire_vbp vbp 0 15f

* the pump's three unit sources and its replica source, which mirror vbp in the loop
* Their drains go to vctrl, near which the pump's switches hold them, so each source conducts
* and loads vbp with the gate of a saturated device.
xpump_source1 vctrl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpump_source2 vctrl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpump_source3 vctrl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpump_replica vctrl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
* Each receiver output carries 10 fF for the detector or a sampler and each lane 37 fF for its
* four flip-flops and wire. Left open, their fast edges doubled ngspice's Newton iterations a
* point at ff_cold.
cload_c0 c0 0 10f
cload_c1 c1 0 10f
cload_c2 c2 0 10f
cload_c3 c3 0 10f
cload_c4 c4 0 10f
cload_lane0 lane0 0 37f
cload_lane1 lane1 0 37f
cload_lane2 lane2 0 37f
cload_lane3 lane3 0 37f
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

.save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(c0) v(c2) v(c4)
+ v(vctrl) v(vbp) v(xrbias.replica) i(vline) i(vbias)

.control
set wr_vecnames
set wr_singlescale
* operating points at the first level and at the vhi trip, for the tail margins
op
show all : vds vdsat cgg > operating_point.txt
let offset = @vrun_offset[dc]
alter voffset dc = $&offset
op
show all : vds vdsat cgg > operating_point_vhi.txt
alter voffset dc = 0
let time_step = @vrun_step[dc]
let stop = @vrun_stop[dc]
tran $&time_step $&stop 0 $&time_step
let t0 = v(t0p) - v(t0n)
let t1 = v(t1p) - v(t1n)
let t2 = v(t2p) - v(t2n)
let t3 = v(t3p) - v(t3n)
let t4 = v(t4p) - v(t4n)
* vline and vbias run from vdd into their blocks, so their currents are the negatives of supplies'
let line_current = -i(vline)
let bias_current = -i(vbias)
let replica = v(xrbias.replica)
wrdata dline t0 t1 t2 t3 t4 v(c0) v(c2) v(c4) v(vctrl) v(vbp) replica line_current bias_current
rusage time
.endc
.end
