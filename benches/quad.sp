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

* trim ramp
* vctrl runs down from above the trim point, as after a release, because a line started cold
* near one period can come up with its swing collapsed. The post script reads every spacing at
* the moment of the ramp where the line delay passes one period. The line lags the ramp by some
* tens of picoseconds near the bottom, where its delay curve is flat, so vctrl then holds for a
* few cycles and the line reaches its full delay.
.param ramp_cycles=14
.param hold_cycles=4
.param ramp_top={0.70*vdd}
.param ramp_bottom={0.48*vdd}
.param ramp_start=2n
.param ramp_end={ramp_start + ramp_cycles*period}
.param hold_end={ramp_end + hold_cycles*period}
vperiod period_probe 0 {period}
vstart start_probe 0 {ramp_start}
vend end_probe 0 {hold_end}

* A relative tolerance of 3e-3 moves the spacings by under 0.2 ps at tt against the default and
* saves about a fifth of the run.
.options reltol=3e-3

vcode2 code2 0 {vdd*floor(band/4)}
vcode1 code1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vcode0 code0 0 {vdd*(band - 2*floor(band/2))}

* supplies
vdd vdd 0 {vdd}
vctrl vctrl 0 pwl(0 {ramp_top} {ramp_start} {ramp_top} {ramp_end} {ramp_bottom})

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

* Without these the operating point can settle with the line's gate resistors several volts
* outside the rails, where the kit's resistor model passes almost no current, and the line then
* never switches. Every stage input starts low on its true side, as the clock leaves it.
.nodeset v(xline.xs_input.j4_p)=0.4 v(xline.xs_input.j3_p)=0.4 v(xline.xs_input.j2_p)=0.4 v(xline.xs_input.j1_p)=0.4 v(xline.xs_input.inp_gate)=0.4
.nodeset v(xline.xs_input.j4_n)=0.8 v(xline.xs_input.j3_n)=0.8 v(xline.xs_input.j2_n)=0.8 v(xline.xs_input.j1_n)=0.8 v(xline.xs_input.inn_gate)=0.8
.nodeset v(xline.xs0.j4_p)=0 v(xline.xs0.j3_p)=0 v(xline.xs0.j2_p)=0 v(xline.xs0.j1_p)=0 v(xline.xs0.inp_gate)=0
.nodeset v(xline.xs0.j4_n)={0.9*ramp_top} v(xline.xs0.j3_n)={0.9*ramp_top} v(xline.xs0.j2_n)={0.9*ramp_top} v(xline.xs0.j1_n)={0.9*ramp_top} v(xline.xs0.inn_gate)={0.9*ramp_top}
.nodeset v(xline.xs1.j4_p)=0 v(xline.xs1.j3_p)=0 v(xline.xs1.j2_p)=0 v(xline.xs1.j1_p)=0 v(xline.xs1.inp_gate)=0
.nodeset v(xline.xs1.j4_n)={0.9*ramp_top} v(xline.xs1.j3_n)={0.9*ramp_top} v(xline.xs1.j2_n)={0.9*ramp_top} v(xline.xs1.j1_n)={0.9*ramp_top} v(xline.xs1.inn_gate)={0.9*ramp_top}
.nodeset v(xline.xs2.j4_p)=0 v(xline.xs2.j3_p)=0 v(xline.xs2.j2_p)=0 v(xline.xs2.j1_p)=0 v(xline.xs2.inp_gate)=0
.nodeset v(xline.xs2.j4_n)={0.9*ramp_top} v(xline.xs2.j3_n)={0.9*ramp_top} v(xline.xs2.j2_n)={0.9*ramp_top} v(xline.xs2.j1_n)={0.9*ramp_top} v(xline.xs2.inn_gate)={0.9*ramp_top}
.nodeset v(xline.xs3.j4_p)=0 v(xline.xs3.j3_p)=0 v(xline.xs3.j2_p)=0 v(xline.xs3.j1_p)=0 v(xline.xs3.inp_gate)=0
.nodeset v(xline.xs3.j4_n)={0.9*ramp_top} v(xline.xs3.j3_n)={0.9*ramp_top} v(xline.xs3.j2_n)={0.9*ramp_top} v(xline.xs3.j1_n)={0.9*ramp_top} v(xline.xs3.inn_gate)={0.9*ramp_top}
.nodeset v(xline.xs4.j4_p)=0 v(xline.xs4.j3_p)=0 v(xline.xs4.j2_p)=0 v(xline.xs4.j1_p)=0 v(xline.xs4.inp_gate)=0
.nodeset v(xline.xs4.j4_n)={0.9*ramp_top} v(xline.xs4.j3_n)={0.9*ramp_top} v(xline.xs4.j2_n)={0.9*ramp_top} v(xline.xs4.j1_n)={0.9*ramp_top} v(xline.xs4.inn_gate)={0.9*ramp_top}
.nodeset v(xline.xs5.j4_p)=0 v(xline.xs5.j3_p)=0 v(xline.xs5.j2_p)=0 v(xline.xs5.j1_p)=0 v(xline.xs5.inp_gate)=0
.nodeset v(xline.xs5.j4_n)={0.9*ramp_top} v(xline.xs5.j3_n)={0.9*ramp_top} v(xline.xs5.j2_n)={0.9*ramp_top} v(xline.xs5.j1_n)={0.9*ramp_top} v(xline.xs5.inn_gate)={0.9*ramp_top}
.nodeset v(xline.input_p)=0 v(xline.input_n)={0.9*ramp_top} v(t0p)=0 v(t0n)={0.9*ramp_top}
.nodeset v(t1p)=0 v(t1n)={0.9*ramp_top} v(t2p)=0 v(t2n)={0.9*ramp_top} v(t3p)=0 v(t3n)={0.9*ramp_top}
.nodeset v(t4p)=0 v(t4n)={0.9*ramp_top}

.save v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(vctrl)
.save v(period_probe) v(start_probe) v(end_probe)

.tran {period/40} {hold_end + 1.5*period} 0 {period/40}

.control
set wr_vecnames
set wr_singlescale
run
wrdata quad.dat v(t0p) v(t0n) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n) v(vctrl) v(period_probe) v(start_probe) v(end_probe)
rusage all
.endc
.end
