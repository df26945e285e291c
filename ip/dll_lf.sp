.subckt dll_lf vctrl preset vpre vdd vss

* release order
* The PMOS switch opens first, then the NMOS switch with the PMOS dummy,
* then the NMOS dummy and the buffer bias, so each dummy takes back the
* charge of a switch that is already off.
* sized for the 40 um switch gate
xpreset_inv_n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
* twice the NMOS width for equal edges
xpreset_inv_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
* drives the NMOS switch and the PMOS dummy
xlate_inv_n preset_late presetb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
* twice the NMOS width for equal edges
xlate_inv_p preset_late presetb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
* light load, minimum size
xlatest_inv_n presetb_late preset_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS width for equal edges
xlatest_inv_p presetb_late preset_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preset switch
* helps only below 0.8 V, where the PMOS is weak, so kept small
xswitch_n drive preset_late vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 230 ohm at vpre at ss_hot, standard Vt for low leakage at 125 C
xswitch_p drive presetb vctrl vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* half of switch_n, cancels its channel charge on vctrl
xdummy_n vctrl presetb_late vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half of switch_p, cancels its channel charge on vctrl
xdummy_p vctrl preset_late vctrl vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* buffer bias
* on only while preset is high, so the buffer draws nothing in lock
xbias_enable bias_top presetb_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the tail off while preset is low
xbias_off bias presetb_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one eighth of the tail, 33 uA at tt
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sets the bias from the supply less one gate voltage
xbias_resistor bias_top bias vss sky130_fd_pr__res_high_po w=0.35 l=24.8
* 270 uA at tt, slews 2 pF at 0.13 V/ns
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* unity-gain buffer
* Small gate area keeps the charge that the pair draws from the ladder tap
* to a few fC. The tap's 14.5 kohm would otherwise take tens of ns to recover.
* pair: 2 um2 each for little gate charge, 1.4 mS for a 1.4 ns settling constant
xpair_ref mirror vpre tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pair: matches xpair_ref
xpair_out drive drive tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* low Vt brings the mirror node near vpre, which cuts the systematic offset to 2 mV
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* matches xmirror_diode
xmirror_out drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* holds the ladder tap while the pair turns on and vctrl slews, 0.5 pF
xcap_vpre vpre vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* filter capacitor
* four plates of 0.5 pF for 2 pF
xcap1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* four plates of 0.5 pF for 2 pF
xcap2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* four plates of 0.5 pF for 2 pF
xcap3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* four plates of 0.5 pF for 2 pF
xcap4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* about 50 um of metal around the plates to the pump and the bias
cwire_vctrl vctrl vss 5f
.ends
