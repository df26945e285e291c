.subckt dll_rbias vctrl b3 b4 b5 b6 vbp vdd vss

* half-width replica of one stage side, its pair input hard on
* replica tail: half the stage tail at the same finger width
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* replica pair: half the stage pair at the same finger width
xpair replica vss tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* replica diode: one finger of the stage load cell
xdiode1 replica replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica control: one finger of the stage load cell
xcontrol1 replica vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica diode: one finger of the stage load cell
xdiode2 replica replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica control: one finger of the stage load cell
xcontrol2 replica vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica diode: one finger of the stage load cell
xdiode3 replica replica cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica control: one finger of the stage load cell
xcontrol3 replica vctrl cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica diode: one finger of the stage load cell
xdiode4 replica replica cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica control: one finger of the stage load cell
xcontrol4 replica vctrl cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica diode: one finger of the stage load cell
xdiode5 replica replica cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica control: one finger of the stage load cell
xcontrol5 replica vctrl cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica diode: one finger of the stage load cell
xdiode6 replica replica cell6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica control: one finger of the stage load cell
xcontrol6 replica vctrl cell6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica switch: half the stage switch, same drop
xswitch3 cell3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* replica switch: half the stage switch, same drop
xswitch4 cell4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* replica switch: half the stage switch, same drop
xswitch5 cell5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* replica switch: half the stage switch, same drop
xswitch6 cell6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* amplifier, replica high level against vctrl
* The folded cascode drives vbp directly, so the stage tail gates on vbp are its only
* compensation and the loop has no second slow node, and its nmos mirror lets vbp fall to
* the level that VC_HI needs at every corner.
* reference: about 15 uA from the resistor at tt, so the amplifier's bias holds at the bottom of the range
xreference_resistor vdd reference vss sky130_fd_pr__res_xhigh_po w=0.69 l=20
* reference diode: long, for the mirror ratios below
xreference_diode reference reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos bias leg: one reference current
xpbias_leg pbias reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos bias diode: gates the fold sources and the cascodes, which need the same level
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail grows with the band, as the replica's load does. In band 0 the replica's two cells give
* it three times the gain of band 4 and its node a pole three times lower, and a fixed tail rang there.
* base tail: two reference currents, enough for band 0
xamplifier_tail amplifier_tail reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* band tail: 1.5 reference currents a switched cell
xamplifier_tail3 amplifier_tail reference tail_switch3 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* band tail switch: minimum length, a small drop
xtail_switch3 tail_switch3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamplifier_tail4 amplifier_tail reference tail_switch4 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_switch4 tail_switch4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamplifier_tail5 amplifier_tail reference tail_switch5 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_switch5 tail_switch5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamplifier_tail6 amplifier_tail reference tail_switch6 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail_switch6 tail_switch6 b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: lvt for headroom at VC_LO, no wider, since its gate is most of the replica node's capacitance
xamplifier_replica fold_replica replica amplifier_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xamplifier_control fold_control vctrl amplifier_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* fold source: 8.5 reference currents, above the largest tail
xfold_replica fold_replica pbias vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16
xfold_control fold_control pbias vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16
* cascode: keeps the output's swing off the pair's drains
xcascode_replica mirror pbias fold_replica vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcascode_control vbp pbias fold_control vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* mirror: short, since a longer one put a pole near the loop's unity gain
xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out vbp mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dll_rbias
