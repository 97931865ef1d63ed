* Stico channel

.subckt stico_channel VDD VSS WE VSET CLK RST_N BIT

* bias
xbias VDD VSS vsum vth vdump idacp idacn iconvp iconvn iconva iinta stico_bias

* current DAC, placed right after the bias so that the Iref bench
* draws the same mismatch for both
xdac VDD VSS d d_b rst_core_n sum vdump idacp idacn stico_dac

* integrator
xint VDD VSS sum vsum vint rst_core_n iinta stico_integrator

* conveyor
xconv VDD VSS VSET WE sum iconvp iconva stico_conveyor

* comparator and retiming
xcmp VDD VSS vint vth clk_core rst_core_n d d_b stico_comparator

* clock, reset and bit buffers
xclkbuf clk_core CLK VDD VSS sg13g2_buf_2
xrstbuf rst_core_n RST_N VDD VSS sg13g2_buf_1
xbitbuf BIT d VDD VSS sg13g2_buf_1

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
