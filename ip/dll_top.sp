.subckt dll_top ckp ckn rstb code2 code1 code0 preset pump_en byp
+ sela0 selb0 w0_15 w0_14 w0_13 w0_12 w0_11 w0_10 w0_9 w0_8 w0_7 w0_6 w0_5 w0_4 w0_3 w0_2 w0_1 w0_0
+ sela1 selb1 w1_15 w1_14 w1_13 w1_12 w1_11 w1_10 w1_9 w1_8 w1_7 w1_6 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0
+ sela2 selb2 w2_15 w2_14 w2_13 w2_12 w2_11 w2_10 w2_9 w2_8 w2_7 w2_6 w2_5 w2_4 w2_3 w2_2 w2_1 w2_0
+ sela3 selb3 w3_15 w3_14 w3_13 w3_12 w3_11 w3_10 w3_9 w3_8 w3_7 w3_6 w3_5 w3_4 w3_3 w3_2 w3_1 w3_0
+ lane0 lane1 lane2 lane3 clk_logic vctrl s_sign s_harm vlo vsrch vhi vdd vss

* input receiver and logic clock, apart from the line
xrx ckp ckn ckrx vdd vss dll_d2s
xdiv ckrx rstb clk_logic vdd vss dll_div8

* loop core
xcore ckp ckn code2 code1 code0 preset pump_en vctrl
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n s_sign s_harm vlo vsrch vhi vdd vss dll_core

* lanes
xinterp0 t4p t4n t2p t2n t1p t1n t3p t3n sela0 selb0
+ w0_15 w0_14 w0_13 w0_12 w0_11 w0_10 w0_9 w0_8 w0_7 w0_6 w0_5 w0_4 w0_3 w0_2 w0_1 w0_0
+ mix0p mix0n vctrl vdd vss dll_interp
xlanebuf0 mix0p mix0n t0p t0n byp lane0 vdd vss dll_lanebuf
xinterp1 t4p t4n t2p t2n t1p t1n t3p t3n sela1 selb1
+ w1_15 w1_14 w1_13 w1_12 w1_11 w1_10 w1_9 w1_8 w1_7 w1_6 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0
+ mix1p mix1n vctrl vdd vss dll_interp
xlanebuf1 mix1p mix1n t0p t0n byp lane1 vdd vss dll_lanebuf
xinterp2 t4p t4n t2p t2n t1p t1n t3p t3n sela2 selb2
+ w2_15 w2_14 w2_13 w2_12 w2_11 w2_10 w2_9 w2_8 w2_7 w2_6 w2_5 w2_4 w2_3 w2_2 w2_1 w2_0
+ mix2p mix2n vctrl vdd vss dll_interp
xlanebuf2 mix2p mix2n t0p t0n byp lane2 vdd vss dll_lanebuf
xinterp3 t4p t4n t2p t2n t1p t1n t3p t3n sela3 selb3
+ w3_15 w3_14 w3_13 w3_12 w3_11 w3_10 w3_9 w3_8 w3_7 w3_6 w3_5 w3_4 w3_3 w3_2 w3_1 w3_0
+ mix3p mix3n vctrl vdd vss dll_interp
xlanebuf3 mix3p mix3n t0p t0n byp lane3 vdd vss dll_lanebuf

* tap wires run past four lanes, about 150 um each
cwire_t0p t0p vss 15f
cwire_t0n t0n vss 15f
cwire_t1p t1p vss 15f
cwire_t1n t1n vss 15f
cwire_t2p t2p vss 15f
cwire_t2n t2n vss 15f
cwire_t3p t3p vss 15f
cwire_t3n t3n vss 15f
cwire_t4p t4p vss 15f
cwire_t4n t4n vss 15f
.ends dll_top
