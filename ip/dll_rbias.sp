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

* error amplifier, replica high level against vctrl
* amplifier tail: biased by vctrl, so the loop speeds up with the line
xamp_tail amp_tail vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* amplifier pair: lvt for headroom at the bottom of the control range
xamp_replica sink_gate replica amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* amplifier pair: lvt for headroom at the bottom of the control range
xamp_control amp_mirror vctrl amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* amplifier mirror: long for gain
xamp_diode amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
* amplifier mirror: long for gain
xamp_load sink_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58

* bias master
* sink: keeps its gate above the amplifier's floor at the top of the range
xsink vbp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* master: two tail fingers, so each stage tail mirrors it six to one
xmaster vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58

* compensation
* compensation zero: cancels the vbp pole
xzero sink_gate comp vss sky130_fd_pr__res_high_po w=0.35 l=5.5
* compensation cap
xcomp comp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* start-up, pulls vbp down while the replica carries no current
* start-up pull-up: about 1 uA, loses to the sense device once the replica is up
xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up sense: on well below the bottom of the control range
xstart_sense start replica vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up kick: a few uA, enough to open the tails
xstart_kick vbp start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dll_rbias
