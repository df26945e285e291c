* kit cells from their extracted layouts (make kit)
.include build/extracted/sky130_fd_sc_hd__or3_1.spice
.include build/extracted/sky130_fd_sc_hd__or2_1.spice
.include build/extracted/sky130_fd_sc_hd__a21o_1.spice
.include build/extracted/sky130_fd_sc_hd__buf_1.spice

.subckt dll_bandec code2 code1 code0 b3 b4 b5 b6 vdd vss

* code c enables 2 + c cells, and codes 5 to 7 set every output like code 4
xb3 code2 code1 code0 vss vss vdd vdd b3 sky130_fd_sc_hd__or3_1
xb4 code2 code1 vss vss vdd vdd b4 sky130_fd_sc_hd__or2_1
xb5 code1 code0 code2 vss vss vdd vdd b5 sky130_fd_sc_hd__a21o_1
xb6 code2 vss vss vdd vdd b6 sky130_fd_sc_hd__buf_1

* band lines run to six stages, the replica and the pump
cwire_b3 b3 vss 10f
cwire_b4 b4 vss 10f
cwire_b5 b5 vss 10f
cwire_b6 b6 vss 10f
.ends dll_bandec
