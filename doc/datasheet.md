# Orcite datasheet

Orcite delivers one raw random bit per cycle of a 50 MHz clock from a precharged cross-coupled
sg13_lv pair on IHP SG13G2. It runs from 1.0 to 1.32 V and from -40 to 105 C. After reset it
calibrates itself in about 110 cycles and then holds its trim code. The bits are raw: you must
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
and releases reset at 500 ns, so it uses exactly this minimum. In the nominal runs vbias and vcasc
are within 1% of their final values at the release at every PVT point; with device mismatch vbias
keeps moving by a few millivolts for microseconds after the release, which leaves the calibrated
code off the balance in some samples (see Characteristics).

## Characteristics

The figures come from the run that the README names (schematic netlists, noise injected
from `.noise` at the balanced point, so noise and ones-fraction figures are estimates). Ranges cover
the nominal run and the 20 mismatch samples at each corner.

| Characteristic | tt (1.2 V, 27 C) | ss_cold (1.0 V, -40 C) | ff_hot (1.32 V, 105 C) |
|---|---|---|---|
| Calibration, cycles from reset release | 107 to 116 | 107 to 125 | 107 to 125 |
| Worst resolve time over 100 bits, release to 10% of the rails (ns) | 0.95 to 1.28 | 1.9 to 3.1 | 0.80 to 1.02 |
| Supply power of the analog blocks after calibration (uW) | 9.2 to 10.6 | 3.8 to 4.5 | 16.3 to 18.5 |
| Core noise sigma_n (mV, estimate, nominal) | 0.94 | 0.87 | 1.09 |
| Trim LSB / sigma_n | 0.172 to 0.189 | 0.151 to 0.193 | 0.175 to 0.186 |
| Imbalance left at the held code (sigma_n) | 0.006 to 0.68 | 0.006 to 1.85 | 0.006 to 0.38 |
| Flip shift after a 1 and after a 0, trim bench (sigma_n) | 0.010 to 0.034 | 0.004 to 0.211 | 0.039 to 0.085 |

The imbalance after calibration exceeds the specification's 0.4 sigma_n in some mismatch samples
at tt and ss_cold, because the bias drifts after reset and, at ss_cold, for a second cause not found
yet. The flip shift exceeds the project's 0.2 sigma_n in one sample at ss_cold. `signoff/pending` lists this and every
other open item. The power figure does not include the calibration logic.
