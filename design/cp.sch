v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
cp.sch    Current-steering charge pump with idle arm and replica
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en}
C {ipin.sym} -400 240 0 0 {name=p7 lab=icp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=idle}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vmid}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vctrl}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nr}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=icp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode end of icp, one tenth of MN2} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1C l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=icp}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {holds MN1 drain at the MN2 drain voltage} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN2 l=1u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=icp}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {DN sink 500 uA, 1:10 of MN1} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN2C l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1580 30 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode, triode only below vctrl 0.3 V} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN3 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=n3}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=icp}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {50 uA copy for the PMOS reference} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN3C l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 230 0 1 {name=l23 sig_type=std_logic lab=n3}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same Vds as MN1} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MP1 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l26 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1060 230 0 1 {name=l27 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1060 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS reference, Vsg 0.5 V at 50 uA} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MP1C l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l29 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1540 200 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 230 0 1 {name=l31 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1580 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {holds MP1 drain at the MP2 drain voltage} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2 l=1u w=600u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=ps}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {UP source, 10:1 of MP1, 5:1 of MP2R} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MP2C l=0.5u w=600u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l37 sig_type=std_logic lab=ps}
C {lab_pin.sym} 500 400 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 430 0 1 {name=l39 sig_type=std_logic lab=sp}
C {lab_pin.sym} 540 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cascode, triode only above vctrl 0.8 V} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN5 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l41 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 400 0 0 {name=l42 sig_type=std_logic lab=icp}
C {lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {12 uA into the PMOS cascode bias} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MP5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 400 0 0 {name=l46 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 430 0 1 {name=l47 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {vbpc 0.55 V, MP2 Vsd 0.18 V} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {12 uA into the NMOS cascode bias, not from gp} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MN4 l=2u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l53 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {vbnc 0.53 V, MN2 Vds 0.18 V} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MN2R l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l57 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 1020 600 0 0 {name=l58 sig_type=std_logic lab=icp}
C {lab_pin.sym} 1060 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {one fifth of MN2, 0.7 % current sigma against it} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MN2RC l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l61 sig_type=std_logic lab=snr}
C {lab_pin.sym} 1540 600 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1580 630 0 1 {name=l63 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 1580 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {one fifth of MN2C} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MSDR l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=snr}
C {lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {one fifth of MSD1, always on} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MP2R l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 800 0 0 {name=l70 sig_type=std_logic lab=gp}
C {lab_pin.sym} 540 830 0 1 {name=l71 sig_type=std_logic lab=psr}
C {lab_pin.sym} 540 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {one fifth of MP2} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MP2RC l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l73 sig_type=std_logic lab=psr}
C {lab_pin.sym} 1020 800 0 0 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 830 0 1 {name=l75 sig_type=std_logic lab=spr}
C {lab_pin.sym} 1060 800 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {one fifth of MP2C} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MSUR l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l77 sig_type=std_logic lab=spr}
C {lab_pin.sym} 1540 800 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 830 0 1 {name=l79 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1580 800 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {one fifth of MSU1, always on} 1600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CREP model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l81 sig_type=std_logic lab=rep}
C {lab_pin.sym} 0 1030 0 1 {name=l82 sig_type=std_logic lab=vss}
T {4 pF, dominant pole of the replica loop near 4 MHz} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MAN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l83 sig_type=std_logic lab=an1}
C {lab_pin.sym} 500 1000 0 0 {name=l84 sig_type=std_logic lab=rep}
C {lab_pin.sym} 540 1030 0 1 {name=l85 sig_type=std_logic lab=atn}
C {lab_pin.sym} 540 1000 0 1 {name=l86 sig_type=std_logic lab=vss}
T {NMOS pair, active for idle above 0.45 V} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MAN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l87 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 1000 0 0 {name=l88 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1060 1030 0 1 {name=l89 sig_type=std_logic lab=atn}
C {lab_pin.sym} 1060 1000 0 1 {name=l90 sig_type=std_logic lab=vss}
T {twin of MAN1} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MANT l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l91 sig_type=std_logic lab=atn}
C {lab_pin.sym} 1540 1000 0 0 {name=l92 sig_type=std_logic lab=icp}
C {lab_pin.sym} 1580 1030 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1000 0 1 {name=l94 sig_type=std_logic lab=vss}
T {NMOS pair tail 2.5 uA, trims MP1 by up to 5 %} 1600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MAP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l96 sig_type=std_logic lab=an1}
C {lab_pin.sym} 20 1230 0 1 {name=l97 sig_type=std_logic lab=an1}
C {lab_pin.sym} 20 1200 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {mirror load of the NMOS pair} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MAP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l100 sig_type=std_logic lab=an1}
C {lab_pin.sym} 540 1230 0 1 {name=l101 sig_type=std_logic lab=gp}
C {lab_pin.sym} 540 1200 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {twin of MAP3} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MAP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l103 sig_type=std_logic lab=atp}
C {lab_pin.sym} 1020 1200 0 0 {name=l104 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1060 1230 0 1 {name=l105 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 1060 1200 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {PMOS pair, active for idle below 0.6 V} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MAP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l107 sig_type=std_logic lab=atp}
C {lab_pin.sym} 1540 1200 0 0 {name=l108 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1580 1230 0 1 {name=l109 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1580 1200 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {twin of MAP1} 1600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MAPT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l112 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 1430 0 1 {name=l113 sig_type=std_logic lab=atp}
C {lab_pin.sym} 20 1400 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {PMOS pair tail 3 uA, trims MP1 by up to 6 %} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MAN3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l115 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 500 1400 0 0 {name=l116 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 540 1430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=l118 sig_type=std_logic lab=vss}
T {mirror load of the PMOS pair} 560 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MAN4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l119 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1020 1400 0 0 {name=l120 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 1060 1430 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1400 0 1 {name=l122 sig_type=std_logic lab=vss}
T {twin of MAN3} 1080 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=MSU1 l=0.13u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l123 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1540 1400 0 0 {name=l124 sig_type=std_logic lab=gsu1}
C {lab_pin.sym} 1580 1430 0 1 {name=l125 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 1400 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {90 mV drop at 500 uA and vctrl 0.85 V} 1600 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MSU2 l=0.13u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l127 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 1600 0 0 {name=l128 sig_type=std_logic lab=gsu2}
C {lab_pin.sym} 20 1630 0 1 {name=l129 sig_type=std_logic lab=idle}
C {lab_pin.sym} 20 1600 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {twin of MSU1} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MSD1 l=0.13u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l131 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 1600 0 0 {name=l132 sig_type=std_logic lab=gsd1}
C {lab_pin.sym} 540 1630 0 1 {name=l133 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 1600 0 1 {name=l134 sig_type=std_logic lab=vss}
T {20 mV drop at 500 uA and vctrl 0.25 V} 560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MSD2 l=0.13u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l135 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1020 1600 0 0 {name=l136 sig_type=std_logic lab=gsd2}
C {lab_pin.sym} 1060 1630 0 1 {name=l137 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 1600 0 1 {name=l138 sig_type=std_logic lab=vss}
T {twin of MSD1} 1080 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1600 0 0 {name=CI model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 1 {name=l139 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1560 1630 0 1 {name=l140 sig_type=std_logic lab=vss}
T {0.5 pF holds idle through a switching mismatch} 1600 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MH1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l141 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 1800 0 0 {name=l142 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1830 0 1 {name=l143 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 1800 0 1 {name=l144 sig_type=std_logic lab=vss}
T {with MH2 about 0.6 kohm, vctrl at vmid in 30 ns} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MH2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l145 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 500 1800 0 0 {name=l146 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 1830 0 1 {name=l147 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 540 1800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {hold switch, PMOS half} 560 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l149 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1020 1800 0 0 {name=l150 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 1830 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1800 0 1 {name=l152 sig_type=std_logic lab=vss}
T {static control, minimum size} 1080 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1800 0 0 {name=l154 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 1830 0 1 {name=l155 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1580 1800 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {static control, minimum size} 1600 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l157 sig_type=std_logic lab=actb}
C {lab_pin.sym} -20 2000 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2030 0 1 {name=l159 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 2000 0 1 {name=l160 sig_type=std_logic lab=vss}
T {actb = not (en and not hold)} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=MA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l161 sig_type=std_logic lab=na}
C {lab_pin.sym} 500 2000 0 0 {name=l162 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 2030 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2000 0 1 {name=l164 sig_type=std_logic lab=vss}
T {NAND pull-down} 560 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2000 0 0 {name=MA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2000 0 0 {name=l166 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 2030 0 1 {name=l167 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1060 2000 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1080 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2000 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2000 0 0 {name=l170 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1580 2030 0 1 {name=l171 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1580 2000 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {NAND pull-up} 1600 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l173 sig_type=std_logic lab=act}
C {lab_pin.sym} -20 2200 0 0 {name=l174 sig_type=std_logic lab=actb}
C {lab_pin.sym} 20 2230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l176 sig_type=std_logic lab=vss}
T {static control, minimum size} 40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2200 0 0 {name=l178 sig_type=std_logic lab=actb}
C {lab_pin.sym} 540 2230 0 1 {name=l179 sig_type=std_logic lab=act}
C {lab_pin.sym} 540 2200 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {static control, minimum size} 560 2250 0 0 0.2 0.2 {}
C {capa.sym} 1040 2200 0 0 {name=C1 m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 2170 0 1 {name=l181 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1040 2230 0 1 {name=l182 sig_type=std_logic lab=vss}
T {wire 200 um along MP2} 1080 2250 0 0 0.2 0.2 {}
C {capa.sym} 1560 2200 0 0 {name=C2 m=1 value=8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 2170 0 1 {name=l183 sig_type=std_logic lab=icp}
C {lab_pin.sym} 1560 2230 0 1 {name=l184 sig_type=std_logic lab=vss}
T {wire 100 um along MN2} 1600 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=DU1PA l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l186 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 2430 0 1 {name=l187 sig_type=std_logic lab=gsu1}
C {lab_pin.sym} 20 2400 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {UP to vctrl only when enabled} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=DU1PB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2400 0 0 {name=l190 sig_type=std_logic lab=act}
C {lab_pin.sym} 540 2430 0 1 {name=l191 sig_type=std_logic lab=gsu1}
C {lab_pin.sym} 540 2400 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {parallel twin} 560 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=DU1NA l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l193 sig_type=std_logic lab=gsu1}
C {lab_pin.sym} 1020 2400 0 0 {name=l194 sig_type=std_logic lab=up}
C {lab_pin.sym} 1060 2430 0 1 {name=l195 sig_type=std_logic lab=du1_s}
C {lab_pin.sym} 1060 2400 0 1 {name=l196 sig_type=std_logic lab=vss}
T {series pair at 2x the inverter width} 1080 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=DU1NB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l197 sig_type=std_logic lab=du1_s}
C {lab_pin.sym} 1540 2400 0 0 {name=l198 sig_type=std_logic lab=act}
C {lab_pin.sym} 1580 2430 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
T {static input at the bottom} 1600 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=DU2NA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l201 sig_type=std_logic lab=gsu2}
C {lab_pin.sym} -20 2600 0 0 {name=l202 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 2630 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l204 sig_type=std_logic lab=vss}
T {UP to the idle arm otherwise} 40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=DU2NB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l205 sig_type=std_logic lab=gsu2}
C {lab_pin.sym} 500 2600 0 0 {name=l206 sig_type=std_logic lab=actb}
C {lab_pin.sym} 540 2630 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2600 0 1 {name=l208 sig_type=std_logic lab=vss}
T {parallel twin} 560 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=DU2PA l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l209 sig_type=std_logic lab=du2_s}
C {lab_pin.sym} 1020 2600 0 0 {name=l210 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1060 2630 0 1 {name=l211 sig_type=std_logic lab=gsu2}
C {lab_pin.sym} 1060 2600 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {series pair at 2x the inverter width} 1080 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2600 0 0 {name=DU2PB l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2600 0 0 {name=l214 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1580 2630 0 1 {name=l215 sig_type=std_logic lab=du2_s}
C {lab_pin.sym} 1580 2600 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {static input at the top} 1600 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=DD1NA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l217 sig_type=std_logic lab=gsd1}
C {lab_pin.sym} -20 2800 0 0 {name=l218 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 2830 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l220 sig_type=std_logic lab=vss}
T {DN from vctrl only when enabled} 40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2800 0 0 {name=DD1NB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l221 sig_type=std_logic lab=gsd1}
C {lab_pin.sym} 500 2800 0 0 {name=l222 sig_type=std_logic lab=actb}
C {lab_pin.sym} 540 2830 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2800 0 1 {name=l224 sig_type=std_logic lab=vss}
T {parallel twin} 560 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=DD1PA l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l225 sig_type=std_logic lab=dd1_s}
C {lab_pin.sym} 1020 2800 0 0 {name=l226 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1060 2830 0 1 {name=l227 sig_type=std_logic lab=gsd1}
C {lab_pin.sym} 1060 2800 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {series pair at 2x the inverter width} 1080 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2800 0 0 {name=DD1PB l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2800 0 0 {name=l230 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1580 2830 0 1 {name=l231 sig_type=std_logic lab=dd1_s}
C {lab_pin.sym} 1580 2800 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {static input at the top} 1600 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=DD2PA l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l234 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 3030 0 1 {name=l235 sig_type=std_logic lab=gsd2}
C {lab_pin.sym} 20 3000 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {DN from the idle arm otherwise} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=DD2PB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 3000 0 0 {name=l238 sig_type=std_logic lab=act}
C {lab_pin.sym} 540 3030 0 1 {name=l239 sig_type=std_logic lab=gsd2}
C {lab_pin.sym} 540 3000 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {parallel twin} 560 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=DD2NA l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l241 sig_type=std_logic lab=gsd2}
C {lab_pin.sym} 1020 3000 0 0 {name=l242 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 3030 0 1 {name=l243 sig_type=std_logic lab=dd2_s}
C {lab_pin.sym} 1060 3000 0 1 {name=l244 sig_type=std_logic lab=vss}
T {series pair at 2x the inverter width} 1080 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3000 0 0 {name=DD2NB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2970 0 1 {name=l245 sig_type=std_logic lab=dd2_s}
C {lab_pin.sym} 1540 3000 0 0 {name=l246 sig_type=std_logic lab=act}
C {lab_pin.sym} 1580 3030 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3000 0 1 {name=l248 sig_type=std_logic lab=vss}
T {static input at the bottom} 1600 3050 0 0 0.2 0.2 {}
T {The replica branch sits at the idle-arm voltage, which cp_opamp holds at vctrl. Its amplifier steers a few microamperes into the UP reference diode so that the replica UP and DN currents match, so the UP and DN currents match at every control voltage.} 0 3250 0 0 0.25 0.25 {}
