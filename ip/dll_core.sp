.subckt dll_core ckp ckn code2 code1 code0 preset pump_en vctrl
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n s_sign s_harm vlo vsrch vhi vdd vss

* delay line with replica bias and band decoder
xline ckp ckn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n vctrl code2 code1 code0 vbp b3 b4 b5 b6 vdd vss dll_line

* one receiver a tap
xd2s0 t0p t0n c0 vdd vss dll_d2s
xd2s1 t1p t1n c1 vdd vss dll_d2s
xd2s2 t2p t2n c2 vdd vss dll_d2s
xd2s3 t3p t3n c3 vdd vss dll_d2s
xd2s4 t4p t4n c4 vdd vss dll_d2s

* phase detector and pump
xpfd c0 c4 pump_en up upb dn dnb vdd vss dll_pfd
xcp up upb dn dnb pump_en vbp b3 b4 b5 b6 vctrl vdd vss dll_cp

* filter, preset and control range
xlf vctrl preset vpre vdd vss dll_lf
xladder vpre vlo_ref vsrch_ref vhi_ref vdd vss dll_ladder
xrailmon vctrl vlo_ref vsrch_ref vhi_ref vlo vsrch vhi vdd vss dll_railmon

* harmonic and sign samplers
xtdelay c0 c0d vdd vss dll_tdelay
xsign c2 c0 s_sign vdd vss dll_sampler
xharm c2 c0d s_harm vdd vss dll_sampler

* c4 carries the same load as c0 so that the reference and feedback paths cancel
xtdelay_dummy c4 c4d vdd vss dll_tdelay
xsign_dummy vss c4 sign_dummy vdd vss dll_sampler

* wires from the receivers to the detector, about 80 um each
cwire_c0 c0 vss 8f
cwire_c4 c4 vss 8f
cwire_c2 c2 vss 6f
* c1 and c3 drive no block, and each ends in a wire like c4's so that the five receivers carry one load
cwire_c1 c1 vss 8f
cwire_c3 c3 vss 8f
cwire_c0d c0d vss 3f
cwire_c4d c4d vss 3f
cwire_vctrl vctrl vss 15f
cwire_vbp vbp vss 15f
.ends dll_core
