.subckt dll_div8 in rstb out vdd vss

* reset
* While rstb is low every stage holds its evaluation node low, so each
* output stays high whatever the clock does and out stays low. Release
* cannot toggle a stage outside a rising clock edge, so the count starts
* clean and out first rises on the fourth rising edge of in.
* minimum size, drives six gates
xreset_inv_n reset rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width for equal edges
xreset_inv_p reset rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first stage
* input latch: toggles at up to 800 MHz at ss_hot
xfirst_input_p first_input_mid half vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input latch: in series with the data PMOS
xfirst_input_clock_p first_latch in first_input_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input latch: pulls down alone, so half width
xfirst_input_n first_latch half vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* opens the precharge only out of reset
xfirst_precharge_reset first_precharge_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* precharge: matches the series reset PMOS
xfirst_precharge first_eval in first_precharge_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* evaluate: two in series, NMOS mobility makes up the stack
xfirst_eval_data first_eval first_latch first_eval_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* evaluate: matches the data NMOS
xfirst_eval_clock first_eval_mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset clamp: minimum size, it only holds the node
xfirst_eval_reset first_eval reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: drives the feedback and the next clock
xfirst_output_p half first_eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* output: two in series, matches the PMOS strength
xfirst_output_clock half in first_output_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output: matches the clock NMOS
xfirst_output_n first_output_mid first_eval vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* input latch: toggles at half rate, 0.65 of the first stage
xsecond_input_p second_input_mid quarter vdd vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* input latch: in series with the data PMOS
xsecond_input_clock_p second_latch half second_input_mid vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* input latch: pulls down alone, so half width
xsecond_input_n second_latch quarter vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* opens the precharge only out of reset
xsecond_precharge_reset second_precharge_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* precharge: matches the series reset PMOS
xsecond_precharge second_eval half second_precharge_mid vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* evaluate: two in series, NMOS mobility makes up the stack
xsecond_eval_data second_eval second_latch second_eval_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* evaluate: matches the data NMOS
xsecond_eval_clock second_eval_mid half vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* reset clamp: minimum size, it only holds the node
xsecond_eval_reset second_eval reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: drives the feedback and the next clock
xsecond_output_p quarter second_eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* output: two in series, matches the PMOS strength
xsecond_output_clock quarter half second_output_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* output: matches the clock NMOS
xsecond_output_n second_output_mid second_eval vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* third stage
* input latch: toggles at a quarter rate, sized as the second stage
xthird_input_p third_input_mid eighth vdd vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* input latch: in series with the data PMOS
xthird_input_clock_p third_latch quarter third_input_mid vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* input latch: pulls down alone, so half width
xthird_input_n third_latch eighth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* opens the precharge only out of reset
xthird_precharge_reset third_precharge_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* precharge: matches the series reset PMOS
xthird_precharge third_eval quarter third_precharge_mid vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* evaluate: two in series, NMOS mobility makes up the stack
xthird_eval_data third_eval third_latch third_eval_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* evaluate: matches the data NMOS
xthird_eval_clock third_eval_mid quarter vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* reset clamp: minimum size, it only holds the node
xthird_eval_reset third_eval reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: drives the feedback and the next clock
xthird_output_p eighth third_eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
* output: two in series, matches the PMOS strength
xthird_output_clock eighth quarter third_output_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* output: matches the clock NMOS
xthird_output_n third_output_mid third_eval vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* output driver
* four flop clock pins and about 10 fF of clock wire
xdriver_n out eighth vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS width for equal edges
xdriver_p out eighth vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
