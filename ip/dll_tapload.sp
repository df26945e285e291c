.subckt dll_tapload inp inn vctrl vdd vss

* The cell copies one interpolator input pair at mid-quadrant, with eight units in its tail and
* its own replica bias, so that t0 carries the same gate, overlap and Miller load as t1 to t4.

* replica bias
* eight unit sources in one device, as in the interpolator
xreplica_source replica_tail vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* half a pair device, as in the interpolator
xreplica_pair replica_out vss replica_tail replica_tail sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* half the width of a side's diode load
xreplica_diode replica_out replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* half the width of a side's controlled load
xreplica_control replica_out vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bias amplifier, as in the interpolator
xamp_tail amp_common vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xamp_sense amp_mirror replica_out amp_common vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_reference vbias vctrl amp_common vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_diode amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_load vbias amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, eight units through a select switch held on
xtail_source tail vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xtail_select pair_tail vss tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, the interpolator's own
xpair_p outn inp pair_tail pair_tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpair_n outp inn pair_tail pair_tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

* symmetric loads, the interpolator's own
xload_outp_diode outp outp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xload_outp_control outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xload_outn_diode outn outn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
xload_outn_control outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16

.ends dll_tapload
