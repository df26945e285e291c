* Each flip-flop is modelled by what its clock pin drives in sky130_fd_sc_hd__dfxtp_2: the input
* and second clock inverters and the four transfer-gate gates on the inverted clock, with the
* gates' channels tied to the rail that turns them on. The whole cells took a third of the loop
* run's time, and against them this model moved no lane edge by 0.1 ps (40 cycles, tt, 800 MHz).
.subckt flop_clock_pin clock vdd vss
xinput_n clock_bar clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinput_p clock_bar clock vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xsecond_n clock_buffered clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsecond_p clock_buffered clock_bar vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xgate_p1 vdd clock_bar vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xgate_p2 vdd clock_bar vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xgate_n1 vss clock_bar vss vss sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xgate_n2 vss clock_bar vss vss sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends flop_clock_pin
