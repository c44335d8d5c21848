v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
cp_opamp.sch    Idle-arm buffer, complementary folded cascode, class-AB output
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode end of ibias, 50 uA} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 uA into the PMOS bias} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MB2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS bias unit, 20 uA, L of the folding sources} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MB3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 30 0 1 {name=l15 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA into the NMOS cascode bias} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB4 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {tracks the Vgs of MN5 and MN6} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MB7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l21 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {triode, sets the MN3 and MN4 Vds} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MB5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l25 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 200 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {10 uA into the PMOS cascode bias} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MB6 l=1u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l29 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 1540 200 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 230 0 1 {name=l31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1580 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {tracks the Vsg of MP5 and MP6} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB8 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {triode, sets the MP3 and MP4 Vsd} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MN1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l37 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 500 400 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 430 0 1 {name=l39 sig_type=std_logic lab=tn}
C {lab_pin.sym} 540 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {20 um2 for 1 mV offset sigma, VTN near 0.25 V} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MN2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l41 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 1020 400 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1060 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {twin of MN1} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MNT l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l45 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1540 400 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {NMOS pair tail 40 uA} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {40 um2 for 1 mV offset sigma, covers vctrl below 0.5 V} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MP2 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l53 sig_type=std_logic lab=tp}
C {lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 630 0 1 {name=l55 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 540 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {twin of MP1} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MPT l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 630 0 1 {name=l59 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1060 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {PMOS pair tail 40 uA} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MP3 l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 630 0 1 {name=l63 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1580 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {folding source 40 uA, 160 um2 for offset} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP4 l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {twin of MP3} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MP5 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l69 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 500 800 0 0 {name=l70 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 830 0 1 {name=l71 sig_type=std_logic lab=g1}
C {lab_pin.sym} 540 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {short L keeps the folding pole clear of the loop} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MP6 l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l73 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 1020 800 0 0 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1060 830 0 1 {name=l75 sig_type=std_logic lab=op}
C {lab_pin.sym} 1060 800 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {twin of MP5, drives the PMOS output gate} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MN3 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l77 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1540 800 0 0 {name=l78 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1580 830 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l80 sig_type=std_logic lab=vss}
T {mirror load, 80 um2 for offset} 1600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN4 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=f2p}
C {lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {twin of MN3} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MN5 l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l85 sig_type=std_logic lab=g1}
C {lab_pin.sym} 500 1000 0 0 {name=l86 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 1030 0 1 {name=l87 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 540 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {mirror cascode} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MN6 l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l89 sig_type=std_logic lab=on}
C {lab_pin.sym} 1020 1000 0 0 {name=l90 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1060 1030 0 1 {name=l91 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 1060 1000 0 1 {name=l92 sig_type=std_logic lab=vss}
T {twin of MN5, drives the NMOS output gate} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MPAB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l93 sig_type=std_logic lab=op}
C {lab_pin.sym} 1540 1000 0 0 {name=l94 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 1580 1030 0 1 {name=l95 sig_type=std_logic lab=on}
C {lab_pin.sym} 1580 1000 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {floating source, half of the 20 uA branch} 1600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNAB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {floating source, half of the 20 uA branch} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MB9 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1200 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 1230 0 1 {name=l103 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 540 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {10 uA into the NMOS class-AB stack} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MNR2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l105 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 1020 1200 0 0 {name=l106 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 1060 1230 0 1 {name=l107 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1060 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {replica of MNAB} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MNR1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l109 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1540 1200 0 0 {name=l110 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 1580 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {one tenth of MNO, 100 uA quiescent} 1600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MB10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l113 sig_type=std_logic lab=vabp}
C {lab_pin.sym} -20 1400 0 0 {name=l114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {10 uA out of the PMOS class-AB stack} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MPR2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l117 sig_type=std_logic lab=pr1}
C {lab_pin.sym} 500 1400 0 0 {name=l118 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 540 1430 0 1 {name=l119 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 540 1400 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {replica of MPAB} 560 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MPR1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l122 sig_type=std_logic lab=pr1}
C {lab_pin.sym} 1060 1430 0 1 {name=l123 sig_type=std_logic lab=pr1}
C {lab_pin.sym} 1060 1400 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {one tenth of MPO} 1080 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=MPO l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1400 0 0 {name=l126 sig_type=std_logic lab=op}
C {lab_pin.sym} 1580 1430 0 1 {name=l127 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 1400 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {sources 0.6 mA at 0.85 V and 1.14 V} 1600 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNO l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1630 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l132 sig_type=std_logic lab=vss}
T {sinks 0.6 mA at 0.25 V} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=CCP model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l133 sig_type=std_logic lab=op}
C {lab_pin.sym} 520 1630 0 1 {name=l134 sig_type=std_logic lab=czp}
T {Miller 0.66 pF, half of the former single cap} 560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1600 0 0 {name=RZP w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1570 0 1 {name=l135 sig_type=std_logic lab=czp}
C {lab_pin.sym} 1040 1630 0 1 {name=l136 sig_type=std_logic lab=out}
T {about 2 kohm, moves the right-half-plane zero out} 1080 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1600 0 0 {name=CCN model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 1 {name=l137 sig_type=std_logic lab=on}
C {lab_pin.sym} 1560 1630 0 1 {name=l138 sig_type=std_logic lab=czn}
T {Miller 0.66 pF on the NMOS gate} 1600 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RZN w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l139 sig_type=std_logic lab=czn}
C {lab_pin.sym} 0 1830 0 1 {name=l140 sig_type=std_logic lab=out}
T {twin of RZP} 40 1850 0 0 0.2 0.2 {}
