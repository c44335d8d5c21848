* =============================================================================
* lapvane_pll.spice    Top level of the Lapvane PLL
* =============================================================================
* Every block is a leaf from design/; the coil is the pi model of coil.spice.
* Plain capacitors are estimated wire loads of nets longer than 20 um.

.subckt lapvane_pll REF CKP CKN band3 band2 band1 band0 hold cp_en bias_en
+ ref_clk div_clk phase_ok VDD VSS

* reference and detector
xref_buf    REF ref_clk VDD VSS ref_buf
xpfd        ref_clk div_clk up upb dn dnb phase_ok VDD VSS pfd

* pump and filter
xcp         up upb dn dnb hold cp_en icp idle vmid vctrl VDD VSS cp
xcp_opamp   vctrl idle idle iout3 VDD VSS cp_opamp
xloop_filter vctrl VSS loop_filter

* bias
xbias       bias_en iout0 iout1 iout2 iout3 icp vmid VDD VSS bias

* oscillator
xvco_core   la lb vctrl band3 band2 band1 band0 iout0 VDD VSS vco_core
xcoil       la lb VSS coil

* divider by 32
* div_clk is the first cell's modout, a 0.5 ns pulse retimed by the 2 GHz
* clock, so it carries neither the ripple delay nor the ripple jitter of the
* chain; only its rising edge is used.
xdiv2_cml   la lb d2p d2n iout1 VDD VSS div2_cml
xcml2cmos   d2p d2n clk1 VDD VSS cml2cmos
xdiv23_1    clk1 VSS mod1 clk2 div_clk VDD VSS div23_tspc
xdiv23_2    clk2 VSS mod2 clk3 mod1 VDD VSS div23_tspc
xdiv23_3    clk3 VSS mod3 clk4 mod2 VDD VSS div23_tspc
xdiv23_4    clk4 VSS VDD out4 mod3 VDD VSS div23_tspc

* output buffer
xclk_buf    la lb CKP CKN iout2 VDD VSS clk_buf

* wire estimates
cw_la       la      VSS 6f     ; 60 um from the core to the divider and buffer
cw_lb       lb      VSS 6f     ; 60 um, as la
cw_vctrl    vctrl   VSS 10f    ; 100 um from the filter to the varactors
cw_idle     idle    VSS 3f     ; 30 um from the pump to its opamp
cw_ref_clk  ref_clk VSS 10f    ; 100 um to the detector and the logic
cw_div_clk  div_clk VSS 10f    ; 100 um to the detector and the logic
cw_d2p      d2p     VSS 3f     ; 30 um to the converter
cw_d2n      d2n     VSS 3f     ; 30 um to the converter
cw_vmid     vmid    VSS 10f    ; 100 um from the bias to the pump
cw_icp      icp     VSS 10f    ; 100 um from the bias to the pump
cw_iout0    iout0   VSS 20f    ; 200 um from the bias to the core
cw_iout1    iout1   VSS 20f    ; 200 um from the bias to the divider
cw_iout2    iout2   VSS 20f    ; 200 um from the bias to the buffer
cw_iout3    iout3   VSS 10f    ; 100 um from the bias to the opamp

.ends lapvane_pll
