# vco_core layout: Metal5 plates of neighbouring banks too close

The bank units sit 1.5 um apart, so that their TopMetal1 plates keep the 1.64 um of TM1.b. That left the Metal5 bottom plates of two neighbouring banks 0.3 um apart. The plates are wider than 5 um and run side by side for more than 10 um, so M5.f asks for 0.6 um, and the kit's DRC deck flagged the gap between banks 1 and 2 on both sides.

Rows of different banks are now 0.3 um further apart (BANK_GAP in layout/vco_core.py), and XCCA3, XCCA2 and their mirror images moved down by 1.5 um and 1.8 um to make room. `signoff run signoff/vco_core.toml --only drc,lvs,pex` passes DRC.
