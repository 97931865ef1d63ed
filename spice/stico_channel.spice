* Stico channel

.subckt stico_channel VDD VSS WE VSET CLK RST_N BIT

* bias
xbias VDD VSS vsum vth vdump idacp idacn iconvp iconva iinta stico_bias

* integrator with C_INT and the current DAC, placed right after the bias
* so that the Iref bench draws the same mismatch; INT_OUT and VINT are
* joined here
xcore VDD VSS sum vsum vint vint rst_core_n iinta d d_b vdump idacp idacn stico_core

* conveyor; OTA_OUT and GATE are joined here
xconv VDD VSS VSET WE sum iconvp iconva pass_gate pass_gate pre_n pre we_ready stico_conveyor

* comparator and retiming
xcmp VDD VSS vint vth clk_core rst_core_n d d_b stico_comparator

* clock, reset and bit buffers
xclkbuf clk_core CLK VDD VSS sg13g2_buf_2
xrstbuf rst_buf RST_N VDD VSS sg13g2_buf_1
xrstinv pre rst_buf VDD VSS sg13g2_inv_1
xbitbuf BIT d VDD VSS sg13g2_buf_1

* precharge WE in reset until it is ready, and hold the core and the
* comparator in reset until then
xpreor pre_n rst_buf we_ready VDD VSS sg13g2_or2_1
xrstand rst_core_n rst_buf we_ready VDD VSS sg13g2_and2_1

* estimated wire loads
* WE runs from the pad ring, so it carries the longest route
cwe WE VSS 60f
csum sum VSS 40f
cvint vint VSS 30f
cclk clk_core VSS 25f
cd d VSS 15f
cdb d_b VSS 15f
cvdump vdump VSS 20f

.ends stico_channel
