.subckt dll_pfd ref fb en up upb dn dnb vdd vss

* up state, set by the rising edge of ref
* precharge: minimum, the low half period leaves ample time
xup_charge_top up_charge ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge: minimum, in series with the input device
xup_charge_gate up_armed reset up_charge vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clear: minimum, it discharges one small node
xup_clear up_armed reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release: twice minimum, it ends each pulse
xup_release up_state_b up_armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* set: twice minimum for the two-high stack on the input path
xup_set_input up_state_b ref up_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* set: same as the input device
xup_set_armed up_stack up_armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* state inverter: drives the reset gate and both output branches
xup_state_n up_state up_state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* state inverter: twice the nfet for equal edges
xup_state_p up_state up_state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* up outputs
* The true output goes through an always-on pass gate and the inverted one through an
* inverter of equal delay, so the two cross within about 15 ps at the pump's switches.
* output inverter: sized to match the pass gate's delay
xupb_n upb up_state vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* output inverter: twice the nfet for equal edges
xupb_p upb up_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pass gate: minimum nfet
xup_pass_n up vdd up_state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate: twice the nfet so both halves conduct alike
xup_pass_p up vss up_state vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dn state, set by the rising edge of fb
* precharge: minimum, the low half period leaves ample time
xdn_charge_top dn_charge fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge: minimum, in series with the input device
xdn_charge_gate dn_armed reset dn_charge vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clear: minimum, it discharges one small node
xdn_clear dn_armed reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release: twice minimum, it ends each pulse
xdn_release dn_state_b dn_armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* set: twice minimum for the two-high stack on the input path
xdn_set_input dn_state_b fb dn_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* set: same as the input device
xdn_set_armed dn_stack dn_armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* state inverter: drives the reset gate and both output branches
xdn_state_n dn_state dn_state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* state inverter: twice the nfet for equal edges
xdn_state_p dn_state dn_state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* dn outputs
* The true output goes through an always-on pass gate and the inverted one through an
* inverter of equal delay, so the two cross within about 15 ps at the pump's switches.
* output inverter: sized to match the pass gate's delay
xdnb_n dnb dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* output inverter: twice the nfet for equal edges
xdnb_p dnb dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pass gate: minimum nfet
xdn_pass_n dn vdd dn_state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate: twice the nfet so both halves conduct alike
xdn_pass_p dn vss dn_state vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset once both states are set, or while the retimed enable is low
* The reset takes the nand of the states directly, without a delay chain. Its loop of five
* gates holds both outputs on for at least 100 ps at ff_cold, and keeps the whole reset path
* within 500 ps at ss_hot.
* both set: twice minimum for the two-high stack
xboth_n1 both_b up_state both_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* both set: same as its partner
xboth_n2 both_stack dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* both set: minimum, its rising edge only ends the reset
xboth_p1 both_b up_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* both set: minimum, its rising edge only ends the reset
xboth_p2 both_b dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset: three-high stack at three times minimum, drives four minimum gates
xreset_n1 reset both_b reset_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* reset: same as its partners in the stack
xreset_n2 reset_stack1 enable_retimed reset_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* reset: same as its partners in the stack
xreset_n3 reset_stack2 en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* reset: twice minimum, its rising edge starts the clear
xreset_p1 reset both_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset: minimum, enable changes slowly
xreset_p2 reset enable_retimed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset: minimum, enable changes slowly
xreset_p3 reset en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable retimed on the rising edge of ref
* A low en clears the state at once through the reset gate, and a rising en takes
* effect only after the next ref edge, so the first edge seen is the fb edge after it.
* sample: minimum, enable changes at the logic clock rate
xenable_sample_p1 enable_sample_top en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sample: minimum clock load
xenable_sample_p2 enable_sample ref enable_sample_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sample: minimum
xenable_sample_n enable_sample en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate: minimum clock load
xenable_eval_p enable_eval ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate: minimum
xenable_eval_n1 enable_eval enable_sample enable_eval_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate: minimum clock load
xenable_eval_n2 enable_eval_stack ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: minimum
xenable_hold_p enable_hold_b enable_eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: minimum clock load
xenable_hold_n1 enable_hold_b ref enable_hold_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: minimum
xenable_hold_n2 enable_hold_stack enable_eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: minimum, one gate load
xenable_out_n enable_retimed enable_hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: minimum, one gate load
xenable_out_p enable_retimed enable_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy of the enable flop on fb, so that ref and fb carry equal loads
* sample: minimum, enable changes at the logic clock rate
xdummy_sample_p1 dummy_sample_top vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sample: minimum clock load
xdummy_sample_p2 dummy_sample fb dummy_sample_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sample: minimum
xdummy_sample_n dummy_sample vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate: minimum clock load
xdummy_eval_p dummy_eval fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate: minimum
xdummy_eval_n1 dummy_eval dummy_sample dummy_eval_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* evaluate: minimum clock load
xdummy_eval_n2 dummy_eval_stack fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: minimum
xdummy_hold_p dummy_hold_b dummy_eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: minimum clock load
xdummy_hold_n1 dummy_hold_b fb dummy_hold_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: minimum
xdummy_hold_n2 dummy_hold_stack dummy_eval vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: minimum, one gate load
xdummy_out_n dummy_retimed dummy_hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: minimum, one gate load
xdummy_out_p dummy_retimed dummy_hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dll_pfd
