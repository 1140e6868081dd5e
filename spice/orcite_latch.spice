* Orcite output latch
.subckt orcite_latch VDD VSS out_a out_b bit

* Matched sense inverters
* Same load on both core nodes whatever the last bit was. The NMOS is twice the
* PMOS, so the trip point sits low and the common-mode dip at release does not
* set both inputs of the latch.
XMNA set_r out_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA set_r out_a VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB set_s out_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB set_s out_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* NOR latch, bit = NOR(set_r, bit_n)
* Holds while both inverter outputs are low, during precharge
XMN1 bit set_r VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN2 bit bit_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1 bit_x set_r VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 bit bit_n bit_x VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NOR latch, bit_n = NOR(set_s, bit)
XMN3 bit_n set_s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN4 bit_n bit VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 bit_nx set_s VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 bit_n bit bit_nx VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends orcite_latch
