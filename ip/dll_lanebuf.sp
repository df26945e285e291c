.subckt dll_lanebuf inp inn refp refn byp out vdd vss

* tail bias
* reference diode: the tails copy it in proportion to their width
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference resistor: high-resistance poly, so the reference needs no bias of its own
xbias_r pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=30

* select, byp high passes refp and refn
* select inverter: drives four tail-switch and two gate-switch gates
xselect_n bypn byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* select inverter: twice the nfet
xselect_p bypn byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* A bypass pair whose tail is off still couples t0 into the amplifiers through its floating
* source, which moved the lanes' duty by up to 5 % with the code. Its gates are therefore taken
* from refp and refn through transmission gates and held at vdd while the lane is selected.
* gate switch: passes t0's low levels
xgate_pn gp byp refp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate switch: passes t0's high levels
xgate_pp gp bypn refp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_nn gn byp refn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_np gn bypn refn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold off: minimum, charges only the pair gates
xoff_p gp byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n gn byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input coupling
* The interpolator's mismatch leaves up to 80 mV of differential offset and 0.2 V of common-mode
* spread on its outputs, which moved the lanes' duty by up to 19 %. Both inputs are therefore
* coupled through capacitors onto one bias, so the preamplifier sees neither. The coupling settles within
* about ten cycles at 800 MHz after the clock starts, and leads the lane by a fixed phase.
* coupling: about 100 fF, several times the preamplifier gate behind it
xcouple_p inp cp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcouple_n inn cn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* bias resistor: about 10 kOhm, short enough to settle quickly, long enough to pass 400 MHz
xinput_rp cp vbias vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8
xinput_rn cn vbias vss sky130_fd_pr__res_xhigh_po_0p35 l=1.8
* bias divider: a quarter of vdd, low enough to keep the tails saturated, and about 5 kOhm so
* that the inputs' common mode settles within a few cycles after vctrl moves
xdivide_top vdd vbias vss sky130_fd_pr__res_high_po w=0.35 l=18
xdivide_bottom vbias vss vss sky130_fd_pr__res_high_po w=0.35 l=6

* preamplifier
* A resistor-loaded preamplifier switches the amplifiers fully at every code, so that the lane's
* delay does not follow the interpolator's amplitude, which changes with the code.
* tail: eight references, for fast edges into the loads
xpre_tail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* pair: lvt, since its inputs sit at a quarter of vdd
xpre_p qn cp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_n qp cn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load: about 6 kOhm, wide for matching
xpre_lp qp vss vss sky130_fd_pr__res_high_po w=0.69 l=12
xpre_ln qn vss vss sky130_fd_pr__res_high_po w=0.69 l=12

* amplifier a, output follows the selected positive input
* tail: six references
xtail_a sa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* switch: wide so that it takes little of the tail's headroom
xswitch_ai ia byp sa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch: same as the lane switch
xswitch_ar ra bypn sa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The amplifier output can rise only to the pair's source, about one gate-source drop above the
* lower input, so the pair is standard threshold, its body on vdd. With bodies on their sources the
* whole IP found no operating point by gmin or source stepping at tt.
* pair: 1.2 um2 of gate for matching
xpair_aid da qp ia vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: equal to its partner
xpair_aio oa qn ia vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bypass pair: same as the lane pair, so that both paths have the same delay
xpair_ard da gp ra vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bypass pair: same as the lane pair
xpair_aro oa gn ra vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The output crosses the restoring trip as the mirror and pair currents part, so the mirror's
* mismatch sets the duty.
* mirror: long and wide for matching, fast enough at the tail current
xload_ad da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror: equal to the diode
xload_ao oa da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restoring: twice minimum for its trip point's matching
xinv_an xa oa vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* restoring: pfet as wide as the nfet, so the trip point sits low on the slow rising ramp
xinv_ap xa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* amplifier b, inputs swapped, each device as in amplifier a
xtail_b sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xswitch_bi ib byp sb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_br rb bypn sb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* each input sees one diode-side and one output-side gate, so both sides load equally
xpair_bid db qn ib vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_bio ob qp ib vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_brd db gn rb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_bro ob gp rb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_bd db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_bo ob db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_bn xb ob vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xinv_bp xb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* Weak cross-coupled inverters pull xa and xb into antiphase, so each edge there is the mean of
* a rising and a falling amplifier edge and the amplifiers' rise-fall skew cancels in the duty.
* coupling: nfet under half the restoring nfet
xcross_an xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* coupling: pfet half the restoring pfet
xcross_ap xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* coupling: same as side a
xcross_bn xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* coupling: same as side a
xcross_bp xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* output chain
* buffer: twice minimum for matching, about half the driver's gate
xbuf_n ya xb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* buffer: pfet width trimmed so that the lanes' duty at tt and ss_hot lies evenly about 50 %
xbuf_p ya xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
* twin: loads xa as the buffer loads xb
xtwin_n twin xa vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* twin: same as the buffer
xtwin_p twin xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
* driver: four flip-flop clock pins and 30 fF of wire
xdrive_n out ya vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver: twice the nfet for near-equal edges
xdrive_p out ya vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dll_lanebuf
