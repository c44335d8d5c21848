# Extracted core: fingers merged into gates read the tank high

The extraction of the drawn vco_core writes one transistor line for every gate finger. A first merge put each set of parallel fingers into one instance of ng gates, with w and the junction areas and perimeters summed. With that netlist the core ran 136 MHz above the per-finger one in band 6 at tt (4.124 against 3.988 GHz at 0.50 V, Kvco 2.9 % high), and `benches/extracted_check.py` failed.

## 1 Cause

The kit's PSP model gives a device of ng gates less gate capacitance than ng devices of one gate each with the same finger width, while m copies of one finger match the separate fingers exactly. The table below gives the ratio of gate capacitance to that of four separate fingers (ngspice AC at 1 GHz, tt, VGS 0.8 V, VDS 1.0 V).

| Device, finger width and length | One instance of ng=4 | One instance of m=4 |
|---|---|---|
| sg13_lv_nmos, 4 um, 0.18 um | 0.861 | 1.000000 |
| sg13_lv_pmos, 4 um, 0.13 um | 0.881 | 1.000000 |
| sg13_lv_nmos, 8 um, 0.13 um | 0.824 | 1.000000 |
| sg13_lv_nmos, 32 um, 0.5 um | 0.940 | 1.000000 |
| sg13_lv_nmos rfmode=1, 1 um, 0.5 um | 0.916 | 1.000000 |

The cross-coupled pairs lose 12 to 14 % of their gate capacitance in the ng form and the bank switches 18 %, and the frequency shift below stands for about 7 % less tank capacitance.

## 2 Fix

`benches/merge_fingers.py` writes each set of parallel fingers as one instance of m copies of the finger, with the mean of their junction areas and perimeters. A finger whose drain and source are exchanged adds its areas to the other side. The kit's model computes all four areas from w and ng where as is zero, so such fingers are merged only with each other. Magic writes as=0 on 82 of the 84 varactor fingers, whose drain and source are both vctrl, and puts the whole diffusion of vctrl on one of them. On a small layout of the kit's PCells the merged netlist gave the same DC and AC terminal currents as the per-finger one to six digits, and signoff's lvs and pex checks passed with it as the cell's `extracted` view.

While vco_core.toml names this netlist as the cell's `extracted` view, `signoff extract` writes the view in place of Magic's netlist, so `make extracted` runs it with the view emptied (`-D merged=`) into `build/extracted/per_finger/`.

## 3 Runs

The runs below are `benches/extracted_check.py` at tt on the extraction of the drawn core (208 transistor lines) against two merges of it. The ng merge is a scratch copy of the netlist, and the m merge is the record of `make extracted-check` (doc/records/extracted-check.txt).

| Merge | Transistor lines | Frequency at 0.50 / 0.60 V (MHz) | Swing at 0.50 V (%) | Kvco (%) |
|---|---|---|---|---|
| ng gates | 30 | +136.5 / +137.1 | −0.43 | +2.92 |
| m copies | 30 | −0.019 / +0.017 | −0.002 | +0.19 |
