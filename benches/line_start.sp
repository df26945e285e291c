* The line starts from the state that the input's first level sets, its taps low on p and
* high on n and each stage's input resistors at the level of the tap before them. The
* operating point that ngspice finds alone can leave the stages stuck above the supply,
* where the kit's xhigh_po model turns its body term negative, and a transient keeps them
* there.
.ic v(t0p)={0.1*vdd} v(t0n)={0.5*vdd}
+ v(t1p)={0.1*vdd} v(t1n)={0.5*vdd}
+ v(t2p)={0.1*vdd} v(t2n)={0.5*vdd}
+ v(t3p)={0.1*vdd} v(t3n)={0.5*vdd}
+ v(t4p)={0.1*vdd} v(t4n)={0.5*vdd}
+ v(xline.xs0.inp_middle)=0.4 v(xline.xs0.inp_gate)=0.4
+ v(xline.xs0.inn_middle)=0.8 v(xline.xs0.inn_gate)=0.8
+ v(xline.xs1.inp_middle)={0.1*vdd} v(xline.xs1.inp_gate)={0.1*vdd}
+ v(xline.xs1.inn_middle)={0.5*vdd} v(xline.xs1.inn_gate)={0.5*vdd}
+ v(xline.xs2.inp_middle)={0.1*vdd} v(xline.xs2.inp_gate)={0.1*vdd}
+ v(xline.xs2.inn_middle)={0.5*vdd} v(xline.xs2.inn_gate)={0.5*vdd}
+ v(xline.xs3.inp_middle)={0.1*vdd} v(xline.xs3.inp_gate)={0.1*vdd}
+ v(xline.xs3.inn_middle)={0.5*vdd} v(xline.xs3.inn_gate)={0.5*vdd}
+ v(xline.xs4.inp_middle)={0.1*vdd} v(xline.xs4.inp_gate)={0.1*vdd}
+ v(xline.xs4.inn_middle)={0.5*vdd} v(xline.xs4.inn_gate)={0.5*vdd}
+ v(xline.xs5.inp_middle)={0.1*vdd} v(xline.xs5.inp_gate)={0.1*vdd}
+ v(xline.xs5.inn_middle)={0.5*vdd} v(xline.xs5.inn_gate)={0.5*vdd}
+ v(xline.dummyp)={0.1*vdd} v(xline.dummyn)={0.5*vdd}
