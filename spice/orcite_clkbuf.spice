* Orcite clock buffer
.subckt orcite_clkbuf VDD VSS clk pre_n pre foot

* Input inverter
XMN1 clk_n clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 clk_n clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Precharge phase, charge = clk and not foot
* NOR of clk_n and the delayed foot: precharge starts only once the footer is off
XMN2 charge clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 charge foot_d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 pre_x clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP3 charge foot_d pre_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Evaluate phase, foot = not clk and not charge
* NOR of clk and the delayed precharge: the footer turns on only once precharge is off
XMN4 eva clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 eva pre_d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 eva_x clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5 eva pre_d eva_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Precharge driver, pre_n
* Two inverters: the first is the feedback tap pre_d, the second drives both
* precharge gates (about 1 fF)
XMN6 pre_b charge VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP6 pre_b charge VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7 pre_d pre_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP7 pre_d pre_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN8 pre_n charge VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP8 pre_n charge VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Footer driver, foot
* Two inverters as above; the last drives the 2 um footer gate (about 3 fF)
XMN9 eva_b eva VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP9 eva_b eva VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN10 foot_d eva_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP10 foot_d eva_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN11 foot_b eva VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP11 foot_b eva VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN12 foot foot_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMP12 foot foot_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u

* Reset driver, pre
* Drives the sixteen cascode-source resets of the banks
XMN13 pre pre_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP13 pre pre_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends orcite_clkbuf
