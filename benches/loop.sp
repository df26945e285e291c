* amaryl-taps closed loop on transistors, included by benches/loop.py after the clock source,
* the controls preset, pump_en, rstb, code2..code0 and lanes_hi, and the parameters period and t_stop

* supplies: the lane and logic loads draw from their own supply so that power_mw is the IP's
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vbyp byp 0 0
vlanes_lo lanes_lo 0 0

xdut ckp ckn rstb code2 code1 code0 preset pump_en byp
+ lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi
+ lanes_hi lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi
+ lanes_hi lanes_hi lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi
+ lanes_lo lanes_hi lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_lo lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi lanes_hi
+ lane0 lane1 lane2 lane3 clk_logic vctrl s_sign s_harm vlo vsrch vhi vdd 0 dll_top

* each lane clocks four flip-flops (benches/flop_clock_pin.sp) through 30 fF of wire, and the
* logic clock four more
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

.save v(xdut.t0p) v(xdut.t0n) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n)
.save v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n) v(xdut.xcore.c0) v(xdut.xcore.c4)
.save v(lane0) v(lane1) v(lane2) v(lane3) v(clk_logic) v(vctrl) v(preset)
.save v(s_sign) v(s_harm) v(vlo) v(vhi) i(vdd)
.tran {period/50} {t_stop}

.control
set wr_vecnames
set wr_singlescale
run
let t0 = v(xdut.t0p) - v(xdut.t0n)
let t1 = v(xdut.t1p) - v(xdut.t1n)
let t2 = v(xdut.t2p) - v(xdut.t2n)
let t3 = v(xdut.t3p) - v(xdut.t3n)
let t4 = v(xdut.t4p) - v(xdut.t4n)
let c0 = v(xdut.xcore.c0)
let c4 = v(xdut.xcore.c4)
let supply = i(vdd)
wrdata loop.txt t0 t1 t2 t3 t4 c0 c4 v(lane0) v(lane1) v(lane2) v(lane3) v(clk_logic) v(vctrl) v(preset) v(s_sign) v(s_harm) v(vlo) v(vhi) supply
rusage all
.endc
.end
