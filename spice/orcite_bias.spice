* Orcite trim bias
.subckt orcite_bias VDD VSS rst_n vbias vcasc

* Two MOS-resistor currents, summed
* The unit current must follow the pair's conductance at the balanced point
* times its noise, which moves 6 times over the corners and supply. A current
* set by a long triode NMOS and one set by a poly resistor, each under a PMOS
* and an NMOS diode, bend differently with mobility and thresholds, and a
* mix of their mirrors, five fingers and two, tracks within about 3% at every
* corner and crossing. The triode device is kept at 40 um: at 320 um its gate
* current at ff_hot was three times its channel current.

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
* An enabled source whose core node resolves low gives its channel charge to
* vbias, and takes it back in the next precharge. Part of it first flows
* into the disabled sources' gate-to-drain capacitance through their channel
* resistance, which takes about 10 ns at ff_hot, so the return is incomplete
* at the next release and vbias remembers the last bit. The remainder falls
* with the square of the fast capacitance: eight 70 x 70 um MIM capacitors
* (about 53 pF at bcs) bring the memory across the major carry at ff_hot from
* 0.43 to 0.07 sigma_n. Placed over the bank and the bias in the layout.
XCB1 vbias VSS cap_cmim w=70u l=70u
XCB2 vbias VSS cap_cmim w=70u l=70u
XCB3 vbias VSS cap_cmim w=70u l=70u
XCB4 vbias VSS cap_cmim w=70u l=70u
XCB5 vbias VSS cap_cmim w=70u l=70u
XCB6 vbias VSS cap_cmim w=70u l=70u
XCB7 vbias VSS cap_cmim w=70u l=70u
XCB8 vbias VSS cap_cmim w=70u l=70u

* Cascode bias, vcasc = vx + Vgs of a bank cascode
* vx is 0.13 of the supply from a ratio of like resistors, plus the replica's
* current in their parallel resistance. It centres the bank's source drains
* between their own saturation and that of the bit-0 cascode at the core's
* balanced level. Both are unbent, because the kit adds a fixed resistance for
* each bend.
XRT VDD vx VSS rhigh w=0.5u l=300u b=0
XRB vx VSS VSS rhigh w=0.5u l=45u b=0
XMPA cascode_ref top_a VDD VDD sg13_lv_pmos w=0.3u l=8u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XMR cascode_ref cascode_ref vx VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMLP follower_gate follower_gate cascode_ref cascode_ref sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN follower_gate bottom_a VSS VSS sg13_lv_nmos w=0.3u l=1u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u

* PMOS follower, vcasc = cascode_ref
* A falling core node pulls the enabled cascode gates and vcasc down, and the
* pull-up restores them far more slowly than the follower sinks, so vcasc
* remembers the last bit. The 1.3 pF gate capacitor keeps that below 0.02
* sigma_n; at half the size the memory at tt rose to 0.12.
XMPO vcasc top_a VDD VDD sg13_lv_pmos w=0.6u l=8u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XMFO VSS follower_gate vcasc vcasc sg13_lv_pmos w=3u l=1u ng=10 as=0.597p ad=0.57p ps=8.28u pd=6.8u
XMCV VSS vcasc VSS VSS sg13_lv_nmos w=16u l=10u ng=2 as=5.44p ad=3.04p ps=22.72u pd=16.38u

* Reset phases
* rst falls after rst_n rises, run rises after rst falls and rst_late falls
* last. Every switch that conducts in reset opens on rst_n or rst, and every
* pull to a rail that holds a node in normal operation closes on run or
* rst_late, so no path shorts a bias node while rst_n rises.
XMIN rst rst_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP rst rst_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRUN run rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRUP run rst VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRLN rst_late run VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRLP rst_late run VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Helper triode gates, slow to fall
* The helper triodes carry about 3 pF of channel. Their gates must fall only
* after XHAW has parted the helper from top_a, or the channel charge drives
* top_a below ground, so the pull-down is a weak 4 um long device.
XTIN triode_on rst_n VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTIP triode_on rst_n VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* Branch helpers
* While rst_n is low each branch runs with a copy at eight times its current
* and its own density, so the mirror gates settle in about 40 ns at ss_cold
* and sit at their final levels. Switches sit where their drop does not
* enter a density: in the helper PMOS diode's drain, in the gate path of the
* triode helper and at the resistor helper's foot. Each helper's lower diode
* has its own node, tied to the branch's through XHAJ (XHBJ) while rst_n is
* low and shorted to VSS afterwards. Gates held at VSS do not stop these
* devices at ff_hot, where the branch diodes sit at 0.1 V, so every off
* helper is stacked or parted at both ends.
XHAP help_drain_a help_gate_a VDD VDD sg13_lv_pmos w=4.8u l=8u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XHAG help_drain_a rst top_a VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XHAI help_gate_a rst top_a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHAK help_gate_a rst_n top_a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHAU help_gate_a rst_late VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHAW top_a rst help_top_a VSS sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XHAM help_top_a rst_late VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHAT help_top_a triode_on help_bottom_a VSS sg13_lv_nmos w=4.8u l=40u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
* Lower diode for the eight helper units and the six of XBT
XHAN help_bottom_a help_bottom_a VSS VSS sg13_lv_nmos w=33.6u l=1u ng=224 as=6.429p ad=6.384p ps=119.6u pd=118.7u
XHAC help_bottom_a run VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHAJ bottom_a rst help_bottom_a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Charge dummy: returns the charge that the falling gates of XHAW, XHAG and
* XHAI take from top_a at release, which otherwise dipped top_a by 25 mV
XHAD top_a rst_n top_a VSS sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XHBP help_drain_b help_gate_b VDD VDD sg13_lv_pmos w=2.4u l=4u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XHBG help_drain_b rst top_b VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XHBI help_gate_b rst top_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHBK help_gate_b rst_n top_b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XHBU help_gate_b rst_late VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHBR top_b help_mid_b VSS rppd w=0.5u l=500u b=0
XHBW help_mid_b rst help_low_b VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XHBV help_low_b rst help_bottom_b VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XHBN help_bottom_b help_bottom_b VSS VSS sg13_lv_nmos w=9.6u l=2u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
XHBC help_bottom_b run VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHBJ bottom_b rst help_bottom_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Charge dummy: the helper resistor draws its own capacitance's charge from
* top_b for about 10 ns after its foot opens
XHBD top_b rst_n top_b VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u

* Boost branch
* Six triode units with their own PMOS diode: boost_top is top_a's level, made
* without loading top_a, for the PMOS devices of the cascode chain copy
XBPD boost_top boost_top VDD VDD sg13_lv_pmos w=3.6u l=8u ng=24 as=0.729p ad=0.684p ps=13.62u pd=12.72u
XBT boost_top triode_on boost_mid VSS sg13_lv_nmos w=3.6u l=40u ng=24 as=0.729p ad=0.684p ps=13.62u pd=12.72u
XBW boost_mid rst help_bottom_a VSS sg13_lv_nmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
XBPU boost_top rst_late VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Reset current
* About 10 uA at ss_cold and 20 uA at ff_hot; only ratios of it matter
XQS quick_top rst_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XQR quick_top quick VSS rppd w=0.5u l=100u b=0
XQD quick quick VSS VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XQO quick rst_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XQN quick_p quick VSS VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
XQP quick_p quick_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* Replica reference
* A copy of XMA, XMB, XMD, XMC and XMS whose loop drives the small node
* replica instead of vbias, so it settles with the branches. All 47 units sit
* under cascodes from vcasc, because the unit's current rises 4% for each
* 0.1 V of drain voltage; XMS's lower drain in the main loop moves the final
* vbias by at most 0.2%.
XRA replica_feed top_a VDD VDD sg13_lv_pmos w=0.75u l=8u ng=5 as=0.165p ad=0.165p ps=3.1u pd=3.1u
XRM replica_feed top_b VDD VDD sg13_lv_pmos w=0.3u l=4u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XRS replica_feed rst replica_drain VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XRD replica_refs replica VSS VSS sg13_lv_nmos w=16u l=8u ng=40 as=3.16p ad=3.04p ps=32.6u pd=31.2u
XRC replica_drain vcasc replica_refs VSS sg13_lv_nmos w=0.75u l=0.5u ng=5 as=0.165p ad=0.165p ps=3.1u pd=3.1u
XRE replica_refe replica VSS VSS sg13_lv_nmos w=2.8u l=8u ng=7 as=0.592p ad=0.592p ps=6.16u pd=6.16u
XRF replica_drain vcasc replica_refe VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Loop compensation
* The capacitor returns to VDD so that replica_drain starts high with the
* supply ramp and is pulled down by the comparator, which can sink far more
* than the 0.3 uA that the mirror can source at ss_cold. The series resistor
* lets the drain swing without moving the capacitor's charge; at 100 um the
* loop oscillated at tt and at ss with 1.32 V.
XRZ replica_drain replica_zero VSS rppd w=0.5u l=50u b=0
XRK replica_zero VDD cap_cmim w=12u l=12u

* Level shift to the follower gates
XLP VSS replica_drain lift lift sg13_lv_pmos w=32u l=0.13u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
XLB lift quick_p VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XLO lift rst_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* Matched followers
* XFB is 24 times XFA with 24 times its sink, so vbias follows replica with
* about 110 uA at ss_cold; its gate and its sink turn off on the same rst_n
* edge, through XLO and XQO, so that neither leaves charge on vbias. Short
* fingers keep their leakage into vbias at ff_hot below 1 nA.
XFS follow_top rst_n VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
XFA follow_top lift replica VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XSA replica quick sink_a VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XSAS sink_a rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFB follow_top lift vbias VSS sg13_lv_nmos w=57.6u l=0.13u ng=192 as=11.03p ad=10.94p ps=131.8u pd=130.6u
XSV vbias quick sink_b VSS sg13_lv_nmos w=24u l=1u ng=48 as=4.71p ad=4.56p ps=43.84u pd=42.24u
XSVS sink_b rst VSS VSS sg13_lv_nmos w=12u l=0.13u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u

* Cascode chain copy
* Six times the divider, the replica cascode, the level shift, the follower
* and its pull-up, each at the main chain's density, so the copy drives vcasc
* to the same level. The divider is six repeated pairs: resistors widened
* six times missed the ratio by up to 6 mV at ff_hot.
XCS copy_top rst_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XCT1 copy_top copy_vx VSS rhigh w=0.5u l=300u b=0
XCK1 copy_vx VSS VSS rhigh w=0.5u l=45u b=0
XCT2 copy_top copy_vx VSS rhigh w=0.5u l=300u b=0
XCK2 copy_vx VSS VSS rhigh w=0.5u l=45u b=0
XCT3 copy_top copy_vx VSS rhigh w=0.5u l=300u b=0
XCK3 copy_vx VSS VSS rhigh w=0.5u l=45u b=0
XCT4 copy_top copy_vx VSS rhigh w=0.5u l=300u b=0
XCK4 copy_vx VSS VSS rhigh w=0.5u l=45u b=0
XCT5 copy_top copy_vx VSS rhigh w=0.5u l=300u b=0
XCK5 copy_vx VSS VSS rhigh w=0.5u l=45u b=0
XCT6 copy_top copy_vx VSS rhigh w=0.5u l=300u b=0
XCK6 copy_vx VSS VSS rhigh w=0.5u l=45u b=0
XCPA copy_ref boost_top VDD VDD sg13_lv_pmos w=1.8u l=8u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u
XCR copy_ref copy_ref copy_vx VSS sg13_lv_nmos w=0.9u l=0.5u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u
XCLP copy_gate copy_gate copy_ref copy_ref sg13_lv_pmos w=1.8u l=1u ng=6 as=0.432p ad=0.342p ps=5.28u pd=4.08u
XCLN copy_gate copy_bias VSS VSS sg13_lv_nmos w=1.8u l=1u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u
XCLG copy_bias rst bottom_a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCLD copy_bias run VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCPS copy_pull rst_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XCPO vcasc boost_top copy_pull VDD sg13_lv_pmos w=3.6u l=8u ng=24 as=0.729p ad=0.684p ps=13.62u pd=12.72u
XCFO copy_sink copy_gate vcasc vcasc sg13_lv_pmos w=18u l=1u ng=60 as=3.51p ad=3.42p ps=42u pd=40.8u
XCFS copy_sink rst VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* vcasc precharge
* Coupled to the supply ramp while rst_n is low, so vcasc starts above its
* level and the followers, which sink far harder than their pull-ups source,
* bring it down
XCU VDD casc_up cap_cmim w=30u l=30u
XCUN casc_up rst vcasc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCUP casc_up rst_n vcasc VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends orcite_bias
