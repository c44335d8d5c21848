v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch    Beta multiplier, supply-referenced pump current and vmid
============================================================} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=iout0}
C {opin.sym} -400 80 0 0 {name=p3 lab=iout1}
C {opin.sym} -400 120 0 0 {name=p4 lab=iout2}
C {opin.sym} -400 160 0 0 {name=p5 lab=iout3}
C {opin.sym} -400 200 0 0 {name=p6 lab=icp}
C {opin.sym} -400 240 0 0 {name=p7 lab=vmid}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Minp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum, drives gates only} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Minn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum, drives gates only} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mn1 l=2u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 uA, 2 uA unit of the NMOS mirrors} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mn2 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 30 0 1 {name=l15 sig_type=std_logic lab=src}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 4, so gm of Mn1 is 1/Rs} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mp1 l=2u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {long L, 2 uA unit of the PMOS mirrors} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=Mp2 l=2u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matches Mp1} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=Rs w=1u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l25 sig_type=std_logic lab=src}
C {lab_pin.sym} 1040 230 0 1 {name=l26 sig_type=std_logic lab=vss}
T {10 kohm sets 10 uA in the core} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=Ms1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l27 sig_type=std_logic lab=sup}
C {lab_pin.sym} 1540 200 0 0 {name=l28 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {long and narrow, pull-up under 0.2 uA} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Ms2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l31 sig_type=std_logic lab=sup}
C {lab_pin.sym} -20 400 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {sinks 4 uA, 20x the pull-up} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=Ms3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l35 sig_type=std_logic lab=sup}
C {lab_pin.sym} 500 400 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 430 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {holds sup low while disabled} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=Ms4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l39 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 400 0 0 {name=l40 sig_type=std_logic lab=sup}
C {lab_pin.sym} 1060 430 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {start-up kick, off once sup is low} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=Md1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1540 400 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {power-down, minimum} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Md2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=vss}
T {power-down, minimum} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=Mo0 l=2u w=2u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l51 sig_type=std_logic lab=iout0}
C {lab_pin.sym} 500 600 0 0 {name=l52 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 540 570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {200 uA, 2x Mpc, gate behind the Rfc-Cfc filter} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=Mo1 l=2u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l55 sig_type=std_logic lab=iout1}
C {lab_pin.sym} 1020 600 0 0 {name=l56 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {50 uA, W for 0.9 V compliance at ss} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=Mo2 l=2u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l59 sig_type=std_logic lab=iout2}
C {lab_pin.sym} 1540 600 0 0 {name=l60 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 570 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {50 uA, W for 0.9 V compliance at ss} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mo3 l=2u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l63 sig_type=std_logic lab=iout3}
C {lab_pin.sym} -20 800 0 0 {name=l64 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {50 uA, W for 0.9 V compliance at ss} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=Rd1 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 830 0 1 {name=l68 sig_type=std_logic lab=dv1}
T {13 kohm unit, tap at 11/24 of vdd} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=Rd2 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 1 {name=l69 sig_type=std_logic lab=dv1}
C {lab_pin.sym} 1040 830 0 1 {name=l70 sig_type=std_logic lab=dv2}
T {13 kohm unit, tap at 11/24 of vdd} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 800 0 0 {name=Rd3 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 1 {name=l71 sig_type=std_logic lab=dv2}
C {lab_pin.sym} 1560 830 0 1 {name=l72 sig_type=std_logic lab=dv3}
T {13 kohm unit, tap at 11/24 of vdd} 1600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rd4 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l73 sig_type=std_logic lab=dv3}
C {lab_pin.sym} 0 1030 0 1 {name=l74 sig_type=std_logic lab=dv4}
T {13 kohm unit, tap at 11/24 of vdd} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=Rd5 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 1 {name=l75 sig_type=std_logic lab=dv4}
C {lab_pin.sym} 520 1030 0 1 {name=l76 sig_type=std_logic lab=dv5}
T {13 kohm unit, tap at 11/24 of vdd} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=Rd6 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 970 0 1 {name=l77 sig_type=std_logic lab=dv5}
C {lab_pin.sym} 1040 1030 0 1 {name=l78 sig_type=std_logic lab=dv6}
T {13 kohm unit, tap at 11/24 of vdd} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1000 0 0 {name=Rd7 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 970 0 1 {name=l79 sig_type=std_logic lab=dv6}
C {lab_pin.sym} 1560 1030 0 1 {name=l80 sig_type=std_logic lab=dv7}
T {13 kohm unit, tap at 11/24 of vdd} 1600 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=Rd8 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l81 sig_type=std_logic lab=dv7}
C {lab_pin.sym} 0 1230 0 1 {name=l82 sig_type=std_logic lab=dv8}
T {13 kohm unit, tap at 11/24 of vdd} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=Rd9 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1170 0 1 {name=l83 sig_type=std_logic lab=dv8}
C {lab_pin.sym} 520 1230 0 1 {name=l84 sig_type=std_logic lab=dv9}
T {13 kohm unit, tap at 11/24 of vdd} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=Rd10 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l85 sig_type=std_logic lab=dv9}
C {lab_pin.sym} 1040 1230 0 1 {name=l86 sig_type=std_logic lab=dv10}
T {13 kohm unit, tap at 11/24 of vdd} 1080 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=Rd11 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1170 0 1 {name=l87 sig_type=std_logic lab=dv10}
C {lab_pin.sym} 1560 1230 0 1 {name=l88 sig_type=std_logic lab=dv11}
T {13 kohm unit, tap at 11/24 of vdd} 1600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=Rd12 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l89 sig_type=std_logic lab=dv11}
C {lab_pin.sym} 0 1430 0 1 {name=l90 sig_type=std_logic lab=dv12}
T {13 kohm unit, tap at 11/24 of vdd} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1400 0 0 {name=Rd13 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1370 0 1 {name=l91 sig_type=std_logic lab=dv12}
C {lab_pin.sym} 520 1430 0 1 {name=l92 sig_type=std_logic lab=tap}
T {13 kohm unit, tap at 11/24 of vdd} 560 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=Rd14 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 1 {name=l93 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1040 1430 0 1 {name=l94 sig_type=std_logic lab=dv14}
T {13 kohm unit, tap at 11/24 of vdd} 1080 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1400 0 0 {name=Rd15 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1370 0 1 {name=l95 sig_type=std_logic lab=dv14}
C {lab_pin.sym} 1560 1430 0 1 {name=l96 sig_type=std_logic lab=dv15}
T {13 kohm unit, tap at 11/24 of vdd} 1600 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rd16 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l97 sig_type=std_logic lab=dv15}
C {lab_pin.sym} 0 1630 0 1 {name=l98 sig_type=std_logic lab=dv16}
T {13 kohm unit, tap at 11/24 of vdd} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1600 0 0 {name=Rd17 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1570 0 1 {name=l99 sig_type=std_logic lab=dv16}
C {lab_pin.sym} 520 1630 0 1 {name=l100 sig_type=std_logic lab=dv17}
T {13 kohm unit, tap at 11/24 of vdd} 560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1600 0 0 {name=Rd18 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1570 0 1 {name=l101 sig_type=std_logic lab=dv17}
C {lab_pin.sym} 1040 1630 0 1 {name=l102 sig_type=std_logic lab=dv18}
T {13 kohm unit, tap at 11/24 of vdd} 1080 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1600 0 0 {name=Rd19 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1570 0 1 {name=l103 sig_type=std_logic lab=dv18}
C {lab_pin.sym} 1560 1630 0 1 {name=l104 sig_type=std_logic lab=dv19}
T {13 kohm unit, tap at 11/24 of vdd} 1600 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rd20 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l105 sig_type=std_logic lab=dv19}
C {lab_pin.sym} 0 1830 0 1 {name=l106 sig_type=std_logic lab=dv20}
T {13 kohm unit, tap at 11/24 of vdd} 40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=Rd21 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 1 {name=l107 sig_type=std_logic lab=dv20}
C {lab_pin.sym} 520 1830 0 1 {name=l108 sig_type=std_logic lab=dv21}
T {13 kohm unit, tap at 11/24 of vdd} 560 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1800 0 0 {name=Rd22 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1770 0 1 {name=l109 sig_type=std_logic lab=dv21}
C {lab_pin.sym} 1040 1830 0 1 {name=l110 sig_type=std_logic lab=dv22}
T {13 kohm unit, tap at 11/24 of vdd} 1080 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1800 0 0 {name=Rd23 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1770 0 1 {name=l111 sig_type=std_logic lab=dv22}
C {lab_pin.sym} 1560 1830 0 1 {name=l112 sig_type=std_logic lab=dv23}
T {13 kohm unit, tap at 11/24 of vdd} 1600 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=Rd24 w=0.5u l=25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l113 sig_type=std_logic lab=dv23}
C {lab_pin.sym} 0 2030 0 1 {name=l114 sig_type=std_logic lab=dbot}
T {13 kohm unit, tap at 11/24 of vdd} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=Md3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l115 sig_type=std_logic lab=dbot}
C {lab_pin.sym} 500 2000 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 2030 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2000 0 1 {name=l118 sig_type=std_logic lab=vss}
T {power-down, 0.1 % of the string} 560 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=Mi1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l119 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1020 2000 0 0 {name=l120 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 2030 0 1 {name=l121 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1060 2000 0 1 {name=l122 sig_type=std_logic lab=vss}
T {1 uA each, long L for offset} 1080 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=Mi2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l123 sig_type=std_logic lab=gicp}
C {lab_pin.sym} 1540 2000 0 0 {name=l124 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1580 2030 0 1 {name=l125 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1580 2000 0 1 {name=l126 sig_type=std_logic lab=vss}
T {1 uA each, long L for offset} 1600 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=Mi3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l127 sig_type=std_logic lab=ia}
C {lab_pin.sym} -20 2200 0 0 {name=l128 sig_type=std_logic lab=ia}
C {lab_pin.sym} 20 2170 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {current density of Mr, no systematic offset} 40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=Mi4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2230 0 1 {name=l131 sig_type=std_logic lab=gicp}
C {lab_pin.sym} 500 2200 0 0 {name=l132 sig_type=std_logic lab=ia}
C {lab_pin.sym} 540 2170 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2200 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {current density of Mr, no systematic offset} 560 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=Mi5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l135 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1020 2200 0 0 {name=l136 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1060 2230 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2200 0 1 {name=l138 sig_type=std_logic lab=vss}
T {tail 2 uA} 1080 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2200 0 0 {name=Mr l=2u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2230 0 1 {name=l139 sig_type=std_logic lab=x}
C {lab_pin.sym} 1540 2200 0 0 {name=l140 sig_type=std_logic lab=gicp}
C {lab_pin.sym} 1580 2170 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 2200 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {10 uA into Rref, gates of Mr and Mc set the pole} 1600 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rr1 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l143 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 2430 0 1 {name=l144 sig_type=std_logic lab=rr1}
T {R1 unit, Rref is 21 units} 40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2400 0 0 {name=Rr2 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2370 0 1 {name=l145 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 520 2430 0 1 {name=l146 sig_type=std_logic lab=rr2}
T {R1 unit, Rref is 21 units} 560 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2400 0 0 {name=Rr3 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2370 0 1 {name=l147 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 1040 2430 0 1 {name=l148 sig_type=std_logic lab=rr3}
T {R1 unit, Rref is 21 units} 1080 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 2400 0 0 {name=Rr4 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2370 0 1 {name=l149 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 1560 2430 0 1 {name=l150 sig_type=std_logic lab=rr4}
T {R1 unit, Rref is 21 units} 1600 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=Rr5 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l151 sig_type=std_logic lab=rr4}
C {lab_pin.sym} 0 2630 0 1 {name=l152 sig_type=std_logic lab=rr5}
T {R1 unit, Rref is 21 units} 40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2600 0 0 {name=Rr6 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2570 0 1 {name=l153 sig_type=std_logic lab=rr5}
C {lab_pin.sym} 520 2630 0 1 {name=l154 sig_type=std_logic lab=rr6}
T {R1 unit, Rref is 21 units} 560 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2600 0 0 {name=Rr7 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2570 0 1 {name=l155 sig_type=std_logic lab=rr6}
C {lab_pin.sym} 1040 2630 0 1 {name=l156 sig_type=std_logic lab=rr7}
T {R1 unit, Rref is 21 units} 1080 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 2600 0 0 {name=Rr8 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2570 0 1 {name=l157 sig_type=std_logic lab=rr7}
C {lab_pin.sym} 1560 2630 0 1 {name=l158 sig_type=std_logic lab=rr8}
T {R1 unit, Rref is 21 units} 1600 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=Rr9 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l159 sig_type=std_logic lab=rr8}
C {lab_pin.sym} 0 2830 0 1 {name=l160 sig_type=std_logic lab=rr9}
T {R1 unit, Rref is 21 units} 40 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2800 0 0 {name=Rr10 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2770 0 1 {name=l161 sig_type=std_logic lab=rr9}
C {lab_pin.sym} 520 2830 0 1 {name=l162 sig_type=std_logic lab=rr10}
T {R1 unit, Rref is 21 units} 560 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 2800 0 0 {name=Rr11 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2770 0 1 {name=l163 sig_type=std_logic lab=rr10}
C {lab_pin.sym} 1040 2830 0 1 {name=l164 sig_type=std_logic lab=rr11}
T {R1 unit, Rref is 21 units} 1080 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 2800 0 0 {name=Rr12 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2770 0 1 {name=l165 sig_type=std_logic lab=rr11}
C {lab_pin.sym} 1560 2830 0 1 {name=l166 sig_type=std_logic lab=rr12}
T {R1 unit, Rref is 21 units} 1600 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=Rr13 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l167 sig_type=std_logic lab=rr12}
C {lab_pin.sym} 0 3030 0 1 {name=l168 sig_type=std_logic lab=rr13}
T {R1 unit, Rref is 21 units} 40 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 3000 0 0 {name=Rr14 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2970 0 1 {name=l169 sig_type=std_logic lab=rr13}
C {lab_pin.sym} 520 3030 0 1 {name=l170 sig_type=std_logic lab=rr14}
T {R1 unit, Rref is 21 units} 560 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 3000 0 0 {name=Rr15 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2970 0 1 {name=l171 sig_type=std_logic lab=rr14}
C {lab_pin.sym} 1040 3030 0 1 {name=l172 sig_type=std_logic lab=rr15}
T {R1 unit, Rref is 21 units} 1080 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 3000 0 0 {name=Rr16 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2970 0 1 {name=l173 sig_type=std_logic lab=rr15}
C {lab_pin.sym} 1560 3030 0 1 {name=l174 sig_type=std_logic lab=rr16}
T {R1 unit, Rref is 21 units} 1600 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=Rr17 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 1 {name=l175 sig_type=std_logic lab=rr16}
C {lab_pin.sym} 0 3230 0 1 {name=l176 sig_type=std_logic lab=rr17}
T {R1 unit, Rref is 21 units} 40 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 3200 0 0 {name=Rr18 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3170 0 1 {name=l177 sig_type=std_logic lab=rr17}
C {lab_pin.sym} 520 3230 0 1 {name=l178 sig_type=std_logic lab=rr18}
T {R1 unit, Rref is 21 units} 560 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 3200 0 0 {name=Rr19 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3170 0 1 {name=l179 sig_type=std_logic lab=rr18}
C {lab_pin.sym} 1040 3230 0 1 {name=l180 sig_type=std_logic lab=rr19}
T {R1 unit, Rref is 21 units} 1080 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 3200 0 0 {name=Rr20 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 3170 0 1 {name=l181 sig_type=std_logic lab=rr19}
C {lab_pin.sym} 1560 3230 0 1 {name=l182 sig_type=std_logic lab=rr20}
T {R1 unit, Rref is 21 units} 1600 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3400 0 0 {name=Rr21 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3370 0 1 {name=l183 sig_type=std_logic lab=rr20}
C {lab_pin.sym} 0 3430 0 1 {name=l184 sig_type=std_logic lab=vss}
T {R1 unit, Rref is 21 units} 40 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3400 0 0 {name=Mc l=2u w=2u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3430 0 1 {name=l185 sig_type=std_logic lab=icp}
C {lab_pin.sym} 500 3400 0 0 {name=l186 sig_type=std_logic lab=gicp}
C {lab_pin.sym} 540 3370 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 3400 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {50 uA, 5x Mr} 560 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3400 0 0 {name=Md4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3430 0 1 {name=l189 sig_type=std_logic lab=gicp}
C {lab_pin.sym} 1020 3400 0 0 {name=l190 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 3370 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3400 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {power-down, minimum} 1080 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3400 0 0 {name=Mv1 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3370 0 1 {name=l193 sig_type=std_logic lab=va}
C {lab_pin.sym} 1540 3400 0 0 {name=l194 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1580 3430 0 1 {name=l195 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1580 3400 0 1 {name=l196 sig_type=std_logic lab=vss}
T {2 uA each, long L for offset} 1600 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=Mv2 l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l197 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 3600 0 0 {name=l198 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 3630 0 1 {name=l199 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 20 3600 0 1 {name=l200 sig_type=std_logic lab=vss}
T {2 uA each, long L for offset} 40 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3600 0 0 {name=Mv3 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3630 0 1 {name=l201 sig_type=std_logic lab=va}
C {lab_pin.sym} 500 3600 0 0 {name=l202 sig_type=std_logic lab=va}
C {lab_pin.sym} 540 3570 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 3600 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {Vsg of Mv10, no systematic offset} 560 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3600 0 0 {name=Mv4 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3630 0 1 {name=l205 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 3600 0 0 {name=l206 sig_type=std_logic lab=va}
C {lab_pin.sym} 1060 3570 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 3600 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {Vsg of Mv10, no systematic offset} 1080 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3600 0 0 {name=Mv5 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3570 0 1 {name=l209 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 1540 3600 0 0 {name=l210 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 3630 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3600 0 1 {name=l212 sig_type=std_logic lab=vss}
T {tail 4 uA, slews pg and ng} 1600 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=Mv6 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 1 {name=l213 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 3800 0 0 {name=l214 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 3770 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3800 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {4 uA into the class-AB pair} 40 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3800 0 0 {name=Mv7 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3770 0 1 {name=l217 sig_type=std_logic lab=ng}
C {lab_pin.sym} 500 3800 0 0 {name=l218 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 3830 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3800 0 1 {name=l220 sig_type=std_logic lab=vss}
T {4 uA out of the class-AB pair} 560 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3800 0 0 {name=Mv8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3830 0 1 {name=l221 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1020 3800 0 0 {name=l222 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 3770 0 1 {name=l223 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 3800 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {floating pair, 2 uA, matches Mv16} 1080 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3800 0 0 {name=Mv9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3770 0 1 {name=l225 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1540 3800 0 0 {name=l226 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 3830 0 1 {name=l227 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1580 3800 0 1 {name=l228 sig_type=std_logic lab=vss}
T {floating pair, 2 uA, matches Mv13} 1600 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=Mv10 l=0.5u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l229 sig_type=std_logic lab=vmid}
C {lab_pin.sym} -20 4000 0 0 {name=l230 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 3970 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4000 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {10 uA idle, 300 uA peak} 40 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4000 0 0 {name=Mv11 l=0.5u w=1.2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3970 0 1 {name=l233 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 500 4000 0 0 {name=l234 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 4030 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4000 0 1 {name=l236 sig_type=std_logic lab=vss}
T {10 uA idle, 300 uA peak} 560 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4000 0 0 {name=Mv12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4030 0 1 {name=l237 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 4000 0 0 {name=l238 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1060 3970 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 4000 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {2 uA into the n stack} 1080 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4000 0 0 {name=Mv13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3970 0 1 {name=l241 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1540 4000 0 0 {name=l242 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 4030 0 1 {name=l243 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1580 4000 0 1 {name=l244 sig_type=std_logic lab=vss}
T {replica of Mv9} 1600 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=Mv14 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l245 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 4200 0 0 {name=l246 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 4230 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4200 0 1 {name=l248 sig_type=std_logic lab=vss}
T {1/5 of Mv11, sets the idle current} 40 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4200 0 0 {name=Mv15 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4170 0 1 {name=l249 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 4200 0 0 {name=l250 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 4230 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4200 0 1 {name=l252 sig_type=std_logic lab=vss}
T {2 uA out of the p stack} 560 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4200 0 0 {name=Mv16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4230 0 1 {name=l253 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 4200 0 0 {name=l254 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 4170 0 1 {name=l255 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1060 4200 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {replica of Mv8} 1080 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4200 0 0 {name=Mv17 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4230 0 1 {name=l257 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1540 4200 0 0 {name=l258 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1580 4170 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 4200 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {1/5 of Mv10, sets the idle current} 1600 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=Md5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4430 0 1 {name=l261 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 4400 0 0 {name=l262 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 4370 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4400 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {power-down, minimum} 40 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4400 0 0 {name=Md6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4370 0 1 {name=l265 sig_type=std_logic lab=ng}
C {lab_pin.sym} 500 4400 0 0 {name=l266 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 4430 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 4400 0 1 {name=l268 sig_type=std_logic lab=vss}
T {power-down, minimum} 560 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 4400 0 0 {name=Cm1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 4370 0 1 {name=l269 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1040 4430 0 1 {name=l270 sig_type=std_logic lab=pg}
T {0.15 pF, 53 deg into the filter load} 1080 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 4400 0 0 {name=Cm2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 4370 0 1 {name=l271 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1560 4430 0 1 {name=l272 sig_type=std_logic lab=ng}
T {0.15 pF, 53 deg into the filter load} 1600 4450 0 0 0.2 0.2 {}
C {capa.sym} 0 4600 0 0 {name=Cpbias m=1 value=6.4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 4570 0 1 {name=l273 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 4630 0 1 {name=l274 sig_type=std_logic lab=vss}
T {wire 80 um} 40 4650 0 0 0.2 0.2 {}
C {capa.sym} 520 4600 0 0 {name=Cnbias m=1 value=4.8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 4570 0 1 {name=l275 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 4630 0 1 {name=l276 sig_type=std_logic lab=vss}
T {wire 60 um} 560 4650 0 0 0.2 0.2 {}
C {capa.sym} 1040 4600 0 0 {name=Cgicp m=1 value=3.2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 4570 0 1 {name=l277 sig_type=std_logic lab=gicp}
C {lab_pin.sym} 1040 4630 0 1 {name=l278 sig_type=std_logic lab=vss}
T {wire 40 um} 1080 4650 0 0 0.2 0.2 {}
C {capa.sym} 1560 4600 0 0 {name=Ctap m=1 value=4.8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 4570 0 1 {name=l279 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1560 4630 0 1 {name=l280 sig_type=std_logic lab=vss}
T {wire 60 um} 1600 4650 0 0 0.2 0.2 {}
C {capa.sym} 0 4800 0 0 {name=Cvmid m=1 value=3.2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 4770 0 1 {name=l281 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 0 4830 0 1 {name=l282 sig_type=std_logic lab=vss}
T {wire 40 um} 40 4850 0 0 0.2 0.2 {}
C {capa.sym} 520 4800 0 0 {name=Cen m=1 value=4.8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 4770 0 1 {name=l283 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 4830 0 1 {name=l284 sig_type=std_logic lab=vss}
T {wire 60 um} 560 4850 0 0 0.2 0.2 {}
C {capa.sym} 1040 4800 0 0 {name=Cenb m=1 value=4.8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 4770 0 1 {name=l285 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1040 4830 0 1 {name=l286 sig_type=std_logic lab=vss}
T {wire 60 um} 1080 4850 0 0 0.2 0.2 {}
C {capa.sym} 1560 4800 0 0 {name=Cpg m=1 value=2.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 4770 0 1 {name=l287 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1560 4830 0 1 {name=l288 sig_type=std_logic lab=vss}
T {wire 25 um} 1600 4850 0 0 0.2 0.2 {}
C {capa.sym} 0 5000 0 0 {name=Cng m=1 value=2.0f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 4970 0 1 {name=l289 sig_type=std_logic lab=ng}
C {lab_pin.sym} 0 5030 0 1 {name=l290 sig_type=std_logic lab=vss}
T {wire 25 um} 40 5050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5200 0 0 {name=Mnc l=6u w=0.5u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5170 0 1 {name=l291 sig_type=std_logic lab=pref}
C {lab_pin.sym} 500 5200 0 0 {name=l292 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 5230 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 5200 0 1 {name=l294 sig_type=std_logic lab=vss}
T {100 uA, 5x Mnd, pulls Cfc down at the start} 560 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5200 0 0 {name=Mpc l=2u w=2u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5230 0 1 {name=l295 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1020 5200 0 0 {name=l296 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1060 5170 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 5200 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {100 uA diode, slews Cfc without loading pbias} 1080 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 5200 0 0 {name=Rfc w=0.5u l=600u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 5170 0 1 {name=l299 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1560 5230 0 1 {name=l300 sig_type=std_logic lab=pcore}
T {312 kohm, pole 38 kHz at tt with Cfc and about 3 pF of gates on pcore, 32 to 46 kHz at ss and ff} 1600 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5400 0 0 {name=Cfc model=cap_cmim w=58u l=58u m=2 spiceprefix=X}
C {lab_pin.sym} 0 5370 0 1 {name=l301 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 0 5430 0 1 {name=l302 sig_type=std_logic lab=vdd}
T {10 pF, sets the pole with Rfc and holds pcore to vdd against supply noise} 40 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5400 0 0 {name=Md7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5430 0 1 {name=l303 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 500 5400 0 0 {name=l304 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 5370 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 5400 0 1 {name=l306 sig_type=std_logic lab=vdd}
T {power-down, minimum} 560 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5400 0 0 {name=Msn l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5370 0 1 {name=l307 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1020 5400 0 0 {name=l308 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1060 5430 0 1 {name=l309 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 1060 5400 0 1 {name=l310 sig_type=std_logic lab=vss}
T {shorts Rfc while fast is high, 16u for a start within 0.7 us at ss} 1080 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5400 0 0 {name=Msp l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5430 0 1 {name=l311 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1540 5400 0 0 {name=l312 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1580 5370 0 1 {name=l313 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 1580 5400 0 1 {name=l314 sig_type=std_logic lab=vdd}
T {shorts Rfc while fast is high, 32u for a start within 0.7 us at ss} 1600 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5600 0 0 {name=Mt1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5630 0 1 {name=l315 sig_type=std_logic lab=dly}
C {lab_pin.sym} -20 5600 0 0 {name=l316 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 5570 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5600 0 1 {name=l318 sig_type=std_logic lab=vdd}
T {0.5 uA from pbias charges Ct1} 40 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 5600 0 0 {name=Ct1 model=cap_cmim w=29u l=29u m=1 spiceprefix=X}
C {lab_pin.sym} 520 5570 0 1 {name=l319 sig_type=std_logic lab=dly}
C {lab_pin.sym} 520 5630 0 1 {name=l320 sig_type=std_logic lab=vss}
T {1.26 pF, opens the switch 0.85 to 1.9 us after en, before the bias start ends} 560 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5600 0 0 {name=Mt2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5570 0 1 {name=l321 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1020 5600 0 0 {name=l322 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 5630 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 5600 0 1 {name=l324 sig_type=std_logic lab=vss}
T {clears the timer while disabled} 1080 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5600 0 0 {name=Mt3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5630 0 1 {name=l325 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1540 5600 0 0 {name=l326 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1580 5570 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 5600 0 1 {name=l328 sig_type=std_logic lab=vdd}
T {L 0.5u limits the crowbar current while dly ramps} 1600 5650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5800 0 0 {name=Mt4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l329 sig_type=std_logic lab=fast}
C {lab_pin.sym} -20 5800 0 0 {name=l330 sig_type=std_logic lab=dly}
C {lab_pin.sym} 20 5830 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 5800 0 1 {name=l332 sig_type=std_logic lab=vss}
T {L 0.5u limits the crowbar current while dly ramps} 40 5850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5800 0 0 {name=Mt5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5830 0 1 {name=l333 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 500 5800 0 0 {name=l334 sig_type=std_logic lab=fast}
C {lab_pin.sym} 540 5770 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 5800 0 1 {name=l336 sig_type=std_logic lab=vdd}
T {minimum, drives the PMOS switch} 560 5850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5800 0 0 {name=Mt6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5770 0 1 {name=l337 sig_type=std_logic lab=fastb}
C {lab_pin.sym} 1020 5800 0 0 {name=l338 sig_type=std_logic lab=fast}
C {lab_pin.sym} 1060 5830 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 5800 0 1 {name=l340 sig_type=std_logic lab=vss}
T {minimum, drives the PMOS switch} 1080 5850 0 0 0.2 0.2 {}
C {capa.sym} 1560 5800 0 0 {name=Cpref m=1 value=3.2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 5770 0 1 {name=l341 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1560 5830 0 1 {name=l342 sig_type=std_logic lab=vss}
T {wire 40 um} 1600 5850 0 0 0.2 0.2 {}
C {capa.sym} 0 6000 0 0 {name=Cpcore m=1 value=4.8f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 5970 0 1 {name=l343 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 0 6030 0 1 {name=l344 sig_type=std_logic lab=vss}
T {wire 60 um} 40 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 6000 0 0 {name=Mpr l=2u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 6030 0 1 {name=l345 sig_type=std_logic lab=nref}
C {lab_pin.sym} 500 6000 0 0 {name=l346 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 5970 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 6000 0 1 {name=l348 sig_type=std_logic lab=vdd}
T {20 uA copy of pbias, Vsd near that of Mp2} 560 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 6000 0 0 {name=Mnd l=6u w=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5970 0 1 {name=l349 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1020 6000 0 0 {name=l350 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1060 6030 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 6000 0 1 {name=l352 sig_type=std_logic lab=vss}
T {L 6u puts nref near pref, so Mnd and Mnc see about the same Vds} 1080 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 6000 0 0 {name=Md8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 5970 0 1 {name=l353 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1540 6000 0 0 {name=l354 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 6030 0 1 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 6000 0 1 {name=l356 sig_type=std_logic lab=vss}
T {power-down, minimum} 1600 6050 0 0 0.2 0.2 {}
C {capa.sym} 0 6200 0 0 {name=Cnref m=1 value=3.2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 6170 0 1 {name=l357 sig_type=std_logic lab=nref}
C {lab_pin.sym} 0 6230 0 1 {name=l358 sig_type=std_logic lab=vss}
T {wire 40 um} 40 6250 0 0 0.2 0.2 {}
