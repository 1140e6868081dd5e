Orcite calibration cosimulation smoke test

* Run from build/rtl so the harness finds its .vvp and writes harness.log there
.model harness d_cosim simulation="ivlng" sim_args=["orcite_top_harness.vvp"]

* Keep in_low equal to in_high: a gap makes the bridge pass through unknown,
* and Verilog counts 0-x-1 as two rising edges.
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p

.options seed=7

* Clock and reset
vclk clk 0 pulse(0 1.2 0 100p 100p 9.9n 20n)
vrst rst 0 pwl(0 0 45n 0 45.1n 1.2)

* Digital side
adigital [clk rst bit] [clk_d rst_d bit_d] to_digital
acal [clk_d rst_d bit_d]
+ [ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 finished_d]
+ harness
aanalog [ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 finished_d]
+ [va7 va6 va5 va4 va3 va2 va1 va0 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 finished] to_analog

* Behavioural comparator on the trim code
bcode code 0 v = (128*v(va7) + 64*v(va6) + 32*v(va5) + 16*v(va4) + 8*v(va3) + 4*v(va2)
+ + 2*v(va1) + v(va0) - 128*v(vb7) - 64*v(vb6) - 32*v(vb5) - 16*v(vb4) - 8*v(vb3)
+ - 4*v(vb2) - 2*v(vb1) - v(vb0)) / 1.2
vdither dither 0 dc 0 trrandom(2 20n 0 0.2 0)
bbit bit 0 v = (v(code) < 37.4 + v(dither)) ? 1.2 : 0

.control
set num_threads=1
echo cosim smoke: running
stop when v(finished) > 0.6
tran 50p 8u
quit
.endc

.end
