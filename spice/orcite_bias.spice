* Orcite trim bias
.subckt orcite_bias VDD VSS rst_n vbias vcasc

* Two MOS-resistor currents, summed
* The unit current must follow the pair's conductance at the balanced point
* times its noise, which moves 6 times over the corners and supply. A current
* set by a long triode NMOS and one set by a poly resistor, each under a PMOS
* and an NMOS diode, bend differently with mobility and thresholds, and a
* mix of their mirrors, five fingers and two, tracks within about 3% at every
* corner and crossing. The triode device is kept at 40 um: at 320 um its gate
* current at ff_hot was three times its channel current. Both branches conduct
* from the first millivolts of the supply ramp, so there is no start-up path.

* Triode branch
XPA top_a top_a VDD VDD sg13_lv_pmos w=0.6u l=8u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XTA top_a VDD bottom_a VSS sg13_lv_nmos w=0.6u l=40u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XNA bottom_a bottom_a VSS VSS sg13_lv_nmos w=2.4u l=1u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u

* Resistor branch
* A fifth of the sum, so the poly spread of about 10% moves the unit by 2%
XPB top_b top_b VDD VDD sg13_lv_pmos w=0.3u l=4u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XSB top_b bottom_b VSS rppd w=0.5u l=4000u b=0
XNB bottom_b bottom_b VSS VSS sg13_lv_nmos w=1.2u l=2u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u

* Output mirrors
* The mirror ratios set the overall scale; change both by one factor
XMA drain top_a VDD VDD sg13_lv_pmos w=0.75u l=8u ng=5 as=0.165p ad=0.165p ps=3.1u pd=3.1u
XMB drain top_b VDD VDD sg13_lv_pmos w=0.3u l=4u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u

* Reference unit
* Forty fingers of the bank's 0.4 x 8 um source under a cascode of five
* 0.15 x 0.5 um fingers from vcasc, the density of bits 4 to 7, so its drain
* sits at the bank's source level and it copies the bank's output conductance.
* Its drain is held a gate drop above vbias by XMF, which carries the seven
* units of XMS, so every corner keeps the cascode out of triode.
XMD refs vbias VSS VSS sg13_lv_nmos w=16u l=8u ng=40 as=3.16p ad=3.04p ps=32.6u pd=31.2u
XMC drain vcasc refs VSS sg13_lv_nmos w=0.75u l=0.5u ng=5 as=0.165p ad=0.165p ps=3.1u pd=3.1u
XMF drain drain vbias VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS vbias vbias VSS VSS sg13_lv_nmos w=2.8u l=8u ng=7 as=0.592p ad=0.592p ps=6.16u pd=6.16u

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

* Cascode bias, vcasc = vx + Vgs of a bank cascode
* vx is 0.13 of the supply from a ratio of like resistors, plus the replica's
* current in their parallel resistance. It centres the bank's source drains
* between their own saturation and that of the bit-0 cascode at the core's
* balanced level. Both are unbent, because the kit adds a fixed resistance for
* each bend.
XRT VDD vx VSS rhigh w=0.5u l=300u b=0
XRB vx VSS VSS rhigh w=0.5u l=45u b=0
* Replica cascode finger at about ten units, half the triode branch less the
* level shift's sink
XMPA cascode_ref top_a VDD VDD sg13_lv_pmos w=0.3u l=8u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XMR cascode_ref cascode_ref vx VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Level shift down by the Vsg of the output follower's replica
XMLP follower_gate follower_gate cascode_ref cascode_ref sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN follower_gate bottom_a VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u

* PMOS follower, vcasc = cascode_ref
* A code change charges up to 8 fF of cascode gates from vcasc. The follower
* sinks eight times its replica's current, so all of that current is there to
* charge them, and a 2 pF gate capacitor holds vcasc within a few millivolts.
XMPO vcasc top_a VDD VDD sg13_lv_pmos w=0.6u l=8u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XMFO VSS follower_gate vcasc vcasc sg13_lv_pmos w=3u l=1u ng=10 as=0.597p ad=0.57p ps=8.28u pd=6.8u
XMCV VSS vcasc VSS VSS sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=3.04p ps=22.72u pd=16.38u

* Reset inverter
XMIN rst rst_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP rst rst_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Reset boost
* Every boost path copies a normal one at the same current density, so each
* node sits at its final level while rst_n is low and does not move when the
* boost turns off. Each switch sits where it drops no more than a millivolt.

* Branch helpers, eight times each branch with its own lower half
* They charge the mirror gates eight times faster; the switches at the
* lower half keep the helper's resistor off top_a and top_b after release.
XHAS help_a rst_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XHAP top_a top_a help_a VDD sg13_lv_pmos w=4.8u l=8u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XHAW top_a rst help_top_a VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XHAT help_top_a VDD help_bottom_a VSS sg13_lv_nmos w=4.8u l=40u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XHAN help_bottom_a help_bottom_a VSS VSS sg13_lv_nmos w=19.2u l=1u ng=128 as=3.693p ad=3.648p ps=68.74u pd=67.84u
XHAC help_bottom_a rst_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHBS help_b rst_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XHBP top_b top_b help_b VDD sg13_lv_pmos w=2.4u l=4u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XHBW top_b rst help_top_b VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XHBR help_top_b help_bottom_b VSS rppd w=0.5u l=500u b=0
XHBN help_bottom_b help_bottom_b VSS VSS sg13_lv_nmos w=9.6u l=2u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
XHBC help_bottom_b rst_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* vbias follower
* XBG is seventeen XMF fingers on the same gate and source, and XBT is 126
* units beside the seven of XMS, so XMF keeps its seven units and the
* reference its density. The follower lends the loop the strength of the follower's
* current without moving the balance.
XBU follow rst_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XBG follow drain vbias VSS sg13_lv_nmos w=2.55u l=2u ng=17 as=0.507p ad=0.507p ps=9.46u pd=9.46u
XBT vbias vbias sink_tail VSS sg13_lv_nmos w=50.4u l=8u ng=126 as=9.696p ad=9.576p ps=99.68u pd=98.28u
XBTS sink_tail rst VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* vcasc follower, eight times XMPO and XMFO
* The pull-up is taken from the helper, so no boost device loads top_a
XBNT boost_top help_bottom_a VSS VSS sg13_lv_nmos w=2.4u l=1u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XBPD boost_top boost_top VDD VDD sg13_lv_pmos w=0.6u l=8u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XBPC boost_top rst VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBPW boost_source rst_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XBPO vcasc boost_top boost_source VDD sg13_lv_pmos w=4.8u l=8u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XBFO fo_tail follower_gate vcasc vcasc sg13_lv_pmos w=24u l=1u ng=80 as=4.65p ad=4.56p ps=55.6u pd=54.4u
XBFS fo_tail rst VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
.ends orcite_bias
