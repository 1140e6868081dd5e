* Orcite core
.subckt orcite_core VDD VSS pre_n foot vbias vcasc trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6 trim_a7
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7 out_a out_b

* Cross-coupled pair
* 1 x 0.3 um NMOS: the offset-to-noise ratio is set by the kit and hardly
* moves with size, so the pair is kept small to keep the bank LSB in reach.
XMNA out_a out_b tail VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB out_b out_a tail VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1.4 um PMOS: the drawn core puts 12.9 fF of wiring on each node, so the PMOS
* carries the regeneration at ss_cold, where the balanced point's time constant is
* 0.38 ns against 0.62 ns with 0.5 um, and the bank LSB falls to 0.15 sigma_n
XMPA out_a out_b VDD VDD sg13_lv_pmos w=1.4u l=0.3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMPB out_b out_a VDD VDD sg13_lv_pmos w=1.4u l=0.3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* Precharge
* Minimum length: 0.3 um pulls 15 fF to VDD in well under a nanosecond
XMRA out_a pre_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRB out_b pre_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Footer
* Two fingers of 1 um: its drop stays small against the pair's overdrive
XMF tail foot VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* Dummy units
* Each bank column holds nineteen more 0.4 x 8 um fingers on the shared vbias
* gate sheets, with drain and source at VSS: a two-finger row at each end, and
* the outer finger of each of the fifteen centre rows, whose inner finger holds
* a unit of bits 0 to 3. Source is the fingers' own outer contacts, drain their
* middle contacts, of which a centre row's dummy has half.
XMDU VSS vbias VSS VSS sg13_lv_nmos w=15.2u l=8u ng=38 as=5.168p ad=2.888p ps=56.24u pd=29.64u

* Trim banks
XTA VDD VSS out_a vbias vcasc trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6 trim_a7 orcite_trim
XTB VDD VSS out_b vbias vcasc trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7 orcite_trim

.ends orcite_core
