* core, extracted by Magic
.subckt core la lb tail vctrl ga vdd vss
X0 la lb tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.18u pre_layout=0
X1 tail lb la vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.8p ps=4.4u w=4u l=0.18u pre_layout=0
X2 la lb tail vss sg13_lv_nmos ad=0.8p pd=4.4u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X3 tail lb la vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X4 la lb tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 la ga tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.18u pre_layout=0
X6 la lb tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.18u pre_layout=0
X7 vctrl ga vctrl vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0 rfmode=1
X8 vctrl ga vctrl vss sg13_lv_nmos
+ l=500n w=1.0u as=0.19p ad=0.19p
+ ps=1.38u pd=1.38u rfmode=1 pre_layout=0
X9 vctrl ga vctrl vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0 rfmode=1
X10 vctrl ga vctrl vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X11 lb la vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u m=2 pre_layout=0
X12 lb la vdd vdd sg13_lv_pmos ad=0.8p pd=4.2u as=0.8p ps=4.2u w=2u l=0.13u pre_layout=0
X15 vctrl ga vctrl vss sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X16 lb la vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0 ps=0 w=2u l=0.13u pre_layout=0
X17 vctrl ga vctrl vss sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X18 vdd la lb vdd sg13_lv_pmos ad=0.6p pd=3.2u as=0 ps=0 w=2u l=0.13u pre_layout=0
X13 la ga cap_cmim l=25u w=25u
X14 tail lb vss rppd l=9.5u w=0.5u b=0
Cw0 la lb 6.2e-15
Cw1 la vss 4.1e-14
Cw2 lb vss 4.1e-14
Cw3 tail ga 0
Rfloat0 net_7_0 0 1e15
.ends core
