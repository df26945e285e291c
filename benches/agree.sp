* amaryl-taps closed loop on transistors for a kick of vctrl, included by
* benches/loop_model.py after the clock sources and the parameters band, v_start, t_enable,
* t_kick, i_kick and t_stop, and followed by its analysis

* supplies: the lane and logic loads draw from their own supply as in the loop bench
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* The loop starts near lock from vctrl set at the operating point, with the pump held off
* until the line has filled, so no preset transient is simulated.
vcode2 code2 0 {vdd*floor(band/4)}
vcode1 code1 0 {vdd*floor(band/2 - 2*floor(band/4))}
vcode0 code0 0 {vdd*(band - 2*floor(band/2))}
vpreset preset 0 0
vpump_en pump_en 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
vrstb rstb 0 pwl(0 0 1n 0 1.05n {vdd})
vbyp byp 0 0
.ic v(vctrl)={v_start}

* A charge kick into the filter steps vctrl between two detector pulses, and the line follows
* through its lag. The deck without the kick keeps this source at zero, so that both decks
* build the same matrix and take the same time steps up to the kick.
ikick 0 vctrl pwl(0 0 {t_kick} 0 {t_kick+50p} {i_kick} {t_kick+350p} {i_kick} {t_kick+400p} 0)

* lane codes 8, 24, 40 and 56: eight w bits set in every lane, sela and selb by quadrant
vlanes_hi lanes_hi 0 {vdd}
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

.save v(xdut.xcore.c0) v(xdut.xcore.c4) v(vctrl) v(code2) v(code1) v(code0)
