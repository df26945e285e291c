.subckt dll_stage inp inn outp outn vctrl vbp b3 b4 b5 b6 vdd vss

* tail
* tail: twelve master fingers, nearly saturated with 0.45 V across it at the top of the range
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* input resistors
* The resistors and the pair's gate capacitance add a second pole to the stage. A single-pole
* stage reaches only about 0.9 of a period over four stages before its swing collapses, so
* without them the line cannot lock to one period. Bands 0 to 2 lock at lower input rates and
* need the longer resistor, so b5 shorts its second part in bands 3 and 4.
* first resistor: 2 kohm, about 2.7 kohm with the bypassed second part in bands 3 and 4
xinput_first_p inp inp_middle vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.69
* first resistor: as on the other side
xinput_first_n inn inn_middle vss sky130_fd_pr__res_xhigh_po w=0.69 l=0.69
* second resistor: 4 kohm, for 6 kohm and about 20 degrees at 400 MHz in bands 0 to 2
xinput_second_p inp_middle inp_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.38
* second resistor: as on the other side
xinput_second_n inn_middle inn_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.38
* bypass gate: under 1 kohm across the 0 to vctrl swing
xbypass_np inp_middle b5 inp_gate vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* bypass gate: pfet half of the pass gate, twice the nfet for equal drive
xbypass_pp inp_middle b5_bar inp_gate vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bypass gate: as on the other side
xbypass_nn inn_middle b5 inn_gate vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* bypass gate: as on the other side
xbypass_pn inn_middle b5_bar inn_gate vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* band inverter: minimum, it drives two gates
xband_n b5_bar b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* band inverter: minimum, it drives two gates
xband_p b5_bar b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair
* pair: shortest lvt length at the 7 um2 matching area, for most gm per fF
xpair_p outp inn_gate tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* pair: shortest lvt length at the 7 um2 matching area, for most gm per fF
xpair_n outn inp_gate tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* symmetric loads, six cells a side
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode1_p outp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol1_p outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode1_n outn outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol1_n outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode2_p outp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol2_p outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode2_n outn outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol2_n outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode3_p outp outp cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol3_p outp vctrl cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode3_n outn outn cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol3_n outn vctrl cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode4_p outp outp cell4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol4_p outp vctrl cell4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode4_n outn outn cell4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol4_n outn vctrl cell4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode5_p outp outp cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol5_p outp vctrl cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode5_n outn outn cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol5_n outn vctrl cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode6_p outp outp cell6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol6_p outp vctrl cell6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: one sixth of the band 4 load, drain shared between the two fingers
xdiode6_n outn outn cell6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol6_n outn vctrl cell6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84

* band switches, one a cell shared by both sides
* switch: under 20 mV drop at the band 4 cell current
xswitch3 cell3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch: under 20 mV drop at the band 4 cell current
xswitch4 cell4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch: under 20 mV drop at the band 4 cell current
xswitch5 cell5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch: under 20 mV drop at the band 4 cell current
xswitch6 cell6 b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dll_stage
