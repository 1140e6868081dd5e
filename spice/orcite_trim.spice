* Orcite trim bank, one side
.subckt orcite_trim VDD VSS out vbias vcasc trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7

* Cascodes at the core node
* Nothing here is clocked. An enabled bit's gate sits at vcasc and its source
* conducts in every phase, so no node below the core node moves at release.
* A disabled bit has gate and source at VSS and conducts in neither direction.
* Every cascode is built from one 0.15 x 0.13 um finger carrying eight units, in
* series for bits 0 to 2 and in parallel for bits 4 to 7, so every source's
* drain sits at one level and each bit's share of every transient is its share
* of the code. Longer single gates for the low bits sat up to 0.2 V higher,
* near the core node's balanced level, because the kit's long devices have the
* lower threshold.
XMC0a out g0 c0_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC0b c0_1 g0 c0_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC0c c0_2 g0 c0_3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC0d c0_3 g0 c0_4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC0e c0_4 g0 c0_5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC0f c0_5 g0 c0_6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC0g c0_6 g0 c0_7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC0h c0_7 g0 s0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC1a out g1 c1_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC1b c1_1 g1 c1_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC1c c1_2 g1 c1_3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC1d c1_3 g1 s1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC2a out g2 c2_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC2b c2_1 g2 s2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC3 out g3 s3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC4 out g4 s4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XMC5 out g5 s5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XMC6 out g6 s6 VSS sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XMC7 out g7 s7 VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u

* Binary-weighted sources
* Bit k is one device of 2^k fingers of 0.8 x 4 um, so each bit draws its own
* mismatch; 3.2 um2 a unit keeps the major-carry step sigma near 1.2 LSB at
* ss_cold. The gate is kept short because a source whose drain the cascode pulls
* to VSS, after its core node resolves low, gives up its channel charge to
* vbias, and that charge grows with the square of the length: a 0.15 x 16 um
* unit moved vbias by tens of millivolts and made the next decision depend on
* the last one.
XMI0 s0 vbias VSS VSS sg13_lv_nmos w=0.8u l=4u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMI1 s1 vbias VSS VSS sg13_lv_nmos w=1.6u l=4u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u
XMI2 s2 vbias VSS VSS sg13_lv_nmos w=3.2u l=4u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
XMI3 s3 vbias VSS VSS sg13_lv_nmos w=6.4u l=4u ng=8 as=1.456p ad=1.216p ps=11.64u pd=9.44u
XMI4 s4 vbias VSS VSS sg13_lv_nmos w=12.8u l=4u ng=16 as=2.672p ad=2.432p ps=21.08u pd=18.88u
XMI5 s5 vbias VSS VSS sg13_lv_nmos w=25.6u l=4u ng=32 as=5.104p ad=4.864p ps=39.96u pd=37.76u
XMI6 s6 vbias VSS VSS sg13_lv_nmos w=51.2u l=4u ng=64 as=9.968p ad=9.728p ps=77.72u pd=75.52u
XMI7 s7 vbias VSS VSS sg13_lv_nmos w=102.4u l=4u ng=128 as=19.7p ad=19.46p ps=153.2u pd=151u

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
* no body effect; with its gate at VDD it is off by VDD - vcasc. The falling
* core node pulls each enabled cascode gate down through its overlap at every
* release, so the PMOS grows with the fingers at the core node: a minimum
* driver left bit 7 worth 148 units in the decision instead of 128.
XND0 g0 trim_n0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD0 g0 trim_n0 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND1 g1 trim_n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD1 g1 trim_n1 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND2 g2 trim_n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD2 g2 trim_n2 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND3 g3 trim_n3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD3 g3 trim_n3 vcasc vcasc sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XND4 g4 trim_n4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD4 g4 trim_n4 vcasc vcasc sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XND5 g5 trim_n5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD5 g5 trim_n5 vcasc vcasc sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XND6 g6 trim_n6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD6 g6 trim_n6 vcasc vcasc sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XND7 g7 trim_n7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD7 g7 trim_n7 vcasc vcasc sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
.ends orcite_trim
