* Orcite clock buffer
.subckt orcite_clkbuf VDD VSS clk pre_n foot

* Input inverter
XMN1 clk_n clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 clk_n clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Precharge phase, charge = NOR(clk_n, foot)
* Precharge starts only once the footer gate itself is low
XMN2 charge clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 charge foot VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 charge_x clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP3 charge foot charge_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Precharge driver, pre_n = NOT charge
* One stage, so pre_n rises one gate delay after charge falls
XMN4 pre_n charge VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 pre_n charge VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Evaluate phase, evaluate = NOR(clk, charge)
* Starts from the same edge of charge as pre_n. The NOR and the two drivers
* after it put the footer about two gate delays behind pre_n. Both core nodes
* float for that gap while the trim bank conducts, so it is kept short.
XMN5 evaluate clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 evaluate charge VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 evaluate_x clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP6 evaluate charge evaluate_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Footer driver, foot
* The last stage drives the 2 um footer gate (about 3 fF) and the NOR input
XMN7 foot_b evaluate VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 foot_b evaluate VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN8 foot foot_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMP8 foot foot_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
.ends orcite_clkbuf
