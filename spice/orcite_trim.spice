* Orcite trim bank, one side
.subckt orcite_trim VDD VSS out vbias vcasc trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7

* Cascodes at the core node
* Nothing here is clocked. An enabled bit's gate sits at vcasc and its source
* conducts in every phase, so no node below the core node moves at release.
* A disabled bit has gate and source at VSS and conducts in neither direction.
* Bits 3 to 7 run at one current density, so their sources sit at one level,
* between the sources' saturation and the core node's balanced level. Bits 0
* and 1 are lengthened only to 0.26 um, which keeps the capacitance on their
* sources small enough to recover within a precharge half.
XMC0 out g0 s0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC1 out g1 s1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC2 out g2 s2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC3 out g3 s3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC4 out g4 s4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC5 out g5 s5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMC6 out g6 s6 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMC7 out g7 s7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u

* Binary-weighted sources
* Bit k is one device of 2^k fingers of 0.15 x 16 um, so each bit draws its own
* mismatch. The long, narrow finger keeps the drain capacitance small and the
* area large enough for a major-carry step sigma near 1.1 LSB at ss_cold.
XMI0 s0 vbias VSS VSS sg13_lv_nmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI1 s1 vbias VSS VSS sg13_lv_nmos w=0.3u l=16u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XMI2 s2 vbias VSS VSS sg13_lv_nmos w=0.6u l=16u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XMI3 s3 vbias VSS VSS sg13_lv_nmos w=1.2u l=16u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XMI4 s4 vbias VSS VSS sg13_lv_nmos w=2.4u l=16u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XMI5 s5 vbias VSS VSS sg13_lv_nmos w=4.8u l=16u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XMI6 s6 vbias VSS VSS sg13_lv_nmos w=9.6u l=16u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
XMI7 s7 vbias VSS VSS sg13_lv_nmos w=19.2u l=16u ng=128 as=3.693p ad=3.648p ps=68.74u pd=67.84u

* Bit inverters
XNI0 trim_n0 trim0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPI0 trim_n0 trim0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNI1 trim_n1 trim1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPI1 trim_n1 trim1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNI2 trim_n2 trim2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPI2 trim_n2 trim2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNI3 trim_n3 trim3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPI3 trim_n3 trim3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNI4 trim_n4 trim4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPI4 trim_n4 trim4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNI5 trim_n5 trim5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPI5 trim_n5 trim5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNI6 trim_n6 trim6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPI6 trim_n6 trim6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNI7 trim_n7 trim7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPI7 trim_n7 trim7 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Cascode gate drivers, supplied from vcasc
* The PMOS has its own well at vcasc, so it turns on with vcasc of drive and
* no body effect; with its gate at VDD it is off by VDD - vcasc.
XND0 g0 trim_n0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD0 g0 trim_n0 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND1 g1 trim_n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD1 g1 trim_n1 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND2 g2 trim_n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD2 g2 trim_n2 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND3 g3 trim_n3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD3 g3 trim_n3 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND4 g4 trim_n4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD4 g4 trim_n4 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND5 g5 trim_n5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD5 g5 trim_n5 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND6 g6 trim_n6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD6 g6 trim_n6 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND7 g7 trim_n7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD7 g7 trim_n7 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends orcite_trim
