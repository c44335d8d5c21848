v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
div2_cml.sch    CML master-slave divide-by-2 on the tank
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {replica of a clock switch at 1:4, gates near 0.6 V} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 230 0 1 {name=l20 sig_type=std_logic lab=clkp}
T {150 fF, 6x the clock gates, 85 % of the tank swing arrives} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1040 230 0 1 {name=l22 sig_type=std_logic lab=clkn}
T {150 fF, matches XCP} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=RP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 1 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1560 230 0 1 {name=l24 sig_type=std_logic lab=clkp}
T {10 kohm, high-pass corner near 0.1 GHz} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 430 0 1 {name=l26 sig_type=std_logic lab=clkn}
T {10 kohm, matches XRP} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MCA1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l27 sig_type=std_logic lab=sensea}
C {lab_pin.sym} 500 400 0 0 {name=l28 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 540 430 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {clock switch to ground, 4x the replica, no tail to need headroom} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MCA2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l31 sig_type=std_logic lab=holda}
C {lab_pin.sym} 1020 400 0 0 {name=l32 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1060 430 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {clock switch, matches XMCA1} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MDA1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1540 400 0 0 {name=l36 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1580 430 0 1 {name=l37 sig_type=std_logic lab=sensea}
C {lab_pin.sym} 1580 400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {data pair, wide for gm*R near 2 at 250 uA} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDA2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=sensea}
C {lab_pin.sym} 20 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {data pair, matches XMDA1} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MXA1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 600 0 0 {name=l44 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 630 0 1 {name=l45 sig_type=std_logic lab=holda}
C {lab_pin.sym} 540 600 0 1 {name=l46 sig_type=std_logic lab=vss}
T {latch pair, loop gain near 2} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MXA2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 600 0 0 {name=l48 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 630 0 1 {name=l49 sig_type=std_logic lab=holda}
C {lab_pin.sym} 1060 600 0 1 {name=l50 sig_type=std_logic lab=vss}
T {latch pair, matches XMXA1} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=RLA1 w=1u l=3.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 630 0 1 {name=l52 sig_type=std_logic lab=outp}
T {920 ohm, matches XRLA2} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RLA2 w=1u l=3.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 830 0 1 {name=l54 sig_type=std_logic lab=outn}
T {920 ohm, 0.4 V swing at the smallest slow drive} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MCB1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l55 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 500 800 0 0 {name=l56 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 540 830 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l58 sig_type=std_logic lab=vss}
T {clock switch, matches XMCA1} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MCB2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l59 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1020 800 0 0 {name=l60 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1060 830 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l62 sig_type=std_logic lab=vss}
T {clock switch, matches XMCA1} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MDB1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l63 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1540 800 0 0 {name=l64 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 830 0 1 {name=l65 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 1580 800 0 1 {name=l66 sig_type=std_logic lab=vss}
T {data pair, crossed for the inversion} 1600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MDB2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l67 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 1000 0 0 {name=l68 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1030 0 1 {name=l69 sig_type=std_logic lab=senseb}
C {lab_pin.sym} 20 1000 0 1 {name=l70 sig_type=std_logic lab=vss}
T {data pair, matches XMDB1} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MXB1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l71 sig_type=std_logic lab=bn}
C {lab_pin.sym} 500 1000 0 0 {name=l72 sig_type=std_logic lab=bp}
C {lab_pin.sym} 540 1030 0 1 {name=l73 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 1000 0 1 {name=l74 sig_type=std_logic lab=vss}
T {latch pair, matches XMXA1} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MXB2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l75 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 1000 0 0 {name=l76 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1060 1030 0 1 {name=l77 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1060 1000 0 1 {name=l78 sig_type=std_logic lab=vss}
T {latch pair, matches XMXA1} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1000 0 0 {name=RLB1 w=1u l=3.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 970 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 1030 0 1 {name=l80 sig_type=std_logic lab=bp}
T {920 ohm, matches XRLA2} 1600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RLB2 w=1u l=3.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1230 0 1 {name=l82 sig_type=std_logic lab=bn}
T {920 ohm, matches XRLA2} 40 1250 0 0 0.2 0.2 {}
C {capa.sym} 520 1200 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1170 0 1 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 1230 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire 25 um to cml2cmos} 560 1250 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 1170 0 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1040 1230 0 1 {name=l86 sig_type=std_logic lab=vss}
T {wire 25 um to cml2cmos} 1080 1250 0 0 0.2 0.2 {}
