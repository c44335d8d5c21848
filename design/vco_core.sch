v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
vco_core.sch    Complementary LC oscillator core with band bank
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=la}
C {iopin.sym} -400 40 0 0 {name=p2 lab=lb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=itail}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.18u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=la}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=lb}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {80u in 8 fingers, L 0.18u for a lower threshold at ss/-40C} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2 l=0.18u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=lb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=la}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {80u in 8 fingers, L 0.18u for a lower threshold at ss/-40C} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP1 l=0.13u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=la}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {128u in 16 fingers, 1.6x the NMOS pair, tank common mode near 0.65 V} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP2 l=0.13u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=la}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {128u in 16 fingers, 1.6x the NMOS pair, tank common mode near 0.65 V} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB0 l=0.5u w=64u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=itail}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=itail}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2 fingers of 32u, 200 uA, 15:1 halves the diode's noise at the tail} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MT l=0.5u w=960u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=tgate}
C {lab_pin.sym} 540 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {30 fingers of 32u, 15x mirror, 1.65 mA at ss/-40C with 0.12 V of tail} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RF w=2u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l25 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1040 230 0 1 {name=l26 sig_type=std_logic lab=tgate}
T {0.5 kohm, with 1/gm of MB0 into the gates of MT and MB0, 2.4 ns at tt} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 430 0 1 {name=l30 sig_type=std_logic lab=vss}
T {0.6 pF, shorts the tail at 2f} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CX model=cap_cmim w=19.5u l=19.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l31 sig_type=std_logic lab=la}
C {lab_pin.sym} 520 430 0 1 {name=l32 sig_type=std_logic lab=lb}
T {0.57 pF, centres the extracted range at slow and fast} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CCA1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l33 sig_type=std_logic lab=la}
C {lab_pin.sym} 1040 430 0 1 {name=l34 sig_type=std_logic lab=ga1}
T {0.94 pF, 5x the varactor Cmax} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=CCB1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l35 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1560 430 0 1 {name=l36 sig_type=std_logic lab=gb1}
T {0.94 pF, 5x the varactor Cmax} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 600 0 0 {name=VA1 l=0.5u w=9u ng=9 m=2 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {high group, gate at vdd, widest for Kvco at the top of the window} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 520 600 0 0 {name=VB1 l=0.5u w=9u ng=9 m=2 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 540 570 0 1 {name=l41 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 600 0 0 {name=l42 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 540 630 0 1 {name=l43 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 540 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {high group, gate at vdd, widest for Kvco at the top of the window} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=RGA1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 1 {name=l45 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 1040 630 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {5 kohm, 5.4 ns on ga1, 2 % of the tank loss} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=RGB1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 1 {name=l47 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1560 630 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {5 kohm, 5.4 ns on gb1, 2 % of the tank loss} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CCA2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l49 sig_type=std_logic lab=la}
C {lab_pin.sym} 0 830 0 1 {name=l50 sig_type=std_logic lab=ga2}
T {0.49 pF, 5x the varactor Cmax} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CCB2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l51 sig_type=std_logic lab=lb}
C {lab_pin.sym} 520 830 0 1 {name=l52 sig_type=std_logic lab=gb2}
T {0.49 pF, 5x the varactor Cmax} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 800 0 0 {name=VA2 l=0.5u w=4.5u ng=5 m=2 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 1060 770 0 1 {name=l53 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 800 0 0 {name=l54 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 1060 830 0 1 {name=l55 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1060 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {middle group, smaller to flatten Kvco} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1560 800 0 0 {name=VB2 l=0.5u w=4.5u ng=5 m=2 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 1580 770 0 1 {name=l57 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1540 800 0 0 {name=l58 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1580 830 0 1 {name=l59 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {middle group, smaller to flatten Kvco} 1600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RGA2 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l61 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 0 1030 0 1 {name=l62 sig_type=std_logic lab=vbm}
T {5 kohm, 4.1 ns on ga2 with vbm, 2 % of the tank loss} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=RGB2 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 1 {name=l63 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 520 1030 0 1 {name=l64 sig_type=std_logic lab=vbm}
T {5 kohm, 4.1 ns on gb2 with vbm, 2 % of the tank loss} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CCA3 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l65 sig_type=std_logic lab=la}
C {lab_pin.sym} 1040 1030 0 1 {name=l66 sig_type=std_logic lab=ga3}
T {0.73 pF, 5x the varactor Cmax} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1000 0 0 {name=CCB3 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 970 0 1 {name=l67 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1560 1030 0 1 {name=l68 sig_type=std_logic lab=gb3}
T {0.73 pF, 5x the varactor Cmax} 1600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 1200 0 0 {name=VA3 l=0.5u w=7u ng=7 m=2 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 20 1170 0 1 {name=l69 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 1200 0 0 {name=l70 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 20 1230 0 1 {name=l71 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 1200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {low group, gate at 0.56 V} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 520 1200 0 0 {name=VB3 l=0.5u w=7u ng=7 m=2 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {lab_pin.sym} 540 1170 0 1 {name=l73 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 1200 0 0 {name=l74 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 540 1230 0 1 {name=l75 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 540 1200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {low group, gate at 0.56 V} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=RGA3 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l77 sig_type=std_logic lab=ga3}
C {lab_pin.sym} 1040 1230 0 1 {name=l78 sig_type=std_logic lab=vbl}
T {5 kohm, 6.7 ns on ga3 with vbl, 2 % of the tank loss} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=RGB3 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1170 0 1 {name=l79 sig_type=std_logic lab=gb3}
C {lab_pin.sym} 1560 1230 0 1 {name=l80 sig_type=std_logic lab=vbl}
T {5 kohm, 6.7 ns on gb3 with vbl, 2 % of the tank loss} 1600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RD2 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1430 0 1 {name=l82 sig_type=std_logic lab=vbm}
T {150 uA divider, vbm at 0.88 V from 1.6 kohm} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=RD3 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 1 {name=l83 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 520 1430 0 1 {name=l84 sig_type=std_logic lab=vbl}
T {150 uA divider, vbl at 0.56 V from 2.0 kohm} 560 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=RD4 w=1u l=14.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 1 {name=l85 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1040 1430 0 1 {name=l86 sig_type=std_logic lab=vss}
T {150 uA divider} 1080 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=I0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 1 {name=l87 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 1540 1400 0 0 {name=l88 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1580 1370 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1400 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {minimum, drives bias resistors only} 1600 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=I0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l91 sig_type=std_logic lab=b0n}
C {lab_pin.sym} -20 1600 0 0 {name=l92 sig_type=std_logic lab=band0}
C {lab_pin.sym} 20 1630 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l94 sig_type=std_logic lab=vss}
T {minimum, drives bias resistors only} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1600 0 0 {name=C0A model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l95 sig_type=std_logic lab=la}
C {lab_pin.sym} 520 1630 0 1 {name=l96 sig_type=std_logic lab=s0a}
T {64 fF, 44 MHz step at 4 GHz} 560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1600 0 0 {name=C0B model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l97 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1040 1630 0 1 {name=l98 sig_type=std_logic lab=s0b}
T {64 fF, 44 MHz step at 4 GHz} 1080 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=S0 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l99 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 1540 1600 0 0 {name=l100 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1580 1630 0 1 {name=l101 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 1580 1600 0 1 {name=l102 sig_type=std_logic lab=vss}
T {16u per unit in 2 fingers, bank Q near 30} 1600 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R0A w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l103 sig_type=std_logic lab=s0a}
C {lab_pin.sym} 0 1830 0 1 {name=l104 sig_type=std_logic lab=b0n}
T {31 kohm, holds the off switch at vdd, 2.5 ns} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=R0B w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 1 {name=l105 sig_type=std_logic lab=s0b}
C {lab_pin.sym} 520 1830 0 1 {name=l106 sig_type=std_logic lab=b0n}
T {31 kohm, holds the off switch at vdd, 2.5 ns} 560 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=I1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l107 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1020 1800 0 0 {name=l108 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1060 1770 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1800 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {minimum, drives bias resistors only} 1080 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=I1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l111 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1540 1800 0 0 {name=l112 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1580 1830 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1800 0 1 {name=l114 sig_type=std_logic lab=vss}
T {minimum, drives bias resistors only} 1600 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C1A model=cap_cmim w=6.5u l=6.5u m=2 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l115 sig_type=std_logic lab=la}
C {lab_pin.sym} 0 2030 0 1 {name=l116 sig_type=std_logic lab=s1a}
T {2 units} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2000 0 0 {name=C1B model=cap_cmim w=6.5u l=6.5u m=2 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l117 sig_type=std_logic lab=lb}
C {lab_pin.sym} 520 2030 0 1 {name=l118 sig_type=std_logic lab=s1b}
T {2 units} 560 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=S1 l=0.13u w=16u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l119 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1020 2000 0 0 {name=l120 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1060 2030 0 1 {name=l121 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1060 2000 0 1 {name=l122 sig_type=std_logic lab=vss}
T {2 units} 1080 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 2000 0 0 {name=R1A w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1970 0 1 {name=l123 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1560 2030 0 1 {name=l124 sig_type=std_logic lab=b1n}
T {31 kohm, 4.8 ns with 2 units} 1600 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R1B w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 1 {name=l125 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 0 2230 0 1 {name=l126 sig_type=std_logic lab=b1n}
T {31 kohm, 4.8 ns with 2 units} 40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=I2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2230 0 1 {name=l127 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 500 2200 0 0 {name=l128 sig_type=std_logic lab=band2}
C {lab_pin.sym} 540 2170 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2200 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {minimum, drives bias resistors only} 560 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=I2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l131 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1020 2200 0 0 {name=l132 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1060 2230 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2200 0 1 {name=l134 sig_type=std_logic lab=vss}
T {minimum, drives bias resistors only} 1080 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2200 0 0 {name=C2A model=cap_cmim w=6.5u l=6.5u m=4 spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 1 {name=l135 sig_type=std_logic lab=la}
C {lab_pin.sym} 1560 2230 0 1 {name=l136 sig_type=std_logic lab=s2a}
T {4 units} 1600 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C2B model=cap_cmim w=6.5u l=6.5u m=4 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l137 sig_type=std_logic lab=lb}
C {lab_pin.sym} 0 2430 0 1 {name=l138 sig_type=std_logic lab=s2b}
T {4 units} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=S2 l=0.13u w=16u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l139 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 500 2400 0 0 {name=l140 sig_type=std_logic lab=band2}
C {lab_pin.sym} 540 2430 0 1 {name=l141 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 540 2400 0 1 {name=l142 sig_type=std_logic lab=vss}
T {4 units} 560 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2400 0 0 {name=R2A w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2370 0 1 {name=l143 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 1040 2430 0 1 {name=l144 sig_type=std_logic lab=b2n}
T {15.5 kohm, 5.1 ns with 4 units} 1080 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 2400 0 0 {name=R2B w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2370 0 1 {name=l145 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1560 2430 0 1 {name=l146 sig_type=std_logic lab=b2n}
T {15.5 kohm, 5.1 ns with 4 units} 1600 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=I3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l147 sig_type=std_logic lab=b3n}
C {lab_pin.sym} -20 2600 0 0 {name=l148 sig_type=std_logic lab=band3}
C {lab_pin.sym} 20 2570 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {minimum, drives bias resistors only} 40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=I3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l151 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 500 2600 0 0 {name=l152 sig_type=std_logic lab=band3}
C {lab_pin.sym} 540 2630 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2600 0 1 {name=l154 sig_type=std_logic lab=vss}
T {minimum, drives bias resistors only} 560 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2600 0 0 {name=C3A model=cap_cmim w=6.5u l=6.5u m=8 spiceprefix=X}
C {lab_pin.sym} 1040 2570 0 1 {name=l155 sig_type=std_logic lab=la}
C {lab_pin.sym} 1040 2630 0 1 {name=l156 sig_type=std_logic lab=s3a}
T {8 units} 1080 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2600 0 0 {name=C3B model=cap_cmim w=6.5u l=6.5u m=8 spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 1 {name=l157 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1560 2630 0 1 {name=l158 sig_type=std_logic lab=s3b}
T {8 units} 1600 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=S3 l=0.13u w=16u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l159 sig_type=std_logic lab=s3a}
C {lab_pin.sym} -20 2800 0 0 {name=l160 sig_type=std_logic lab=band3}
C {lab_pin.sym} 20 2830 0 1 {name=l161 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 20 2800 0 1 {name=l162 sig_type=std_logic lab=vss}
T {8 units} 40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2800 0 0 {name=R3A w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2770 0 1 {name=l163 sig_type=std_logic lab=s3a}
C {lab_pin.sym} 520 2830 0 1 {name=l164 sig_type=std_logic lab=b3n}
T {7.8 kohm, 5.7 ns with 8 units} 560 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2800 0 0 {name=R3B w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2770 0 1 {name=l165 sig_type=std_logic lab=s3b}
C {lab_pin.sym} 1040 2830 0 1 {name=l166 sig_type=std_logic lab=b3n}
T {7.8 kohm, 5.7 ns with 8 units} 1080 2850 0 0 0.2 0.2 {}
