.subckt dll_railmon vctrl vlo_ref vsrch_ref vhi_ref vlo vsrch vhi vdd vss

* bias
* low Vt leaves 0.4 V for the resistor at 1.71 V
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 um finger, the unit of the NMOS tail and sink
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* about 6 uA a unit at tt, so each stage settles in a few ns
xbias_resistor bias_p bias_n vss sky130_fd_pr__res_high_po w=0.35 l=35

* high comparator
* Stage two copies the mirror at half the tail current, so the systematic
* offset cancels. The hysteresis sink pulls the first stage down while vhi
* is low, which moves the rising trip point about 5 mV up.
* two bias units
xhigh_tail high_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* pair: 4 um2 each for about 3 mV of offset sigma, weak inversion for gain
xhigh_pair_ctrl high_mirror vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pair: matches xhigh_pair_ctrl
xhigh_pair_ref high_first vhi_ref high_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* low Vt keeps the first stage near 1.2 V, away from the pair's triode edge
xhigh_mirror_diode high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xhigh_mirror_diode
xhigh_mirror_out high_first high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same size as the mirror so that it carries half the tail at balance
xhigh_gain high_second high_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one bias unit, half the tail
xhigh_sink high_second bias_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* a tenth of a bias unit at long length for a few mV of hysteresis
xhigh_hysteresis_source high_hysteresis bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum size, carries only the hysteresis current
xhigh_hysteresis_switch high_first high_second high_hysteresis vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives one logic input
xhigh_inv_n vhi high_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width for equal edges
xhigh_inv_p vhi high_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* low comparator
* The hysteresis source feeds the first stage while vlo is high, which moves
* the trip point for a rising vctrl about 5 mV up.
* two bias units, low Vt for headroom above vlo_ref at 1.71 V
xlow_tail low_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* pair: 4 um2 each, low Vt because vlo_ref is only 0.7 V
xlow_pair_ctrl low_first vctrl low_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pair: matches xlow_pair_ctrl
xlow_pair_ref low_mirror vlo_ref low_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* small gate load on the first stage for speed
xlow_mirror_diode low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xlow_mirror_diode
xlow_mirror_out low_first low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same size as the mirror so that it carries half the tail at balance
xlow_gain low_second low_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one bias unit, half the tail
xlow_source low_second bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a tenth of a bias unit at long length for a few mV of hysteresis
xlow_hysteresis_source low_hysteresis bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* minimum size, carries only the hysteresis current
xlow_hysteresis_switch low_first low_second low_hysteresis vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives one logic input
xlow_inv_n vlo low_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width for equal edges
xlow_inv_p vlo low_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* search comparator, a copy of the low comparator on vsrch_ref
xsearch_tail search_tail bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsearch_pair_ctrl search_first vctrl search_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsearch_pair_ref search_mirror vsrch_ref search_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsearch_mirror_diode search_mirror search_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsearch_mirror_out search_first search_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsearch_gain search_second search_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsearch_source search_second bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsearch_hysteresis_source search_hysteresis bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.64 l=4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsearch_hysteresis_switch search_first search_second search_hysteresis vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsearch_inv_n vsrch search_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsearch_inv_p vsrch search_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
