* Orcite trim bias
.subckt orcite_bias VDD VSS rst_n vbias vcasc

* Two resistor-defined currents, summed
* The pair's transconductance at the balanced point grows with the supply
* above its two thresholds, not with its current, so the trim current is
* made from supply-minus-threshold drops over resistors instead of from a
* replica current. Every branch conducts from the first millivolts of the
* supply ramp, so there is no zero-current state and no start-up path.

* Stack branch, (VDD - Vsg - Vgs) / R1
XMP1 top top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1 top bottom VSS rppd w=0.5u l=74.6u b=9
XMN1 bottom bottom VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Single-diode branch, (VDD - Vsg) / R2
XMP3 upper upper VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XR2 upper VSS VSS rppd w=0.5u l=55.8u b=9

* Mirror gate decoupling
XMCT VDD top VDD VDD sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Output mirrors
XMP2 drain top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 drain upper VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Reference unit
* Eighty fingers of the bank's 0.15 x 16 um source. Its drain is held a gate
* drop above vbias so that it stays in saturation at every corner.
XMD drain vbias VSS VSS sg13_lv_nmos w=12u l=16u ng=80 as=2.337p ad=2.28p ps=43.6u pd=42.4u

* Level shift
XMF drain drain vbias VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS vbias bottom VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Cascode bias, vcasc = vx + Vgs of a bank cascode
* vx is 0.18 of the supply from a ratio of like resistors, inside the window
* between the sources' saturation and the core's balanced level at every corner.
* Both are unbent, because the kit adds a fixed resistance for each bend.
XRT VDD vx VSS rhigh w=0.5u l=300u b=0
XRB vx VSS VSS rhigh w=0.5u l=66u b=0
* Replica cascode at the density of bits 3 to 7, about eight units
XMR vcasc vcasc vx VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* A tenth of the stack branch
XMPR vcasc top VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Reset boost
* While rst_n is low more units and more cascode current are added, so the bank
* gate charges several times faster; the unit current density stays close.
XMBS drain release boost_output VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBP1 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP2 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP3 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN boost_tail rst VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMBD drain vbias boost_tail VSS sg13_lv_nmos w=36u l=16u ng=240 as=6.897p ad=6.84p ps=129u pd=127.2u
XMBC vcasc release cascode_boost VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBR cascode_boost top VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset inverters
XMIN rst rst_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP rst rst_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN2 release rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP2 release rst VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends orcite_bias
