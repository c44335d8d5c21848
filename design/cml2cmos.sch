v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
cml2cmos.sch    2 GHz CML to CMOS converter, self-biased
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=gatea}
T {30 fF, 5x the inverter gate} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CB model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 30 0 1 {name=l4 sig_type=std_logic lab=gateb}
T {30 fF, matches XCA} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RA w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l5 sig_type=std_logic lab=firsta}
C {lab_pin.sym} 1040 30 0 1 {name=l6 sig_type=std_logic lab=gatea}
T {20 kohm feedback holds the gate at the trip point} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RB w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 sig_type=std_logic lab=firstb}
C {lab_pin.sym} 1560 30 0 1 {name=l8 sig_type=std_logic lab=gateb}
T {20 kohm, matches XRA} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=firsta}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=gatea}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {self-biased inverter, 2:1 for a mid-rail trip} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l13 sig_type=std_logic lab=firsta}
C {lab_pin.sym} 500 200 0 0 {name=l14 sig_type=std_logic lab=gatea}
C {lab_pin.sym} 540 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {self-biased inverter, small to limit its idle current} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l17 sig_type=std_logic lab=firstb}
C {lab_pin.sym} 1020 200 0 0 {name=l18 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1060 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches XMPA1} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l21 sig_type=std_logic lab=firstb}
C {lab_pin.sym} 1540 200 0 0 {name=l22 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1580 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches XMNA1} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=seconda}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=firsta}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {squares the first stage to full swing} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l29 sig_type=std_logic lab=seconda}
C {lab_pin.sym} 500 400 0 0 {name=l30 sig_type=std_logic lab=firsta}
C {lab_pin.sym} 540 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {squares the first stage to full swing} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l33 sig_type=std_logic lab=secondb}
C {lab_pin.sym} 1020 400 0 0 {name=l34 sig_type=std_logic lab=firstb}
C {lab_pin.sym} 1060 370 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches XMPA2} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l37 sig_type=std_logic lab=secondb}
C {lab_pin.sym} 1540 400 0 0 {name=l38 sig_type=std_logic lab=firstb}
C {lab_pin.sym} 1580 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matches XMNA2} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPX1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=secondb}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=seconda}
C {lab_pin.sym} 20 570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {weak cross pair, aligns the two sides} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l45 sig_type=std_logic lab=secondb}
C {lab_pin.sym} 500 600 0 0 {name=l46 sig_type=std_logic lab=seconda}
C {lab_pin.sym} 540 630 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {weak cross pair, a third of the main stage} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MPX2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l49 sig_type=std_logic lab=seconda}
C {lab_pin.sym} 1020 600 0 0 {name=l50 sig_type=std_logic lab=secondb}
C {lab_pin.sym} 1060 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matches XMPX1} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MNX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l53 sig_type=std_logic lab=seconda}
C {lab_pin.sym} 1540 600 0 0 {name=l54 sig_type=std_logic lab=secondb}
C {lab_pin.sym} 1580 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matches XMNX1} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l57 sig_type=std_logic lab=thirda}
C {lab_pin.sym} -20 800 0 0 {name=l58 sig_type=std_logic lab=seconda}
C {lab_pin.sym} 20 770 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {buffer, 2:1 like every stage} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l61 sig_type=std_logic lab=thirda}
C {lab_pin.sym} 500 800 0 0 {name=l62 sig_type=std_logic lab=seconda}
C {lab_pin.sym} 540 830 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {buffer, 2:1 like every stage} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l65 sig_type=std_logic lab=thirdb}
C {lab_pin.sym} 1020 800 0 0 {name=l66 sig_type=std_logic lab=secondb}
C {lab_pin.sym} 1060 770 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {dummy, balances the load on secondb} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l69 sig_type=std_logic lab=thirdb}
C {lab_pin.sym} 1540 800 0 0 {name=l70 sig_type=std_logic lab=secondb}
C {lab_pin.sym} 1580 830 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {dummy, balances the load on secondb} 1600 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPO l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=l74 sig_type=std_logic lab=thirda}
C {lab_pin.sym} 20 970 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {drives the first TSPC clock, 40 ps edges into the first cell} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 1000 0 0 {name=l78 sig_type=std_logic lab=thirda}
C {lab_pin.sym} 540 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {drives the first TSPC clock} 560 1050 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 970 0 1 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 1030 0 1 {name=l82 sig_type=std_logic lab=vss}
T {wire 20 um to the first TSPC cell} 1080 1050 0 0 0.2 0.2 {}
