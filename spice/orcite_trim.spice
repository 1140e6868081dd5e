* Orcite trim bank, one side
.subckt orcite_trim VDD VSS out vbias vcasc trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7

* Cascodes at the core node
* Nothing here is clocked. An enabled bit's gate sits at vcasc and its source
* conducts in every phase, so no node below the core node moves at release.
* A disabled bit has gate and source at VSS and conducts in neither direction.
* Every cascode is built from 0.15 x 0.5 um fingers, one for each of bits 0 to
* 3 and eight units a finger for bits 4 to 7, so the sources' drains sit within
* about 60 mV of one level. At release the falling core node lowers each
* cascode's threshold by DIBL and its source follows, which takes a fixed
* charge from every finger: with minimum-length fingers bit 0 moved the
* decision by 0.4 of a unit. Mixed lengths put the low bits' sources up to
* 0.2 V higher, because the kit's long devices have the lower threshold.
XMC0 out g0 s0 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC1 out g1 s1 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC2 out g2 s2 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC3 out g3 s3 VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC4 out g4 s4 VSS sg13_lv_nmos w=0.3u l=0.5u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XMC5 out g5 s5 VSS sg13_lv_nmos w=0.6u l=0.5u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XMC6 out g6 s6 VSS sg13_lv_nmos w=1.2u l=0.5u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XMC7 out g7 s7 VSS sg13_lv_nmos w=2.4u l=0.5u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u

* Binary-weighted sources
* Bit k is one device of 2^k fingers of 0.4 x 8 um, so each bit draws its own
* mismatch; 3.2 um2 a unit keeps the major-carry step sigma near 1.2 LSB at
* ss_cold. When its core node resolves low, a bit's source drain is pulled to
* VSS and must recover within the next precharge, which its drain capacitance
* sets, so the finger is narrow. Its channel charge, which goes to vbias, grows
* with the square of the length, so the finger is not longer.
XMI0 s0 vbias VSS VSS sg13_lv_nmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMI1 s1 vbias VSS VSS sg13_lv_nmos w=0.8u l=8u ng=2 as=0.272p ad=0.152p ps=2.96u pd=1.56u
XMI2 s2 vbias VSS VSS sg13_lv_nmos w=1.6u l=8u ng=4 as=0.424p ad=0.304p ps=4.52u pd=3.12u
XMI3 s3 vbias VSS VSS sg13_lv_nmos w=3.2u l=8u ng=8 as=0.728p ad=0.608p ps=7.64u pd=6.24u
XMI4 s4 vbias VSS VSS sg13_lv_nmos w=6.4u l=8u ng=16 as=1.336p ad=1.216p ps=13.88u pd=12.48u
XMI5 s5 vbias VSS VSS sg13_lv_nmos w=12.8u l=8u ng=32 as=2.552p ad=2.432p ps=26.36u pd=24.96u
XMI6 s6 vbias VSS VSS sg13_lv_nmos w=25.6u l=8u ng=64 as=4.984p ad=4.864p ps=51.32u pd=49.92u
XMI7 s7 vbias VSS VSS sg13_lv_nmos w=51.2u l=8u ng=128 as=9.848p ad=9.728p ps=101.2u pd=99.84u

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
* Each driver sits below the cascode band, and its gate line rises on a lane of
* its own to the cascode. Drawn along the array from its ends, the lines were
* 50 um long with 4.4 fF to their neighbours: a bit turned on beside one turned
* off started from -0.2 V and was still rising 10 ns later, so the core node was
* pulled 2 to 14 units harder at the release than with the code held. A line
* is still 4 to 12 fF, more than its cascode's gate, and the PMOS has only vcasc
* of drive, so it is wide: at ss_cold 2.4 um brings 7 fF within 10 mV of vcasc
* in 3.3 ns, where a 0.3 um transmission gate left a new gate 10 to 30 mV low
* at the release. Bits 6 and 7 carry the longest lines and the widest gates.
* The pull-down shares the PMOS's input, so the two never conduct together.
* The PMOS has its own well at vcasc, so it turns on with no body effect.
XND0 g0 trim_n0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD0 g0 trim_n0 vcasc vcasc sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XND1 g1 trim_n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD1 g1 trim_n1 vcasc vcasc sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XND2 g2 trim_n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD2 g2 trim_n2 vcasc vcasc sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XND3 g3 trim_n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD3 g3 trim_n3 vcasc vcasc sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XND4 g4 trim_n4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD4 g4 trim_n4 vcasc vcasc sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XND5 g5 trim_n5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD5 g5 trim_n5 vcasc vcasc sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XND6 g6 trim_n6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD6 g6 trim_n6 vcasc vcasc sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XND7 g7 trim_n7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD7 g7 trim_n7 vcasc vcasc sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
.ends orcite_trim
