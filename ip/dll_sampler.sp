* kit cells from their extracted layouts (make kit)
.include build/extracted/sky130_fd_sc_hd__inv_1.spice
.include build/extracted/sky130_fd_sc_hd__nand2_1.spice

.subckt dll_sampler d clk q vdd vss

* data and its inverse
xinvert d vss vss vdd vdd db sky130_fd_sc_hd__inv_1

* sense amplifier, precharged while clk is low
* tail: fast evaluation at ss_hot with a light load on the clock
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input: rail-to-rail data needs no gain, so small
xinput_p left d tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* input: equal to its partner
xinput_n right db tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* latch: a little below the input so that the input sets the sign
xlatch_np outn outp left vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* latch: equal to its partner
xlatch_nn outp outn right vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* latch: minimum, it only restores the high side
xlatch_pp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch: equal to its partner
xlatch_pn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge: minimum, it has half a period to settle
xreset_op outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge: equal to its partner
xreset_on outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge: clears the last decision from the inner node
xreset_lp left clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge: equal to its partner
xreset_ln right clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch holds the decision through precharge
xset outn held_n vss vss vdd vdd held sky130_fd_sc_hd__nand2_1
xreset outp held vss vss vdd vdd held_n sky130_fd_sc_hd__nand2_1
xbuffer held_n vss vss vdd vdd q sky130_fd_sc_hd__inv_1
.ends dll_sampler
