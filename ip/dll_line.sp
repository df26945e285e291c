.subckt dll_line inp inn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vctrl code2 code1 code0 vbp
+ b3 b4 b5 b6 vdd vss

* stages
xs0 inp inn t0p t0n vctrl vbp b3 b4 b5 b6 vdd vss dll_stage
xs1 t0p t0n t1p t1n vctrl vbp b3 b4 b5 b6 vdd vss dll_stage
xs2 t1p t1n t2p t2n vctrl vbp b3 b4 b5 b6 vdd vss dll_stage
xs3 t2p t2n t3p t3n vctrl vbp b3 b4 b5 b6 vdd vss dll_stage
xs4 t3p t3n t4p t4n vctrl vbp b3 b4 b5 b6 vdd vss dll_stage

* dummy stage, so t4 carries the same load as t0 to t3
xs5 t4p t4n dummyp dummyn vctrl vbp b3 b4 b5 b6 vdd vss dll_stage

* bias and band decoder
xrbias vctrl b3 b4 b5 b6 vbp vdd vss dll_rbias
xbandec code2 code1 code0 b3 b4 b5 b6 vdd vss dll_bandec

* control and bias lines along the six stages, about 150 um each
cwire_vctrl vctrl vss 15f
cwire_vbp vbp vss 15f
.ends dll_line
