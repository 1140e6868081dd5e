* Orcite trim bias
.subckt orcite_bias VDD VSS rst_n vbias

* Two resistor-defined currents, summed
* The pair's transconductance at the balanced point grows with the supply
* above its two thresholds, not with its current, so the trim current is
* made from supply-minus-threshold drops over resistors instead of from a
* replica current. Every branch conducts from the first millivolts of the
* supply ramp, so there is no zero-current state and no start-up path.

* Stack branch, (VDD - Vsg - Vgs) / R1
* Long PMOS diode: tracks the pair's PMOS threshold at low current density
XMP1 top top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* About 400 kOhm of rppd in ten runs, about 1 uA at the typical corner
XR1 top bottom VSS rppd w=0.5u l=74.6u b=9
* NMOS diode: tracks the pair's NMOS threshold
XMN1 bottom bottom VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Single-diode branch, (VDD - Vsg) / R2
* Narrow and very long: the diode runs in strong inversion, above its
* zero-temperature-coefficient point, so its drop grows with temperature.
* This branch rises less than the stack branch from the cold slow corner to
* the hot fast one and evens out the step between them.
XMP3 upper upper VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* About 300 kOhm of rppd in ten runs, about 0.3 uA at the typical corner
XR2 upper VSS VSS rppd w=0.5u l=55.8u b=9

* Mirror gate decoupling
* PMOS gate capacitor, about 0.15 pF, holds the mirror gate when the boost stops
XMCT VDD top VDD VDD sg13_lv_pmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Output mirrors
* One to one copies of the two PMOS diodes
XMP2 drain top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 drain upper VDD VDD sg13_lv_pmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Reference unit
* Fifty units of the bank's 0.3/1 um source. Its drain is held a gate drop
* above vbias, near the bank's own drain voltage: a plain diode sits below
* 0.1 V at the fast hot corner, out of saturation, and the bank then carries
* up to twice the intended current.
XMD drain vbias VSS VSS sg13_lv_nmos w=15u l=1u ng=50 as=2.94p ad=2.85p ps=35.2u pd=34u

* Level shift
* Long and narrow: a drop of about 0.35 V at a quarter microamp
XMF drain drain vbias VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Quarter copy of the NMOS diode, the current through the level shift
XMS vbias bottom VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset boost
* While rst_n is low three more copies of the stack output and 136 more
* units are added. That keeps the unit current density within a few
* percent, so vbias barely moves at release, while the bank's 1.5 pF of gate
* charges about four times faster. The output copies are switched at the
* drain so that their gates, shared with the mirror, are not kicked at
* release; the single-diode output is not copied at all, as its gate node
* is slow to recover from such a kick.
XMBS drain release boost_output VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBP1 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP2 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP3 boost_output top VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN boost_tail rst VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMBD drain vbias boost_tail VSS sg13_lv_nmos w=40.8u l=1u ng=136 as=7.834p ad=7.752p ps=93.64u pd=92.48u

* Reset inverter
XMIN rst rst_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP rst rst_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Second inverter
* The added outputs stop only after the added units
XMIN2 release rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP2 release rst VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends orcite_bias
