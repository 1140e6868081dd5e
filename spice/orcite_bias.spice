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
* Eighty fingers of the bank's 0.4 x 8 um source. Its drain is held a gate
* drop above vbias so that it stays in saturation at every corner.
XMD drain vbias VSS VSS sg13_lv_nmos w=32u l=8u ng=80 as=6.2p ad=6.08p ps=63.8u pd=62.4u

* vbias hold capacitor
* A core node that resolves low pulls the enabled sources' drains down, and they
* give charge to vbias until they recover in the next precharge. Four 40 x 40 um
* MIM capacitors, above the bank in the layout, keep that kick near 1 mV at full
* code, and with the reference's output conductance the bias then carries no
* measurable trace of the last bit into the next decision.
XCB1 vbias VSS cap_cmim w=40u l=40u
XCB2 vbias VSS cap_cmim w=40u l=40u
XCB3 vbias VSS cap_cmim w=40u l=40u
XCB4 vbias VSS cap_cmim w=40u l=40u

* Level shift
XMF drain drain vbias VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS vbias bottom VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Cascode bias, vcasc = vx + Vgs of a bank cascode
* vx is 0.19 of the supply from a ratio of like resistors, inside the window
* between the sources' saturation and the core's balanced level at every corner.
* Both are unbent, because the kit adds a fixed resistance for each bend.
XRT VDD vx VSS rhigh w=0.5u l=300u b=0
XRB vx VSS VSS rhigh w=0.5u l=70u b=0
* Replica cascode finger at the density of bits 3 to 7, about eight units,
* fed a fifth of the stack branch less the PMOS replica's sink below
XMPA cascode_ref top VDD VDD sg13_lv_pmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMR cascode_ref cascode_ref vx VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Level shift down by the Vsg of the output follower's replica
XMLP cascode_ref follower_gate follower_gate cascode_ref sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN follower_gate bottom VSS VSS sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* PMOS follower, vcasc = cascode_ref
* A code change charges up to 8 fF of cascode gates from vcasc. The follower
* sinks ten times its replica's current, so all of that current is there to
* charge them, and a 2 pF gate capacitor holds vcasc within a few millivolts.
XMPO vcasc top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFO VSS follower_gate vcasc vcasc sg13_lv_pmos w=3u l=1u ng=10 as=0.597p ad=0.57p ps=8.28u pd=6.8u
XMCV VSS vcasc VSS VSS sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=3.04p ps=22.72u pd=16.38u

* Reset boost
* While rst_n is low more units and more cascode current are added, so the bank
* gate charges several times faster; the unit current density stays close.
XMBS drain release boost_output VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBP1 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP2 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP3 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN boost_tail rst VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMBD drain vbias boost_tail VSS sg13_lv_nmos w=96u l=8u ng=240 as=18.36p ad=18.24p ps=188.6u pd=187.2u

* Reset inverters
XMIN rst rst_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP rst rst_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN2 release rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP2 release rst VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends orcite_bias
