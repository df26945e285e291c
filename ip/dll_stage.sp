.subckt dll_stage inp inn outp outn vctrl vbp b3 b4 b5 b6 vdd vss

* tail
* tail: twelve master fingers, nearly saturated with 0.45 V across it at the top of the range
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* input resistors
* The resistor and the pair's gate capacitance add a second pole to the stage. A single-pole
* stage reaches only about 0.9 of a period over four stages before its swing collapses, so
* without it the line cannot lock to one period.
* input resistor: 4.5 kohm with about 25 fF of gate gives 28 degrees at 800 MHz
xinput_p inp inp_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.55
* input resistor: 4.5 kohm with about 25 fF of gate gives 28 degrees at 800 MHz
xinput_n inn inn_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.55

* input pair
* pair: shortest lvt length at the 7 um2 matching area, for most gm per fF
xpair_p outp inn_gate tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* pair: shortest lvt length at the 7 um2 matching area, for most gm per fF
xpair_n outn inp_gate tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* symmetric loads, six cells a side
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode1_p outp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol1_p outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode1_n outn outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol1_n outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode2_p outp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol2_p outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode2_n outn outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol2_n outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode3_p outp outp cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol3_p outp vctrl cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode3_n outn outn cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol3_n outn vctrl cell3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode4_p outp outp cell4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol4_p outp vctrl cell4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode4_n outn outn cell4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol4_n outn vctrl cell4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode5_p outp outp cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol5_p outp vctrl cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode5_n outn outn cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol5_n outn vctrl cell5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
xdiode6_p outp outp cell6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load control: matches the diode so the load is symmetric about vctrl
xcontrol6_p outp vctrl cell6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* load diode: long and narrow, so band 4 locks at 800 MHz mid-range; drain shared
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
