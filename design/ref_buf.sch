v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
ref_buf.sch    Reference input buffer, two inverters
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small gate, 7 fF on the 50 ohm source} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2.5x n width, trip point near vdd/2} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fanout 2, drives pfd ref and 30 um wire} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M4 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1580 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {2.5x M3 for equal edges} 1600 50 0 0 0.2 0.2 {}
