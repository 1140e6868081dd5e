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
precharged during reset. The top testbench ramps VDD in 100 ns and releases reset at 500 ns, so it
uses exactly this minimum. The bias still moves by a few millivolts in the first cycles after release at ff_hot
(`vbias_settle_ns` in the table below).

## Characteristics

CHARACTERISTICS
