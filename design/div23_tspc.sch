v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
div23_tspc.sch    TSPC 2/3 cell of the modular divider
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=p}
C {ipin.sym} -400 80 0 0 {name=p3 lab=modin}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {opin.sym} -400 160 0 0 {name=p5 lab=modout}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pullq}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {clocked NAND of q and swallowb, 2:1 for 2 GHz} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=pullq}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=swallowb}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {parallel pull-up} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=firstq}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=pullq}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {open while clk is low} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MQ4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=firstq}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 30 0 1 {name=l15 sig_type=std_logic lab=stackq}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {series pull-down, widened for the stack} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MQ5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=stackq}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=swallowb}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {series pull-down} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MQ6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l21 sig_type=std_logic lab=secondq}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {precharge while clk is low} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MQ7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l25 sig_type=std_logic lab=secondq}
C {lab_pin.sym} 1020 200 0 0 {name=l26 sig_type=std_logic lab=firstq}
C {lab_pin.sym} 1060 230 0 1 {name=l27 sig_type=std_logic lab=evalq}
C {lab_pin.sym} 1060 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {evaluate, must win the race against the first stage} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MQ8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l29 sig_type=std_logic lab=evalq}
C {lab_pin.sym} 1540 200 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1580 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {evaluate switch} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MQ9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=secondq}
C {lab_pin.sym} 20 370 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {output stage, holds q while clk is low} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MQ10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 400 0 0 {name=l38 sig_type=std_logic lab=secondq}
C {lab_pin.sym} 540 430 0 1 {name=l39 sig_type=std_logic lab=holdq}
C {lab_pin.sym} 540 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {output stage pull-down} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MQ11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l41 sig_type=std_logic lab=holdq}
C {lab_pin.sym} 1020 400 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {output stage clock switch} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l45 sig_type=std_logic lab=pullm}
C {lab_pin.sym} 1540 400 0 0 {name=l46 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1580 370 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {clocked NAND of modin, qb and mb} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=pullm}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {parallel pull-up} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l53 sig_type=std_logic lab=pullm}
C {lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=mb}
C {lab_pin.sym} 540 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {parallel pull-up} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l57 sig_type=std_logic lab=firstm}
C {lab_pin.sym} 1020 600 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 570 0 1 {name=l59 sig_type=std_logic lab=pullm}
C {lab_pin.sym} 1060 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {open while clk is low} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MM5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l61 sig_type=std_logic lab=firstm}
C {lab_pin.sym} 1540 600 0 0 {name=l62 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1580 630 0 1 {name=l63 sig_type=std_logic lab=stackm1}
C {lab_pin.sym} 1580 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {three in series, widened for the stack} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MM6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=stackm1}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=stackm2}
C {lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {series pull-down} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MM7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l69 sig_type=std_logic lab=stackm2}
C {lab_pin.sym} 500 800 0 0 {name=l70 sig_type=std_logic lab=mb}
C {lab_pin.sym} 540 830 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {series pull-down} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MM8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l73 sig_type=std_logic lab=secondm}
C {lab_pin.sym} 1020 800 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 770 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {precharge while clk is low} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MM9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l77 sig_type=std_logic lab=secondm}
C {lab_pin.sym} 1540 800 0 0 {name=l78 sig_type=std_logic lab=firstm}
C {lab_pin.sym} 1580 830 0 1 {name=l79 sig_type=std_logic lab=evalm}
C {lab_pin.sym} 1580 800 0 1 {name=l80 sig_type=std_logic lab=vss}
T {evaluate} 1600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MM10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=evalm}
C {lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {evaluate switch} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MM11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l85 sig_type=std_logic lab=mb}
C {lab_pin.sym} 500 1000 0 0 {name=l86 sig_type=std_logic lab=secondm}
C {lab_pin.sym} 540 970 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1000 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {output stage, holds mb while clk is low} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MM12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l89 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 1000 0 0 {name=l90 sig_type=std_logic lab=secondm}
C {lab_pin.sym} 1060 1030 0 1 {name=l91 sig_type=std_logic lab=holdm}
C {lab_pin.sym} 1060 1000 0 1 {name=l92 sig_type=std_logic lab=vss}
T {output stage pull-down} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MM13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l93 sig_type=std_logic lab=holdm}
C {lab_pin.sym} 1540 1000 0 0 {name=l94 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1580 1030 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
T {output stage clock switch} 1600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l97 sig_type=std_logic lab=swallowb}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 1170 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {static NAND of p and modout, slow path} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l101 sig_type=std_logic lab=swallowb}
C {lab_pin.sym} 500 1200 0 0 {name=l102 sig_type=std_logic lab=modout}
C {lab_pin.sym} 540 1170 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {static NAND} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l105 sig_type=std_logic lab=swallowb}
C {lab_pin.sym} 1020 1200 0 0 {name=l106 sig_type=std_logic lab=p}
C {lab_pin.sym} 1060 1230 0 1 {name=l107 sig_type=std_logic lab=stacks}
C {lab_pin.sym} 1060 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {static NAND} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l109 sig_type=std_logic lab=stacks}
C {lab_pin.sym} 1540 1200 0 0 {name=l110 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1580 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {static NAND} 1600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1400 0 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1370 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {buffers the dynamic q node} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 500 1400 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 1430 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {buffers the dynamic q node} 560 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l121 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 1400 0 0 {name=l122 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 1370 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {drives the next clock input, about 8 fF} 1080 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 1540 1400 0 0 {name=l126 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 1430 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {drives the next clock input} 1600 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MD1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l129 sig_type=std_logic lab=modout}
C {lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=mb}
C {lab_pin.sym} 20 1570 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {sized for div_clk, about 20 fF, on the first cell} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MD2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l133 sig_type=std_logic lab=modout}
C {lab_pin.sym} 500 1600 0 0 {name=l134 sig_type=std_logic lab=mb}
C {lab_pin.sym} 540 1630 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1600 0 1 {name=l136 sig_type=std_logic lab=vss}
T {sized for div_clk} 560 1650 0 0 0.2 0.2 {}
