.subckt dll_d2s inp inn out vdd vss

* tail bias
* reference diode: long and wide, because its mismatch sets the delay of each copy
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference resistor: about 9 uA at tt from the diode drop
xbias_r pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* amplifier a, output follows inp
* tail: three references, about 20 uA in its reduced headroom
xtail_a sa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pair: lvt keeps the tail saturated with a 0.4 V low input, small for a light tap load
xpair_ad da inp sa vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pair: equal to its partner
xpair_ao oa inn sa vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The mirror sets the falling slew of the amplifier output, and its mismatch goes straight into
* the duty, so it is long although its gate slows the diode node.
* mirror: half a micron long for matching
xload_ad da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror: equal to the diode
xload_ao oa da vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restoring: light load on the amplifier output
xinv_an xa oa vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* restoring: pfet as wide as the nfet, so the trip point sits low on the slow rising ramp
xinv_ap xa oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* amplifier b, inputs swapped so that its output follows inn
* tail: same as amplifier a
xtail_b sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pair: each input sees one diode-side and one output-side gate, so both load the tap equally
xpair_bd db inn sb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pair: same as amplifier a
xpair_bo ob inp sb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* mirror: same as amplifier a
xload_bd db db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror: same as amplifier a
xload_bo ob db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restoring: same as amplifier a
xinv_bn xb ob vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* restoring: same as amplifier a
xinv_bp xb ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Weak cross-coupled inverters pull xa and xb into antiphase, so each edge there is the mean of
* a rising and a falling amplifier edge and the amplifiers' rise-fall skew cancels in the duty.
* coupling: nfet a little below the restoring nfet
xcross_an xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* coupling: minimum pfet, a stronger one widens the duty spread over corners
xcross_ap xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* coupling: same as side a
xcross_bn xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* coupling: same as side a
xcross_bp xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output chain
* buffer: about a third of the driver's gate
xbuf_n ya xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buffer: pfet width trimmed for equal rise and fall delay from the inputs to out
xbuf_p ya xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* twin: loads xa as the buffer loads xb
xtwin_n twin xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twin: same as the buffer
xtwin_p twin xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* driver: about 20 fF of detector, delay, sampler and wire
xdrive_n out ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* driver: twice the nfet for near-equal edges
xdrive_p out ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dll_d2s
