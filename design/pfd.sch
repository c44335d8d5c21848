v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* =============================================================================
* pfd.sch    Three-state PFD with UP and DN pulse-width check
* =============================================================================} -400 -160 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {opin.sym} -400 80 0 0 {name=p3 lab=up}
C {opin.sym} -400 120 0 0 {name=p4 lab=upb}
C {opin.sym} -400 160 0 0 {name=p5 lab=dn}
C {opin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {opin.sym} -400 240 0 0 {name=p7 lab=phase_ok}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=up_top}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {cuts the precharge while reset is high} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=up_pre}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ref_edge}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=up_top}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {precharge has the whole low half-cycle} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=up_pre}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fast discharge of up_pre on reset} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=up_eval}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=up_pre}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {sets the UP falling edge} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=up_eval}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=ref_edge}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {clock on top, sets the UP rising edge} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l21 sig_type=std_logic lab=up_mid}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=up_pre}
C {lab_pin.sym} 540 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as above} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l25 sig_type=std_logic lab=up_eval}
C {lab_pin.sym} 1020 200 0 0 {name=l26 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 1060 170 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {weak keeper against leakage in the low half-cycle} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l29 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 1540 200 0 0 {name=l30 sig_type=std_logic lab=up_eval}
C {lab_pin.sym} 1580 170 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {drives both output branches and the detector} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=up_int}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=up_eval}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as above} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l37 sig_type=std_logic lab=up_rst}
C {lab_pin.sym} 500 400 0 0 {name=l38 sig_type=std_logic lab=up_eval}
C {lab_pin.sym} 540 370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {own buffer keeps the reset gate off up_int} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l41 sig_type=std_logic lab=up_rst}
C {lab_pin.sym} 1020 400 0 0 {name=l42 sig_type=std_logic lab=up_eval}
C {lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as above} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l45 sig_type=std_logic lab=up_inv}
C {lab_pin.sym} 1540 400 0 0 {name=l46 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 1580 370 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matches the pass gate delay} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=up_inv}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as above} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=up_inv}
C {lab_pin.sym} 540 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {13 fF load in about 25 ps} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l57 sig_type=std_logic lab=up}
C {lab_pin.sym} 1020 600 0 0 {name=l58 sig_type=std_logic lab=up_inv}
C {lab_pin.sym} 1060 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as above} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l61 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1540 600 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 630 0 1 {name=l63 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 1580 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {always-on pass gate, one inverter delay} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l65 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 770 0 1 {name=l67 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {as above} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=M18 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l69 sig_type=std_logic lab=upb}
C {lab_pin.sym} 500 800 0 0 {name=l70 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 540 770 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {as the up driver} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l73 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1020 800 0 0 {name=l74 sig_type=std_logic lab=up_pass}
C {lab_pin.sym} 1060 830 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {as the up driver} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l77 sig_type=std_logic lab=dn_top}
C {lab_pin.sym} 1540 800 0 0 {name=l78 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1580 770 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 800 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {as on the up side} 1600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l81 sig_type=std_logic lab=dn_pre}
C {lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=fb_edge}
C {lab_pin.sym} 20 970 0 1 {name=l83 sig_type=std_logic lab=dn_top}
C {lab_pin.sym} 20 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {as on the up side} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l85 sig_type=std_logic lab=dn_pre}
C {lab_pin.sym} 500 1000 0 0 {name=l86 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {as on the up side} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=M23 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l89 sig_type=std_logic lab=dn_eval}
C {lab_pin.sym} 1020 1000 0 0 {name=l90 sig_type=std_logic lab=dn_pre}
C {lab_pin.sym} 1060 970 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1000 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {as on the up side} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l93 sig_type=std_logic lab=dn_eval}
C {lab_pin.sym} 1540 1000 0 0 {name=l94 sig_type=std_logic lab=fb_edge}
C {lab_pin.sym} 1580 1030 0 1 {name=l95 sig_type=std_logic lab=dn_mid}
C {lab_pin.sym} 1580 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
T {as on the up side} 1600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=dn_mid}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=dn_pre}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {as on the up side} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M26 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l101 sig_type=std_logic lab=dn_eval}
C {lab_pin.sym} 500 1200 0 0 {name=l102 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 540 1170 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {as on the up side} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l105 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1020 1200 0 0 {name=l106 sig_type=std_logic lab=dn_eval}
C {lab_pin.sym} 1060 1170 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1200 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {as on the up side} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l109 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1540 1200 0 0 {name=l110 sig_type=std_logic lab=dn_eval}
C {lab_pin.sym} 1580 1230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {as on the up side} 1600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l113 sig_type=std_logic lab=dn_rst}
C {lab_pin.sym} -20 1400 0 0 {name=l114 sig_type=std_logic lab=dn_eval}
C {lab_pin.sym} 20 1370 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {as on the up side} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l117 sig_type=std_logic lab=dn_rst}
C {lab_pin.sym} 500 1400 0 0 {name=l118 sig_type=std_logic lab=dn_eval}
C {lab_pin.sym} 540 1430 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {as on the up side} 560 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l121 sig_type=std_logic lab=dn_inv}
C {lab_pin.sym} 1020 1400 0 0 {name=l122 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1060 1370 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {as on the up side} 1080 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l125 sig_type=std_logic lab=dn_inv}
C {lab_pin.sym} 1540 1400 0 0 {name=l126 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1580 1430 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {as on the up side} 1600 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M33 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l129 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=dn_inv}
C {lab_pin.sym} 20 1570 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as on the up side} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M34 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l133 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 1600 0 0 {name=l134 sig_type=std_logic lab=dn_inv}
C {lab_pin.sym} 540 1630 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1600 0 1 {name=l136 sig_type=std_logic lab=vss}
T {as on the up side} 560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l137 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 1020 1600 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1630 0 1 {name=l139 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1060 1600 0 1 {name=l140 sig_type=std_logic lab=vss}
T {as on the up side} 1080 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1600 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1630 0 1 {name=l141 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 1540 1600 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1570 0 1 {name=l143 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1580 1600 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {as on the up side} 1600 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M37 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l145 sig_type=std_logic lab=dnb}
C {lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 20 1770 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {as on the up side} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=M38 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l149 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 500 1800 0 0 {name=l150 sig_type=std_logic lab=dn_pass}
C {lab_pin.sym} 540 1830 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1800 0 1 {name=l152 sig_type=std_logic lab=vss}
T {as on the up side} 560 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l153 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1020 1800 0 0 {name=l154 sig_type=std_logic lab=up_rst}
C {lab_pin.sym} 1060 1770 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1800 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {rising edge not timed} 1080 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1830 0 1 {name=l157 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1540 1800 0 0 {name=l158 sig_type=std_logic lab=dn_rst}
C {lab_pin.sym} 1580 1770 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1800 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {as above} 1600 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l161 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -20 2000 0 0 {name=l162 sig_type=std_logic lab=up_rst}
C {lab_pin.sym} 20 2030 0 1 {name=l163 sig_type=std_logic lab=reset_s1}
C {lab_pin.sym} 20 2000 0 1 {name=l164 sig_type=std_logic lab=vss}
T {stacks in swapped order load both inputs alike} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l165 sig_type=std_logic lab=reset_s1}
C {lab_pin.sym} 500 2000 0 0 {name=l166 sig_type=std_logic lab=dn_rst}
C {lab_pin.sym} 540 2030 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2000 0 1 {name=l168 sig_type=std_logic lab=vss}
T {as above} 560 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l169 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1020 2000 0 0 {name=l170 sig_type=std_logic lab=dn_rst}
C {lab_pin.sym} 1060 2030 0 1 {name=l171 sig_type=std_logic lab=reset_s2}
C {lab_pin.sym} 1060 2000 0 1 {name=l172 sig_type=std_logic lab=vss}
T {as above} 1080 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l173 sig_type=std_logic lab=reset_s2}
C {lab_pin.sym} 1540 2000 0 0 {name=l174 sig_type=std_logic lab=up_rst}
C {lab_pin.sym} 1580 2030 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2000 0 1 {name=l176 sig_type=std_logic lab=vss}
T {as above} 1600 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M45 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l177 sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 2200 0 0 {name=l178 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 2170 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {the flip-flops and gate already give 150 ps} 40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l181 sig_type=std_logic lab=reset}
C {lab_pin.sym} 500 2200 0 0 {name=l182 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 540 2230 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2200 0 1 {name=l184 sig_type=std_logic lab=vss}
T {as above} 560 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2200 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 1 {name=l185 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1020 2200 0 0 {name=l186 sig_type=std_logic lab=ref_edge}
C {lab_pin.sym} 1060 2170 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2200 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {clock for the phase check} 1080 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2200 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l189 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 1540 2200 0 0 {name=l190 sig_type=std_logic lab=ref_edge}
C {lab_pin.sym} 1580 2230 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2200 0 1 {name=l192 sig_type=std_logic lab=vss}
T {as above} 1600 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l193 sig_type=std_logic lab=sample}
C {lab_pin.sym} -20 2400 0 0 {name=l194 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 20 2370 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {sharp edge for the output flip-flop} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l197 sig_type=std_logic lab=sample}
C {lab_pin.sym} 500 2400 0 0 {name=l198 sig_type=std_logic lab=ref_bar}
C {lab_pin.sym} 540 2430 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
T {as above} 560 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2400 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2430 0 1 {name=l201 sig_type=std_logic lab=fb_bar}
C {lab_pin.sym} 1020 2400 0 0 {name=l202 sig_type=std_logic lab=fb_edge}
C {lab_pin.sym} 1060 2370 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2400 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {dummy, loads fb_edge as ref_edge is loaded} 1080 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l205 sig_type=std_logic lab=fb_bar}
C {lab_pin.sym} 1540 2400 0 0 {name=l206 sig_type=std_logic lab=fb_edge}
C {lab_pin.sym} 1580 2430 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2400 0 1 {name=l208 sig_type=std_logic lab=vss}
T {as above} 1600 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l209 sig_type=std_logic lab=fb_d1}
C {lab_pin.sym} -20 2600 0 0 {name=l210 sig_type=std_logic lab=fb_bar}
C {lab_pin.sym} 20 2570 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {dummy, loads fb_bar as ref_bar is loaded} 40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l213 sig_type=std_logic lab=fb_d1}
C {lab_pin.sym} 500 2600 0 0 {name=l214 sig_type=std_logic lab=fb_bar}
C {lab_pin.sym} 540 2630 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2600 0 1 {name=l216 sig_type=std_logic lab=vss}
T {as above} 560 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2630 0 1 {name=l217 sig_type=std_logic lab=up_ramp}
C {lab_pin.sym} 1020 2600 0 0 {name=l218 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 1060 2570 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2600 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {recharges up_ramp within 150 ps} 1080 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=M56 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 1 {name=l221 sig_type=std_logic lab=up_ramp}
C {lab_pin.sym} 1540 2600 0 0 {name=l222 sig_type=std_logic lab=up_int}
C {lab_pin.sym} 1580 2630 0 1 {name=l223 sig_type=std_logic lab=up_tail}
C {lab_pin.sym} 1580 2600 0 1 {name=l224 sig_type=std_logic lab=vss}
T {small next to the resistor} 1600 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R1 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l225 sig_type=std_logic lab=up_tail}
C {lab_pin.sym} 0 2830 0 1 {name=l226 sig_type=std_logic lab=vss}
T {with XC1, late at reset when UP is wider than 500 ps} 40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2800 0 0 {name=C1 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2770 0 1 {name=l227 sig_type=std_logic lab=up_ramp}
C {lab_pin.sym} 520 2830 0 1 {name=l228 sig_type=std_logic lab=vss}
T {26 fF, swamps device capacitance} 560 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l229 sig_type=std_logic lab=dn_ramp}
C {lab_pin.sym} 1020 2800 0 0 {name=l230 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1060 2770 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2800 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {as on the up side} 1080 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=M58 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 1 {name=l233 sig_type=std_logic lab=dn_ramp}
C {lab_pin.sym} 1540 2800 0 0 {name=l234 sig_type=std_logic lab=dn_int}
C {lab_pin.sym} 1580 2830 0 1 {name=l235 sig_type=std_logic lab=dn_tail}
C {lab_pin.sym} 1580 2800 0 1 {name=l236 sig_type=std_logic lab=vss}
T {as on the up side} 1600 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=R2 w=0.5u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l237 sig_type=std_logic lab=dn_tail}
C {lab_pin.sym} 0 3030 0 1 {name=l238 sig_type=std_logic lab=vss}
T {as on the up side} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 3000 0 0 {name=C2 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2970 0 1 {name=l239 sig_type=std_logic lab=dn_ramp}
C {lab_pin.sym} 520 3030 0 1 {name=l240 sig_type=std_logic lab=vss}
T {as on the up side} 560 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3000 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3030 0 1 {name=l241 sig_type=std_logic lab=late}
C {lab_pin.sym} 1020 3000 0 0 {name=l242 sig_type=std_logic lab=up_ramp}
C {lab_pin.sym} 1060 2970 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3000 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {either ramp low flags a late pulse} 1080 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3000 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3030 0 1 {name=l245 sig_type=std_logic lab=late}
C {lab_pin.sym} 1540 3000 0 0 {name=l246 sig_type=std_logic lab=dn_ramp}
C {lab_pin.sym} 1580 2970 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 3000 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {as above} 1600 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l249 sig_type=std_logic lab=late}
C {lab_pin.sym} -20 3200 0 0 {name=l250 sig_type=std_logic lab=up_ramp}
C {lab_pin.sym} 20 3230 0 1 {name=l251 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 20 3200 0 1 {name=l252 sig_type=std_logic lab=vss}
T {as above} 40 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3200 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3170 0 1 {name=l253 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 500 3200 0 0 {name=l254 sig_type=std_logic lab=dn_ramp}
C {lab_pin.sym} 540 3230 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3200 0 1 {name=l256 sig_type=std_logic lab=vss}
T {as above} 560 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3200 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3230 0 1 {name=l257 sig_type=std_logic lab=flag_s1}
C {lab_pin.sym} 1020 3200 0 0 {name=l258 sig_type=std_logic lab=late}
C {lab_pin.sym} 1060 3170 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3200 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {true single-phase flip-flop, minimum} 1080 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3200 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3230 0 1 {name=l261 sig_type=std_logic lab=flag_x}
C {lab_pin.sym} 1540 3200 0 0 {name=l262 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1580 3170 0 1 {name=l263 sig_type=std_logic lab=flag_s1}
C {lab_pin.sym} 1580 3200 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {as above} 1600 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l265 sig_type=std_logic lab=flag_x}
C {lab_pin.sym} -20 3400 0 0 {name=l266 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 3430 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l268 sig_type=std_logic lab=vss}
T {as above} 40 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3400 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3430 0 1 {name=l269 sig_type=std_logic lab=flag_y}
C {lab_pin.sym} 500 3400 0 0 {name=l270 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 3370 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 3400 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {as above} 560 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3400 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3370 0 1 {name=l273 sig_type=std_logic lab=flag_y}
C {lab_pin.sym} 1020 3400 0 0 {name=l274 sig_type=std_logic lab=flag_x}
C {lab_pin.sym} 1060 3430 0 1 {name=l275 sig_type=std_logic lab=flag_s2}
C {lab_pin.sym} 1060 3400 0 1 {name=l276 sig_type=std_logic lab=vss}
T {as above} 1080 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3400 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3370 0 1 {name=l277 sig_type=std_logic lab=flag_s2}
C {lab_pin.sym} 1540 3400 0 0 {name=l278 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1580 3430 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3400 0 1 {name=l280 sig_type=std_logic lab=vss}
T {as above} 1600 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l281 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} -20 3600 0 0 {name=l282 sig_type=std_logic lab=flag_y}
C {lab_pin.sym} 20 3570 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3600 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {as above} 40 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3570 0 1 {name=l285 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 500 3600 0 0 {name=l286 sig_type=std_logic lab=reset}
C {lab_pin.sym} 540 3630 0 1 {name=l287 sig_type=std_logic lab=flag_s3}
C {lab_pin.sym} 540 3600 0 1 {name=l288 sig_type=std_logic lab=vss}
T {as above} 560 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3600 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3570 0 1 {name=l289 sig_type=std_logic lab=flag_s3}
C {lab_pin.sym} 1020 3600 0 0 {name=l290 sig_type=std_logic lab=flag_y}
C {lab_pin.sym} 1060 3630 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3600 0 1 {name=l292 sig_type=std_logic lab=vss}
T {as above} 1080 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3600 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3630 0 1 {name=l293 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1540 3600 0 0 {name=l294 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 1580 3570 0 1 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 3600 0 1 {name=l296 sig_type=std_logic lab=vdd}
T {minimum} 1600 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l297 sig_type=std_logic lab=flag}
C {lab_pin.sym} -20 3800 0 0 {name=l298 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 20 3830 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3800 0 1 {name=l300 sig_type=std_logic lab=vss}
T {as above} 40 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3800 0 0 {name=M74 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3830 0 1 {name=l301 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 500 3800 0 0 {name=l302 sig_type=std_logic lab=flag}
C {lab_pin.sym} 540 3770 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 3800 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {weak keeper, flag_b is held for a whole cycle} 560 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3800 0 0 {name=M75 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3770 0 1 {name=l305 sig_type=std_logic lab=flag_b}
C {lab_pin.sym} 1020 3800 0 0 {name=l306 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1060 3830 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 3800 0 1 {name=l308 sig_type=std_logic lab=vss}
T {as above} 1080 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3800 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3830 0 1 {name=l309 sig_type=std_logic lab=hold_s1}
C {lab_pin.sym} 1540 3800 0 0 {name=l310 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1580 3770 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 3800 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {true single-phase flip-flop, minimum} 1600 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l313 sig_type=std_logic lab=hold_x}
C {lab_pin.sym} -20 4000 0 0 {name=l314 sig_type=std_logic lab=sample}
C {lab_pin.sym} 20 3970 0 1 {name=l315 sig_type=std_logic lab=hold_s1}
C {lab_pin.sym} 20 4000 0 1 {name=l316 sig_type=std_logic lab=vdd}
T {as above} 40 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4000 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3970 0 1 {name=l317 sig_type=std_logic lab=hold_x}
C {lab_pin.sym} 500 4000 0 0 {name=l318 sig_type=std_logic lab=flag}
C {lab_pin.sym} 540 4030 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4000 0 1 {name=l320 sig_type=std_logic lab=vss}
T {as above} 560 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4000 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4030 0 1 {name=l321 sig_type=std_logic lab=hold_y}
C {lab_pin.sym} 1020 4000 0 0 {name=l322 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1060 3970 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 4000 0 1 {name=l324 sig_type=std_logic lab=vdd}
T {as above} 1080 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4000 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3970 0 1 {name=l325 sig_type=std_logic lab=hold_y}
C {lab_pin.sym} 1540 4000 0 0 {name=l326 sig_type=std_logic lab=hold_x}
C {lab_pin.sym} 1580 4030 0 1 {name=l327 sig_type=std_logic lab=hold_s2}
C {lab_pin.sym} 1580 4000 0 1 {name=l328 sig_type=std_logic lab=vss}
T {as above} 1600 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l329 sig_type=std_logic lab=hold_s2}
C {lab_pin.sym} -20 4200 0 0 {name=l330 sig_type=std_logic lab=sample}
C {lab_pin.sym} 20 4230 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4200 0 1 {name=l332 sig_type=std_logic lab=vss}
T {as above} 40 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4200 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4230 0 1 {name=l333 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 500 4200 0 0 {name=l334 sig_type=std_logic lab=hold_y}
C {lab_pin.sym} 540 4170 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 4200 0 1 {name=l336 sig_type=std_logic lab=vdd}
T {as above} 560 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4200 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4170 0 1 {name=l337 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1020 4200 0 0 {name=l338 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1060 4230 0 1 {name=l339 sig_type=std_logic lab=hold_s3}
C {lab_pin.sym} 1060 4200 0 1 {name=l340 sig_type=std_logic lab=vss}
T {as above} 1080 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4200 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4170 0 1 {name=l341 sig_type=std_logic lab=hold_s3}
C {lab_pin.sym} 1540 4200 0 0 {name=l342 sig_type=std_logic lab=hold_y}
C {lab_pin.sym} 1580 4230 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 4200 0 1 {name=l344 sig_type=std_logic lab=vss}
T {as above} 1600 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4430 0 1 {name=l345 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 4400 0 0 {name=l346 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 20 4370 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4400 0 1 {name=l348 sig_type=std_logic lab=vdd}
T {minimum} 40 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4400 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4370 0 1 {name=l349 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 4400 0 0 {name=l350 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 540 4430 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4400 0 1 {name=l352 sig_type=std_logic lab=vss}
T {as above} 560 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4400 0 0 {name=M87 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4430 0 1 {name=l353 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1020 4400 0 0 {name=l354 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 4370 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 4400 0 1 {name=l356 sig_type=std_logic lab=vdd}
T {weak keeper, hold_b is held for half a cycle} 1080 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4400 0 0 {name=M88 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4370 0 1 {name=l357 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1540 4400 0 0 {name=l358 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 4430 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 4400 0 1 {name=l360 sig_type=std_logic lab=vss}
T {as above} 1600 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4600 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4630 0 1 {name=l361 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} -20 4600 0 0 {name=l362 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 4570 0 1 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4600 0 1 {name=l364 sig_type=std_logic lab=vdd}
T {drives the logic input and its route} 40 4650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4600 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4570 0 1 {name=l365 sig_type=std_logic lab=phase_ok}
C {lab_pin.sym} 500 4600 0 0 {name=l366 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 4630 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4600 0 1 {name=l368 sig_type=std_logic lab=vss}
T {as above} 560 4650 0 0 0.2 0.2 {}
C {capa.sym} 1040 4600 0 0 {name=C1 m=1 value=2.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 4570 0 1 {name=l369 sig_type=std_logic lab=up}
C {lab_pin.sym} 1040 4630 0 1 {name=l370 sig_type=std_logic lab=vss}
T {wire 30 um} 1080 4650 0 0 0.2 0.2 {}
C {capa.sym} 1560 4600 0 0 {name=C2 m=1 value=2.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 4570 0 1 {name=l371 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1560 4630 0 1 {name=l372 sig_type=std_logic lab=vss}
T {wire 30 um} 1600 4650 0 0 0.2 0.2 {}
C {capa.sym} 0 4800 0 0 {name=C3 m=1 value=2.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 4770 0 1 {name=l373 sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 4830 0 1 {name=l374 sig_type=std_logic lab=vss}
T {wire 30 um} 40 4850 0 0 0.2 0.2 {}
C {capa.sym} 520 4800 0 0 {name=C4 m=1 value=2.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 4770 0 1 {name=l375 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 520 4830 0 1 {name=l376 sig_type=std_logic lab=vss}
T {wire 30 um} 560 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4800 0 0 {name=M91 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4830 0 1 {name=l377 sig_type=std_logic lab=ref_stage1}
C {lab_pin.sym} 1020 4800 0 0 {name=l378 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1060 4770 0 1 {name=l379 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 4800 0 1 {name=l380 sig_type=std_logic lab=vdd}
T {1:10 with M92, trips near VTN, so a slow edge is not seen late} 1080 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4800 0 0 {name=M92 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4830 0 1 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 4800 0 0 {name=l382 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1580 4770 0 1 {name=l383 sig_type=std_logic lab=ref_stage1}
C {lab_pin.sym} 1580 4800 0 1 {name=l384 sig_type=std_logic lab=vss}
T {strong against a light load, two fingers halve the drain} 1600 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5000 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5030 0 1 {name=l385 sig_type=std_logic lab=ref_stage2}
C {lab_pin.sym} -20 5000 0 0 {name=l386 sig_type=std_logic lab=ref_stage1}
C {lab_pin.sym} 20 4970 0 1 {name=l387 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5000 0 1 {name=l388 sig_type=std_logic lab=vdd}
T {minimum, the lightest load on the first stage} 40 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5000 0 0 {name=M94 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5030 0 1 {name=l389 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 5000 0 0 {name=l390 sig_type=std_logic lab=ref_stage1}
C {lab_pin.sym} 540 4970 0 1 {name=l391 sig_type=std_logic lab=ref_stage2}
C {lab_pin.sym} 540 5000 0 1 {name=l392 sig_type=std_logic lab=vss}
T {as above} 560 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5000 0 0 {name=M95 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5030 0 1 {name=l393 sig_type=std_logic lab=ref_stage3}
C {lab_pin.sym} 1020 5000 0 0 {name=l394 sig_type=std_logic lab=ref_stage2}
C {lab_pin.sym} 1060 4970 0 1 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 5000 0 1 {name=l396 sig_type=std_logic lab=vdd}
T {fanout of two} 1080 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5000 0 0 {name=M96 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5030 0 1 {name=l397 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 5000 0 0 {name=l398 sig_type=std_logic lab=ref_stage2}
C {lab_pin.sym} 1580 4970 0 1 {name=l399 sig_type=std_logic lab=ref_stage3}
C {lab_pin.sym} 1580 5000 0 1 {name=l400 sig_type=std_logic lab=vss}
T {as above} 1600 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=M97 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5230 0 1 {name=l401 sig_type=std_logic lab=ref_edge}
C {lab_pin.sym} -20 5200 0 0 {name=l402 sig_type=std_logic lab=ref_stage3}
C {lab_pin.sym} 20 5170 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5200 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {both flip-flops and the phase check, 42 ps edge} 40 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5200 0 0 {name=M98 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5230 0 1 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 5200 0 0 {name=l406 sig_type=std_logic lab=ref_stage3}
C {lab_pin.sym} 540 5170 0 1 {name=l407 sig_type=std_logic lab=ref_edge}
C {lab_pin.sym} 540 5200 0 1 {name=l408 sig_type=std_logic lab=vss}
T {as above} 560 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5200 0 0 {name=M99 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5230 0 1 {name=l409 sig_type=std_logic lab=fb_stage1}
C {lab_pin.sym} 1020 5200 0 0 {name=l410 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1060 5170 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 5200 0 1 {name=l412 sig_type=std_logic lab=vdd}
T {as on the ref side} 1080 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5200 0 0 {name=M100 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5230 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 5200 0 0 {name=l414 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1580 5170 0 1 {name=l415 sig_type=std_logic lab=fb_stage1}
C {lab_pin.sym} 1580 5200 0 1 {name=l416 sig_type=std_logic lab=vss}
T {as on the ref side} 1600 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=M101 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 1 {name=l417 sig_type=std_logic lab=fb_stage2}
C {lab_pin.sym} -20 5400 0 0 {name=l418 sig_type=std_logic lab=fb_stage1}
C {lab_pin.sym} 20 5370 0 1 {name=l419 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5400 0 1 {name=l420 sig_type=std_logic lab=vdd}
T {as on the ref side} 40 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5400 0 0 {name=M102 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5430 0 1 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 5400 0 0 {name=l422 sig_type=std_logic lab=fb_stage1}
C {lab_pin.sym} 540 5370 0 1 {name=l423 sig_type=std_logic lab=fb_stage2}
C {lab_pin.sym} 540 5400 0 1 {name=l424 sig_type=std_logic lab=vss}
T {as on the ref side} 560 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5400 0 0 {name=M103 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5430 0 1 {name=l425 sig_type=std_logic lab=fb_stage3}
C {lab_pin.sym} 1020 5400 0 0 {name=l426 sig_type=std_logic lab=fb_stage2}
C {lab_pin.sym} 1060 5370 0 1 {name=l427 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 5400 0 1 {name=l428 sig_type=std_logic lab=vdd}
T {as on the ref side} 1080 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5400 0 0 {name=M104 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5430 0 1 {name=l429 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 5400 0 0 {name=l430 sig_type=std_logic lab=fb_stage2}
C {lab_pin.sym} 1580 5370 0 1 {name=l431 sig_type=std_logic lab=fb_stage3}
C {lab_pin.sym} 1580 5400 0 1 {name=l432 sig_type=std_logic lab=vss}
T {as on the ref side} 1600 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5600 0 0 {name=M105 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5630 0 1 {name=l433 sig_type=std_logic lab=fb_edge}
C {lab_pin.sym} -20 5600 0 0 {name=l434 sig_type=std_logic lab=fb_stage3}
C {lab_pin.sym} 20 5570 0 1 {name=l435 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5600 0 1 {name=l436 sig_type=std_logic lab=vdd}
T {as on the ref side} 40 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5600 0 0 {name=M106 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5630 0 1 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 5600 0 0 {name=l438 sig_type=std_logic lab=fb_stage3}
C {lab_pin.sym} 540 5570 0 1 {name=l439 sig_type=std_logic lab=fb_edge}
C {lab_pin.sym} 540 5600 0 1 {name=l440 sig_type=std_logic lab=vss}
T {as on the ref side} 560 5650 0 0 0.2 0.2 {}
