# Static error of 23 ps with the switches driven straight from the detector

With the steering switches gated directly by up, upb, dn and dnb, the pump bench at tt showed -11.6 fC per cycle at zero ref-to-fb offset (about 23 ps of static error) at vctrl 0.55 V.

Each switch gate (36 to 60 um) loaded the detector by 35 to 55 fF, against the 13 fF it was sized for, so its edges slowed to about 80 ps. The complementary gates cross at mid-rail, where neither switch of a pair conducts, so the source nodes sp and sn made large excursions through every edge and their charge was shared unequally between vctrl and the idle arm.

Each switch gate now has its own inverter inside cp (3 um NMOS, 6 um PMOS, all four alike), so the detector sees about 10 fF per pin and the switch gates get 50 to 65 ps edges. With ideal symmetric pulses the pump leaves -0.5 to -1.2 fC per cycle over the window.

It shows in the charge run of benches/pump.py at vctrl 0.55 V, tt, before and after the change, and in the ideal-pulse transient of cp and cp_opamp at 0.25, 0.55 and 0.85 V.
