.subckt dll_rbias vctrl b3 b4 b5 b6 vbp vdd vss

* half section, its pair input hard on
* tail: half a section tail at the same finger
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* pair: half a section pair at the same finger
xpair replica vss tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* load cell: one finger of a section's load cell
xdiode1 replica replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcontrol1 replica vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2 replica replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcontrol2 replica vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3 replica replica cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcontrol3 replica vctrl cell3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4 replica replica cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcontrol4 replica vctrl cell4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5 replica replica cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcontrol5 replica vctrl cell5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6 replica replica cell6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcontrol6 replica vctrl cell6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* band switch: half a section switch, same drop
xswitch3 cell3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch4 cell4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch5 cell5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch6 cell6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* amplifier, replica high level against vctrl
* The folded cascode drives vbp directly, so the section tails on vbp (2.1 to 3.3 pF) are its
* only compensation and the loop has no second slow node. Without those tails the pump bench
* read 5 to 6 % mismatch, so every bench of the bias carries the line's stages.
* reference: about 20 uA at tt from the resistor (est.), so the amplifier's bias holds at the bottom of the range
xreference_resistor vdd reference vss sky130_fd_pr__res_high_po w=0.35 l=60
* reference diode: long, for the mirror ratios below
xreference_diode reference reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pmos bias leg grows with the band as the amplifier's tail does, so the fold sources carry
* about as much as the tail in every band and the mirror only what is left. The mirror's current
* through its drain-source mismatch sets the replica's offset, and a fixed fold left 9 mV in band 0.
* pmos bias leg: 1.25 reference currents, and one more a switched cell
xpbias_leg pbias reference vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpbias_leg3 pbias reference pbias_switch3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbias_switch3 pbias_switch3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias_leg4 pbias reference pbias_switch4 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbias_switch4 pbias_switch4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias_leg5 pbias reference pbias_switch5 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbias_switch5 pbias_switch5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias_leg6 pbias reference pbias_switch6 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbias_switch6 pbias_switch6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pmos bias diode: gates the fold sources and the cascodes
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* The tail grows with the band, as the replica's load does. In band 0 the replica's two cells give
* it three times the gain of band 4 and its node a pole three times lower, and a fixed tail rang there.
* base tail: 3.75 reference currents, no more than band 0 takes without overshoot
xamplifier_tail amplifier_tail reference vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
* band tail: 3.75 reference currents a switched cell, its switch at minimum length for a small drop
xamplifier_tail3 amplifier_tail reference tail_switch3 vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
xtail_switch3 tail_switch3 b3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xamplifier_tail4 amplifier_tail reference tail_switch4 vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
xtail_switch4 tail_switch4 b4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xamplifier_tail5 amplifier_tail reference tail_switch5 vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
xtail_switch5 tail_switch5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xamplifier_tail6 amplifier_tail reference tail_switch6 vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16
xtail_switch6 tail_switch6 b6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pair: lvt for headroom at the bottom of the range, and narrow, since its gate loads the replica's
* node, whose pole a pair twice as wide brought near enough to ring at ss_hot
xamplifier_replica fold_replica replica amplifier_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xamplifier_control fold_control vctrl amplifier_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* fold source: three pbias legs, the whole tail in band 0 and 0.84 of it in band 4
xfold_replica fold_replica pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xfold_control fold_control pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* cascode: keeps the output's swing off the pair's drains, and lvt, since it shares pbias with the
* fold source and a standard device left the source in triode
xcascode_replica mirror pbias fold_replica vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcascode_control vbp pbias fold_control vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* mirror: short, since a longer one put a pole near the loop's unity gain
xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmirror_out vbp mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends dll_rbias
