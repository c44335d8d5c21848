v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================
loop_filter.sch    Passive second-order loop filter
=============================================================} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=r1}
T {R1 unit, 2.64 kohm, shared with the icp reference} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R2 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3 sig_type=std_logic lab=r1}
C {lab_pin.sym} 520 30 0 1 {name=l4 sig_type=std_logic lab=r2}
T {R1 unit} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R3 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l5 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1040 30 0 1 {name=l6 sig_type=std_logic lab=r3}
T {R1 unit, three give 7.92 kohm} 1080 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C1 model=cap_cmim w=30u l=30u m=23 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1560 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {C1 31.2 pF} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 230 0 1 {name=l10 sig_type=std_logic lab=vss}
T {C2 0.94 pF, 0.6 to 0.9 pF more from varactors, pump and opamp} 40 250 0 0 0.2 0.2 {}
C {capa.sym} 520 200 0 0 {name=C1 m=1 value=15f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 170 0 1 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 230 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wire 200 um to the pump and the VCO} 560 250 0 0 0.2 0.2 {}
C {capa.sym} 1040 200 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 170 0 1 {name=l13 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1040 230 0 1 {name=l14 sig_type=std_logic lab=vss}
T {wire 250 um across the C1 array} 1080 250 0 0 0.2 0.2 {}
