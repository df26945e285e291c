.subckt dll_stage inp inn outp outn vctrl vbp b3 b4 b5 b6 vdd vss

* Two sections in series give the stage its two poles, each about 45 degrees at lock. Both
* poles scale with the cells on and with vctrl, which a resistor pole would not.

* first section
* tail: twelve fingers at short length, 0.1 V above saturation at the top at ss_hot with little gate on vbp
xfirst_tail first_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* pair: lvt at the 7 um2 matching area, 0.27 V across it in triode at the top at ff_cold
xfirst_pair_p middlep inn first_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xfirst_pair_n middlen inp first_tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* load cell: a diode and a vctrl-gated device of equal size, so the load is symmetric about
* vctrl, at short length for the most current per fF, drains shared between the fingers
xfirst_diode1_p middlep middlep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control1_p middlep vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode2_p middlep middlep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control2_p middlep vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode3_p middlep middlep first_cell3_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control3_p middlep vctrl first_cell3_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode4_p middlep middlep first_cell4_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control4_p middlep vctrl first_cell4_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode5_p middlep middlep first_cell5_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control5_p middlep vctrl first_cell5_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode6_p middlep middlep first_cell6_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control6_p middlep vctrl first_cell6_p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* band switch: one a side, so a disabled cell cannot join outp to outn
xfirst_switch3_p first_cell3_p b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_switch4_p first_cell4_p b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_switch5_p first_cell5_p b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_switch6_p first_cell6_p b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_diode1_n middlen middlen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control1_n middlen vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode2_n middlen middlen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control2_n middlen vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode3_n middlen middlen first_cell3_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control3_n middlen vctrl first_cell3_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode4_n middlen middlen first_cell4_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control4_n middlen vctrl first_cell4_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode5_n middlen middlen first_cell5_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control5_n middlen vctrl first_cell5_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_diode6_n middlen middlen first_cell6_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_control6_n middlen vctrl first_cell6_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfirst_switch3_n first_cell3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_switch4_n first_cell4_n b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_switch5_n first_cell5_n b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_switch6_n first_cell6_n b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second section
* The second section is the first at one and a half times, in fingers of the same size. The tap
* carries the next stage's pair, a receiver, four interpolator inputs and wire, the middle node
* only this section's pair, and at equal size the tap's slower pole cost the low bands their
* swing at lock at ss_hot.
xsecond_tail second_tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
xsecond_pair_p outp middlen second_tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xsecond_pair_n outn middlep second_tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xsecond_diode1_p outp outp vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control1_p outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode2_p outp outp vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control2_p outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode3_p outp outp second_cell3_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control3_p outp vctrl second_cell3_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode4_p outp outp second_cell4_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control4_p outp vctrl second_cell4_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode5_p outp outp second_cell5_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control5_p outp vctrl second_cell5_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode6_p outp outp second_cell6_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control6_p outp vctrl second_cell6_p vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_switch3_p second_cell3_p b3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsecond_switch4_p second_cell4_p b4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsecond_switch5_p second_cell5_p b5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsecond_switch6_p second_cell6_p b6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsecond_diode1_n outn outn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control1_n outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode2_n outn outn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control2_n outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode3_n outn outn second_cell3_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control3_n outn vctrl second_cell3_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode4_n outn outn second_cell4_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control4_n outn vctrl second_cell4_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode5_n outn outn second_cell5_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control5_n outn vctrl second_cell5_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_diode6_n outn outn second_cell6_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_control6_n outn vctrl second_cell6_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 nf=3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
xsecond_switch3_n second_cell3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsecond_switch4_n second_cell4_n b4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsecond_switch5_n second_cell5_n b5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsecond_switch6_n second_cell6_n b6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends dll_stage
