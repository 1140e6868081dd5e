* Orcite trim bank, one side
.subckt orcite_trim VDD VSS out pre foot vbias trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7

* Cascodes at the core node
* Minimum size: each bit shows one small drain to the core node, whatever the
* code, and hides the switch and source capacitance below it. The gate is the
* footer clock, so the bank draws current only while the footer is on and the
* sources can sit on VSS, where vbias sees no swing.
XMC0 c0 foot out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC1 c1 foot out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC2 c2 foot out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC3 c3 foot out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC4 c4 foot out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC5 c5 foot out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC6 c6 foot out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMC7 c7 foot out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Cascode source reset
* Every cascode source starts each release from VSS, switch on or off, so the
* charge that the cascodes take from the core node is the same at every code
* and never depends on the previous bit.
XMR0 c0 pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR1 c1 pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2 c2 pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR3 c3 pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR4 c4 pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR5 c5 pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR6 c6 pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR7 c7 pre VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bit switches
* Minimum size: the largest bit carries a few uA, far below what 0.15/0.13 passes
XMS0 s0 trim0 c0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1 s1 trim1 c1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2 s2 trim2 c2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS3 s3 trim3 c3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS4 s4 trim4 c4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS5 s5 trim5 c5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS6 s6 trim6 c6 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS7 s7 trim7 c7 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Binary-weighted sources
* Unit 0.3/1 um finger: 0.3 um keeps the PCell's finger legal, the long gate
* keeps the unit current near 30 nA at a usable vbias. Bit k is one device of
* 2^k fingers, so each bit draws its own mismatch.
XMI0 s0 vbias VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1 s1 vbias VSS VSS sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMI2 s2 vbias VSS VSS sg13_lv_nmos w=1.2u l=1u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMI3 s3 vbias VSS VSS sg13_lv_nmos w=2.4u l=1u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMI4 s4 vbias VSS VSS sg13_lv_nmos w=4.8u l=1u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XMI5 s5 vbias VSS VSS sg13_lv_nmos w=9.6u l=1u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
XMI6 s6 vbias VSS VSS sg13_lv_nmos w=19.2u l=1u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u
XMI7 s7 vbias VSS VSS sg13_lv_nmos w=38.4u l=1u ng=128 as=7.386p ad=7.296p ps=88.24u pd=87.04u
.ends orcite_trim
