v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
clk_buf.sch    CML output buffer for the ADC clock
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {mirror unit, L 0.5u for 0.13 V overdrive} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=bias_gate}
T {divider top, 35 uA in total} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l7 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 1040 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {gate bias 0.77 vdd, 0.25 V on tail_pre} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l9 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 1560 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {150 fF, quiets the divider} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 230 0 1 {name=l12 sig_type=std_logic lab=gate_p}
T {215 fF, passes 0.95 of the tank swing} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=C3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 230 0 1 {name=l14 sig_type=std_logic lab=gate_n}
T {matched to C2} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=R3 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l15 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1040 230 0 1 {name=l16 sig_type=std_logic lab=bias_gate}
T {10.5 kohm, high-pass near 70 MHz} 1080 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=R4 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 1 {name=l17 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1560 230 0 1 {name=l18 sig_type=std_logic lab=bias_gate}
T {matched to R3} 1600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} -20 400 0 0 {name=l20 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=tail_pre}
C {lab_pin.sym} 20 400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {small pair, light load on the tank} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l23 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 500 400 0 0 {name=l24 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 540 430 0 1 {name=l25 sig_type=std_logic lab=tail_pre}
C {lab_pin.sym} 540 400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {matched to M1} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M3 l=0.5u w=4u ng=2 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l27 sig_type=std_logic lab=tail_pre}
C {lab_pin.sym} 1020 400 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 430 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {1.0 mA pre-driver tail} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=R5 w=4u l=5.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 370 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 430 0 1 {name=l32 sig_type=std_logic lab=pre_n}
T {400 ohm, 0.4 V swing, wide for matching} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R6 w=4u l=5.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l34 sig_type=std_logic lab=pre_p}
T {matched to R5} 40 650 0 0 0.2 0.2 {}
C {capa.sym} 520 600 0 0 {name=C4 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 570 0 1 {name=l35 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 520 630 0 1 {name=l36 sig_type=std_logic lab=vss}
T {wire 30 um} 560 650 0 0 0.2 0.2 {}
C {capa.sym} 1040 600 0 0 {name=C5 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 570 0 1 {name=l37 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 1040 630 0 1 {name=l38 sig_type=std_logic lab=vss}
T {wire 30 um} 1080 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=M4 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1540 600 0 0 {name=l40 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 1580 630 0 1 {name=l41 sig_type=std_logic lab=tail_out}
C {lab_pin.sym} 1580 600 0 1 {name=l42 sig_type=std_logic lab=vss}
T {steers 2.4 mA on 0.4 V} 1600 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 800 0 0 {name=l44 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 20 830 0 1 {name=l45 sig_type=std_logic lab=tail_out}
C {lab_pin.sym} 20 800 0 1 {name=l46 sig_type=std_logic lab=vss}
T {matched to M4} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=M6 l=0.5u w=4u ng=2 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l47 sig_type=std_logic lab=tail_out}
C {lab_pin.sym} 500 800 0 0 {name=l48 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 830 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 1 {name=l50 sig_type=std_logic lab=vss}
T {2.4 mA driver tail} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=R7 w=8u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 830 0 1 {name=l52 sig_type=std_logic lab=outn}
T {150 ohm, 0.36 V swing, wide for matching} 1080 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 800 0 0 {name=R8 w=8u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 770 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 830 0 1 {name=l54 sig_type=std_logic lab=outp}
T {matched to R7} 1600 850 0 0 0.2 0.2 {}
