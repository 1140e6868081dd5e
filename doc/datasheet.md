# Orcite datasheet

Orcite delivers one raw random bit per cycle of a 50 MHz clock from a precharged cross-coupled
sg13_lv pair on IHP SG13G2. It runs from 1.0 to 1.32 V and from -40 to 105 C. After reset it
calibrates itself in about 110 to 120 cycles and then holds its trim code. The bits are raw: you must
post-process them (for example with a von Neumann corrector) before you use them as nonces.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.0 to 1.32 V |
| clk | in | 1 | 50 MHz clock, high half = precharge, release at the falling edge |
| rst_n | in | 1 | Asynchronous reset, active low; calibration starts at its release |
| rnd | out | 1 | Raw bit, registered on the rising clk edge, in every mode |
| cal_done | out | 1 | Calibration finished and holding |
| cal_fail | out | 1 | The code sat at a rail for 8 pushes outward; the offset exceeds the trim |
| cal_code | out | 9 | {side, magnitude}: the search code, and the converged code once cal_done is set |
| ovr_en | in | 1 | Tester override: the trim follows ovr_code and calibration is frozen |
| ovr_code | in | 9 | {side, magnitude} forced while ovr_en is high |

Side 0 selects bank A, which pulls `out_a` down harder, and side 1 selects bank B. A `rnd` of 1 means
that `out_a` resolved high.

## Operation

At each rising edge of clk, `rnd` samples the bit resolved in the previous cycle, and the core is
precharged. During the high half the calibration computes the next code from `rnd`, and the trim
latches pass it. At the falling edge the latches close, precharge ends, and the footer releases the
pair. The bit resolves within a few nanoseconds, and the output latch holds it until the next
release.

After reset the code starts at 0 with a step of 128. Each cycle moves the code toward the side
opposite the bit and halves the step at each change of direction. Once the step is 1, the next
change of direction opens a window of 96 cycles, whose codes are averaged, rounded half away from
zero, and held. The first bit after `ovr_en` falls is discarded.

## Reset

Hold `rst_n` low for at least 400 ns after VDD has reached its final value. The trim bias is
precharged through a replica of its reference during reset. The top testbench ramps VDD in 100 ns
and releases reset at 500 ns, so it uses exactly this minimum. vcasc does not hold its level while
the calibration changes the code: every bit that turns on charges its cascode gate from vcasc,
whose pull-up is weak, so vcasc sits low through the calibration and settles only 1.8 to 2.9 us
after power-up, once the code is held (top bench in the run that the README names). The calibration at ss_cold therefore sees another bank than
the held code.

## Layout

orcite_core is drawn in 59.5 x 86.0 um with its ports labelled on metal: VDD, pre_n, foot, out_a and
out_b at the pair, vbias at the upper end of the left column, vcasc on the drivers' rail between the
columns, VSS on the left substrate tie, and trim_a0 to trim_a7 on Metal4 at the bottom edge, left of
the axis, with the bank B bits at the mirrored places on the right. Each bank's trim inverters and
cascode gate drivers sit below its cascodes, each gate line on a lane of its own. It passes the kit's
DRC and LVS. The other blocks are schematics with estimated wire loads between them.

![orcite_core layout](orcite_core_layout.png)

## Characteristics

The figures come from the run that the README names: the extracted core with the other blocks as
schematics, noise injected from `.noise` at the balanced point, so noise and ones-fraction figures
are estimates. Ranges cover the nominal run and the 20 mismatch samples at each corner.

The drawn core does not meet the specification yet. vcasc sags while the calibration changes the
code, so calibration at ss_cold ends more than 1 sigma_n from the balance in about half of the
samples, and the trim's range is too narrow for the spread of the flip codes at ss_cold. At tt the
calibration holds the balance in the nominal run and over eight noise sequences, but not in every
mismatch sample. In the runs below every bit resolved within 5.7 ns at ss_cold, and with the code held
at the five codes nearest the balance one bit in 10^4 would take 5.47 ns. Do not use this revision for
random bits.

| Characteristic | tt (1.2 V, 27 C) | ss_cold (1.0 V, -40 C) | ff_hot (1.32 V, 105 C) |
|---|---|---|---|
| Calibration, cycles from reset release | 108 to 116 | 106 to 117 | 107 to 118 |
| Calibrated code, nominal run | 17 | 35 | 16 |
| Ones fraction after calibration, 100 bits | 0.12 to 0.76 | 0.05 to 0.83 | 0.32 to 0.79 |
| Worst resolve time over 100 bits, release to 10% of the rails (ns) | 1.27 to 1.96 | 3.05 to 5.68 | 0.99 to 1.35 |
| Resolve time that one bit in 10^4 exceeds, code held at the five codes nearest the balance (ns) | | 5.47 (nominal) | |
| Supply power of the analog blocks after calibration (uW) | 11.7 to 15.6 | 5.3 to 7.5 | 20.3 to 25.6 |
| Core noise sigma_n (mV, estimate, nominal) | 0.61 | 0.55 | 0.71 |
| Imbalance left at the held code (sigma_n) | 0.02 to 1.5 | 0.23 to 6.3 | 0.018 to 0.76 |
| Trim LSB / sigma_n | 0.155 to 0.171 | 0.139 to 0.174 | 0.160 to 0.174 |
| Flip shift after a 1 and after a 0, trim bench (sigma_n) | 0.002 to 0.029 | 0.010 to 0.152 | 0.029 to 0.077 |
| Flip shift when the code changed in the decision's precharge (sigma_n) | -0.038 to 0.032 | -0.29 to 0.085 | -0.034 to 0.155 |
| Wiring capacitance on out_a, extracted (fF) | 12.9 | 12.9 | 12.9 |

At ss_cold sample 1 the calibration held code 255, at the rail, with a ones fraction of 0.19; its
noiseless flip lies at +238 (trim bench). At tt eight noise sequences of the nominal run hold codes 16 to 19 about
a noiseless flip of 17.33, with ones fractions of 0.33 to 0.62. Every row that the specification names and this revision misses stands in
`signoff/pending` with its worst figure. The power figure does not include the calibration logic.
