* Orcite trim bias
.subckt orcite_bias VDD VSS rst_n vbias

* Core replica
* A self-biased inverter at the core's W/L ratio (NMOS 1/0.3, PMOS 0.5/0.3)
* scaled down about seven times. Its current follows the pair's drive at the
* balanced point over process, supply and temperature, so the trim step
* follows the pair's transconductance. It has no zero-current state to start from.
XMRN mid mid VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMRP mid mid VDD VDD sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Mirror into the diode
* Same size as the replica PMOS, so about the replica current reaches vbias
XMMP vbias mid VDD VDD sg13_lv_pmos w=0.15u l=0.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Diode
* 100 units of the bank's 0.3/1 um source at the same current density, so one
* bank unit carries one hundredth of the mirrored current
XMD vbias vbias VSS VSS sg13_lv_nmos w=30u l=1u ng=100 as=5.79p ad=5.7p ps=69.2u pd=68u

* Reset boost
* While rst_n is low a mirror branch and a diode, both four times the main
* ones, are added. The current density and so vbias stay the same, but the
* bank's 1.5 pF of gate charges five times faster, and nothing moves at release.
XMBS boost_src rst_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBP vbias mid boost_src VDD sg13_lv_pmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBD vbias vbias boost_tail VSS sg13_lv_nmos w=120u l=1u ng=400 as=22.89p ad=22.8p ps=273.2u pd=272u
XMBN boost_tail rst VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* Reset inverter
XMIN rst rst_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP rst rst_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends orcite_bias
