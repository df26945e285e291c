amaryl-taps lanes at mid-quadrant codes with vctrl held at the lock level
.include lanes.inc

.include ip/dll_line.sp
.include ip/dll_core.sp
.include ip/dll_top.sp
.include benches/flop_clock_pin.sp

.param period={1e-6/fin_mhz}
.param t_clock=1n
.param edge=50p
.param t_stop={t_clock + (fill_cycles + read_cycles)*period}
vperiod period_probe 0 {period}
vread read_probe 0 {t_stop - read_cycles*period}

* supplies: the lane loads draw from a supply of their own
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vbyp byp 0 0
vlanes_lo lanes_lo 0 0
vlanes_hi lanes_hi 0 {vdd}

* input clock through 100 ohm a side
vckp ckp_source 0 pulse(0.4 0.8 {t_clock} {edge} {edge} {period/2 - edge} {period})
vckn ckn_source 0 pulse(0.8 0.4 {t_clock} {edge} {edge} {period/2 - edge} {period})
rckp ckp_source ckp 100
rckn ckn_source ckn 100

* band from lanes.inc, pump off, vctrl forced
vcode2 code2 0 {vdd*floor(band/4)}
vcode1 code1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vcode0 code0 0 {vdd*(band - 2*floor(band/2))}
vpreset preset 0 0
vpump_en pump_en 0 0
vrstb rstb 0 pwl(0 0 0.5n 0 0.55n {vdd})
vctrl vctrl 0 {vlock}

* lanes at codes 8, 24, 40 and 56
xdut ckp ckn rstb code2 code1 code0 preset pump_en byp
+ lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi
+ lanes_hi lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi
+ lanes_hi lanes_hi lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi
+ lanes_lo lanes_hi lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi
+ lane0 lane1 lane2 lane3 clk_logic vctrl s_sign s_harm vlo vsrch vhi vdd 0 dll_top

* each lane clocks four flip-flops through 30 fF of wire
xff0a lane0 vload 0 flop_clock_pin
xff0b lane0 vload 0 flop_clock_pin
xff0c lane0 vload 0 flop_clock_pin
xff0d lane0 vload 0 flop_clock_pin
xff1a lane1 vload 0 flop_clock_pin
xff1b lane1 vload 0 flop_clock_pin
xff1c lane1 vload 0 flop_clock_pin
xff1d lane1 vload 0 flop_clock_pin
xff2a lane2 vload 0 flop_clock_pin
xff2b lane2 vload 0 flop_clock_pin
xff2c lane2 vload 0 flop_clock_pin
xff2d lane2 vload 0 flop_clock_pin
xff3a lane3 vload 0 flop_clock_pin
xff3b lane3 vload 0 flop_clock_pin
xff3c lane3 vload 0 flop_clock_pin
xff3d lane3 vload 0 flop_clock_pin
xfflog_a clk_logic vload 0 flop_clock_pin
xfflog_b clk_logic vload 0 flop_clock_pin
xfflog_c clk_logic vload 0 flop_clock_pin
xfflog_d clk_logic vload 0 flop_clock_pin
cwire_lane0 lane0 0 30f
cwire_lane1 lane1 0 30f
cwire_lane2 lane2 0 30f
cwire_lane3 lane3 0 30f
cwire_clk_logic clk_logic 0 30f

.save v(lane0) v(lane1) v(lane2) v(lane3) v(xdut.t0p) v(xdut.t0n) v(period_probe) v(read_probe) i(vdd)
.tran {period/50} {t_stop}

.control
set wr_vecnames
set wr_singlescale
run
let t0 = v(xdut.t0p) - v(xdut.t0n)
let supply = i(vdd)
wrdata lanes.txt v(lane0) v(lane1) v(lane2) v(lane3) t0 supply v(period_probe) v(read_probe)
rusage all
.endc
.end
