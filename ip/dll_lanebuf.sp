.subckt dll_lanebuf inp inn refp refn byp out vdd vss

* tail bias
* reference diode: long channel so that the tails copy it closely
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference resistor: about 14 uA at tt, half the length of the tap receiver's for faster edges
xbias_r pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=30

* select, byp high passes refp and refn
* select inverter: drives two switch gates only
xselect_n bypn byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* select inverter: twice the nfet
xselect_p bypn byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* amplifier a, output follows the selected positive input
* tail: three references, about 33 uA, for edges fast enough with 600 ps input edges
xtail_a sa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* switch: wide so that it takes little of the tail's headroom
xswitch_ai ia byp sa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as the lane switch
xswitch_ar ra bypn sa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pair is standard threshold: the amplifier output can rise only to the pair's source,
* about one gate-source drop above the lower input, and the interpolator's output can sit
* near 0 V with 0.3 V of swing. An lvt pair left it below the restoring trip point.
* pair: short channel for a light load on the interpolator
xpair_aid da inp ia vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: equal to its partner
xpair_aio oa inn ia vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass pair: same as the lane pair, so that both paths have the same delay
xpair_ard da refp ra vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass pair: same as the lane pair
xpair_aro oa refn ra vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror: small gates keep the turn-off of the diode node fast
xload_ad da da vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror: equal to the diode
xload_ao oa da vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* restoring: light load on the amplifier output
xinv_an xa oa vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* restoring: pfet as wide as the nfet, so the trip point sits low on the slow rising ramp
xinv_ap xa oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* amplifier b, inputs swapped
* tail: same as amplifier a
xtail_b sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* switch: same as amplifier a
xswitch_bi ib byp sb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as amplifier a
xswitch_br rb bypn sb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair: each input sees one diode-side and one output-side gate, so both sides load equally
xpair_bid db inn ib vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pair: same as amplifier a
xpair_bio ob inp ib vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass pair: same as amplifier a
xpair_brd db refn rb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass pair: same as amplifier a
xpair_bro ob refp rb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror: same as amplifier a
xload_bd db db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* mirror: same as amplifier a
xload_bo ob db vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* restoring: same as amplifier a
xinv_bn xb ob vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* restoring: same as amplifier a
xinv_bp xb ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Weak cross-coupled inverters pull xa and xb into antiphase, so each edge there is the mean of
* a rising and a falling amplifier edge and the amplifiers' rise-fall skew cancels in the duty.
* coupling: nfet a little below the restoring nfet
xcross_an xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* coupling: pfet equal to the restoring pfet
xcross_ap xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* coupling: same as side a
xcross_bn xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* coupling: same as side a
xcross_bp xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* output chain
* buffer: about a third of the driver's gate
xbuf_n ya xb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* buffer: pfet width trimmed for equal rise and fall delay from the inputs to out
xbuf_p ya xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* twin: loads xa as the buffer loads xb
xtwin_n twin xa vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* twin: same as the buffer
xtwin_p twin xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* driver: four flip-flop clock pins and 30 fF of wire
xdrive_n out ya vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver: twice the nfet for near-equal edges
xdrive_p out ya vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dll_lanebuf
