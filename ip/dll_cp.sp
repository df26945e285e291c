.subckt dll_cp up upb dn dnb en vbp b3 b4 b5 b6 vctrl vdd vss

* steering drive
* Each switch pair is driven by a nand and a nor of equal delay, so both sides of a pair
* cross together, and a low en steers every current to the dummy node.
* enable inverter: minimum, drives two small gates
xenable_b_n enable_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable inverter: twice the nfet for equal edges
xenable_b_p enable_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand: twice minimum for the two-high stack
xsteer_upb_n1 steer_upb up steer_upb_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand: same as its partner
xsteer_upb_n2 steer_upb_stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand: equal to the stack, so both edges match
xsteer_upb_p1 steer_upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand: equal to the stack, so both edges match
xsteer_upb_p2 steer_upb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor: two-high pfet stack at four times minimum, as fast as the nand
xsteer_up_p1 steer_up_stack enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nor: same as its partner
xsteer_up_p2 steer_up upb steer_up_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nor: minimum, one nfet conducts alone
xsteer_up_n1 steer_up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor: minimum, one nfet conducts alone
xsteer_up_n2 steer_up enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand: twice minimum for the two-high stack
xsteer_dnb_n1 steer_dnb dn steer_dnb_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand: same as its partner
xsteer_dnb_n2 steer_dnb_stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand: equal to the stack, so both edges match
xsteer_dnb_p1 steer_dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nand: equal to the stack, so both edges match
xsteer_dnb_p2 steer_dnb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* nor: two-high pfet stack at four times minimum, as fast as the nand
xsteer_dn_p1 steer_dn_stack enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nor: same as its partner
xsteer_dn_p2 steer_dn dnb steer_dn_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* nor: minimum, one nfet conducts alone
xsteer_dn_n1 steer_dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor: minimum, one nfet conducts alone
xsteer_dn_n2 steer_dn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pump units
* Each unit copies one 10 um finger of a section tail, so three units give a quarter of the
* twelve-finger tail. Change the pump current by repeating whole units, never by m or nf.
* The switches are transmission gates: the nfet conducts at the bottom of the control range
* and the pfet at the top, where a single device would leave the source without headroom.
* The band lines b3 to b6 stay unused, because vbp from the replica bias already follows the band.
* unit 1
* source: one section tail finger, same length so the mirror tracks
xsource1 source1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* switch: about 0.15 V drop at the top of the range, so the source keeps the tail's headroom
xup_on1_p vctrl steer_upb source1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: small, it carries the current only at the bottom of the range
xup_on1_n vctrl steer_up source1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the vctrl side
xup_off1_p dummy steer_up source1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as the vctrl side
xup_off1_n dummy steer_upb source1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the source side
xdn_on1_n vctrl steer_dn sink1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the source side
xdn_on1_p vctrl steer_dnb sink1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as the vctrl side
xdn_off1_n dummy steer_dnb sink1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the vctrl side
xdn_off1_p dummy steer_dn sink1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: wide enough that its gate stays below the amplifier's ceiling at ff_cold
xsink1 sink1 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 2
* source: one section tail finger, same length so the mirror tracks
xsource2 source2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* switch: about 0.15 V drop at the top of the range, so the source keeps the tail's headroom
xup_on2_p vctrl steer_upb source2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: small, it carries the current only at the bottom of the range
xup_on2_n vctrl steer_up source2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the vctrl side
xup_off2_p dummy steer_up source2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as the vctrl side
xup_off2_n dummy steer_upb source2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the source side
xdn_on2_n vctrl steer_dn sink2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the source side
xdn_on2_p vctrl steer_dnb sink2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as the vctrl side
xdn_off2_n dummy steer_dnb sink2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the vctrl side
xdn_off2_p dummy steer_dn sink2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: wide enough that its gate stays below the amplifier's ceiling at ff_cold
xsink2 sink2 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit 3
* source: one section tail finger, same length so the mirror tracks
xsource3 source3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* switch: about 0.15 V drop at the top of the range, so the source keeps the tail's headroom
xup_on3_p vctrl steer_upb source3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: small, it carries the current only at the bottom of the range
xup_on3_n vctrl steer_up source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the vctrl side
xup_off3_p dummy steer_up source3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as the vctrl side
xup_off3_n dummy steer_upb source3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the source side
xdn_on3_n vctrl steer_dn sink3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the source side
xdn_on3_p vctrl steer_dnb sink3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as the vctrl side
xdn_off3_n dummy steer_dnb sink3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch: same as the vctrl side
xdn_off3_p dummy steer_dn sink3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink: wide enough that its gate stays below the amplifier's ceiling at ff_cold
xsink3 sink3 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica unit, both switches on, its midpoint held at vctrl
* replica source: one unit
xreplica_source replica_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica switch: same as a unit switch
xreplica_up_p replica vss replica_source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica switch: same as a unit switch
xreplica_up_n replica vdd replica_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* replica switch: same as a unit switch
xreplica_dn_n replica vdd replica_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* replica switch: same as a unit switch
xreplica_dn_p replica vss replica_sink vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica sink: one unit
xreplica_sink replica_sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier bias
* The amplifiers take a fixed bias from a resistor. A bias mirrored from vbp grew tenfold
* across the control range and starved the matching amplifier's output at the top.
* bias resistor: about 7 uA at tt
xbias_resistor vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=150
* bias diode: long for a steady reference
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matching amplifier, replica midpoint against vctrl, output to every sink gate
* tail: half the bias, about 3 uA
xmatch_tail match_tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: lvt keeps the tail saturated at the bottom of the range
xmatch_replica match_mirror replica match_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: same as its partner
xmatch_control sink_gate vctrl match_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror: wide, so the output reaches the sink gate needed at the top of the range
xmatch_diode match_mirror match_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* mirror: same as the diode
xmatch_load sink_gate match_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* The sink is the amplifier's second stage, so a Miller capacitor from its gate to the
* replica midpoint splits the two high-impedance poles of this loop.
* miller: about 200 fF
xmatch_miller sink_gate replica sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* dummy node follower
* tail: four times the bias, about 30 uA
xhold_tail hold_tail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pair: lvt keeps the tail saturated at the bottom of the range
xhold_control hold_mirror vctrl hold_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: same as its partner
xhold_dummy dummy dummy hold_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror: wide, for headroom at the top of the range
xhold_diode hold_mirror hold_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* mirror: same as the diode
xhold_load dummy hold_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* dummy capacitor: about 200 fF, carries the dummy node through unequal pulses
xhold_capacitor vss dummy vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends dll_cp
