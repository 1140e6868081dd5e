* Orcite analog top
.subckt orcite_analog VDD VSS clk rst_n trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6 trim_a7
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7 bit

XCLK VDD VSS clk pre_n foot orcite_clkbuf
XBIAS VDD VSS rst_n vbias vcasc orcite_bias
XCORE VDD VSS pre_n foot vbias vcasc trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6 trim_a7
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7 out_a out_b orcite_core
XLATCH VDD VSS out_a out_b bit orcite_latch

* Estimated wire loads between blocks
* About 20 um of metal2 at 0.1 fF/um for each net that leaves a block
CWPREN pre_n VSS 2f
CWFOOT foot VSS 2f
CWBIAS vbias VSS 2f
CWCASC vcasc VSS 2f
CWBIT bit VSS 2f
.ends orcite_analog
