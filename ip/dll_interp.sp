.subckt dll_interp a0p a0n a180p a180n b90p b90n b270p b270n sela selb w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 outp outn vctrl vdd vss

* replica bias
* The replica carries eight units into a load of half the width of one output side, so a fully
* steered output reaches about vctrl. The replica's low current leaves headroom for the unit
* sources above the pair.
* eight unit sources in one device for a half-scale replica
xreplica_source replica_tail vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* half a pair device so the drop matches a fully steered pair
xreplica_pair replica_out vss replica_tail replica_tail sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* half the width of a side's diode load
xreplica_diode replica_out replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* half the width of a side's controlled load
xreplica_control replica_out vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bias amplifier
* long device sets about 10 uA without a reference
xamp_tail amp_common vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* low threshold keeps the pair on at the lowest vctrl
xamp_sense amp_mirror replica_out amp_common vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches amp_sense
xamp_reference vbias vctrl amp_common vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror load, long for gain
xamp_diode amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches amp_diode
xamp_load vbias amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* select inverters
* minimum, drives two switch gates
xsela_inv_n sela_bar sela vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xsela_inv_p sela_bar sela vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, drives two switch gates
xselb_inv_n selb_bar selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xselb_inv_p selb_bar selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* unit 0
* minimum, drives one switch gate
xunit0_inv_n w0_bar w0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit0_inv_p w0_bar w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit0_source unit0_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit0_to_a tail_a w0 unit0_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit0_to_b tail_b w0_bar unit0_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 1
* minimum, drives one switch gate
xunit1_inv_n w1_bar w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit1_inv_p w1_bar w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit1_source unit1_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit1_to_a tail_a w1 unit1_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit1_to_b tail_b w1_bar unit1_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 2
* minimum, drives one switch gate
xunit2_inv_n w2_bar w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit2_inv_p w2_bar w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit2_source unit2_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit2_to_a tail_a w2 unit2_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit2_to_b tail_b w2_bar unit2_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 3
* minimum, drives one switch gate
xunit3_inv_n w3_bar w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit3_inv_p w3_bar w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit3_source unit3_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit3_to_a tail_a w3 unit3_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit3_to_b tail_b w3_bar unit3_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 4
* minimum, drives one switch gate
xunit4_inv_n w4_bar w4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit4_inv_p w4_bar w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit4_source unit4_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit4_to_a tail_a w4 unit4_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit4_to_b tail_b w4_bar unit4_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 5
* minimum, drives one switch gate
xunit5_inv_n w5_bar w5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit5_inv_p w5_bar w5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit5_source unit5_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit5_to_a tail_a w5 unit5_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit5_to_b tail_b w5_bar unit5_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 6
* minimum, drives one switch gate
xunit6_inv_n w6_bar w6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit6_inv_p w6_bar w6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit6_source unit6_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit6_to_a tail_a w6 unit6_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit6_to_b tail_b w6_bar unit6_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 7
* minimum, drives one switch gate
xunit7_inv_n w7_bar w7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit7_inv_p w7_bar w7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit7_source unit7_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit7_to_a tail_a w7 unit7_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit7_to_b tail_b w7_bar unit7_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 8
* minimum, drives one switch gate
xunit8_inv_n w8_bar w8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit8_inv_p w8_bar w8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit8_source unit8_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit8_to_a tail_a w8 unit8_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit8_to_b tail_b w8_bar unit8_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 9
* minimum, drives one switch gate
xunit9_inv_n w9_bar w9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit9_inv_p w9_bar w9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit9_source unit9_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit9_to_a tail_a w9 unit9_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit9_to_b tail_b w9_bar unit9_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 10
* minimum, drives one switch gate
xunit10_inv_n w10_bar w10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit10_inv_p w10_bar w10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit10_source unit10_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit10_to_a tail_a w10 unit10_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit10_to_b tail_b w10_bar unit10_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 11
* minimum, drives one switch gate
xunit11_inv_n w11_bar w11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit11_inv_p w11_bar w11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit11_source unit11_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit11_to_a tail_a w11 unit11_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit11_to_b tail_b w11_bar unit11_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 12
* minimum, drives one switch gate
xunit12_inv_n w12_bar w12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit12_inv_p w12_bar w12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit12_source unit12_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit12_to_a tail_a w12 unit12_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit12_to_b tail_b w12_bar unit12_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 13
* minimum, drives one switch gate
xunit13_inv_n w13_bar w13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit13_inv_p w13_bar w13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit13_source unit13_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit13_to_a tail_a w13 unit13_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit13_to_b tail_b w13_bar unit13_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 14
* minimum, drives one switch gate
xunit14_inv_n w14_bar w14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit14_inv_p w14_bar w14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit14_source unit14_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit14_to_a tail_a w14 unit14_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit14_to_b tail_b w14_bar unit14_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* unit 15
* minimum, drives one switch gate
xunit15_inv_n w15_bar w15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for equal edges
xunit15_inv_p w15_bar w15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* low overdrive stays saturated above the pair
xunit15_source unit15_drain vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, small drop at one unit current
xunit15_to_a tail_a w15 unit15_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches unit to_a
xunit15_to_b tail_b w15_bar unit15_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side a
* small tail capacitance, since a wider switch spoiled the steps at the quadrant ends
xsel_a0 tail_a0 sela tail_a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches sel_a0
xsel_a180 tail_a180 sela_bar tail_a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Pair bodies sit on their own tail so that body effect does not eat the headroom.
* pair, 2 to 5 fF of input a side
xpair_a0p outn a0p tail_a0 tail_a0 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* matches pair_a0p
xpair_a0n outp a0n tail_a0 tail_a0 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* same pair on every input for equal tap load
xpair_a180p outn a180p tail_a180 tail_a180 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* matches pair_a180p
xpair_a180n outp a180n tail_a180 tail_a180 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

* side b
* small tail capacitance, since a wider switch spoiled the steps at the quadrant ends
xsel_b90 tail_b90 selb tail_b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches sel_b90
xsel_b270 tail_b270 selb_bar tail_b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same pair on every input for equal tap load
xpair_b90p outn b90p tail_b90 tail_b90 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* matches pair_b90p
xpair_b90n outp b90n tail_b90 tail_b90 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* same pair on every input for equal tap load
xpair_b270p outn b270p tail_b270 tail_b270 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* matches pair_b270p
xpair_b270n outp b270n tail_b270 tail_b270 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58

* symmetric loads
* half the replica's load ratio, so the output swings far enough for the lane buffer at ss_hot
xload_outp_diode outp outp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
* matches the diode, gate on vctrl like the line
xload_outp_control outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
* half the replica's load ratio, so the output swings far enough for the lane buffer at ss_hot
xload_outn_diode outn outn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
* matches the diode, gate on vctrl like the line
xload_outn_control outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16

* wire loads
cwire_vbias vbias vss 10f
cwire_tail_a tail_a vss 4f
cwire_tail_b tail_b vss 4f
cwire_outp outp vss 3f
cwire_outn outn vss 3f

.ends
