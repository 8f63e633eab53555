* dhomax with its sequencer, supplies, bias current, references, clock and reset
*
* Supplies ramp from zero, VDD over t_vdd and VDDL over t_vddl, and RST_N is
* released at t_reset; the sequencer then waits for BIAS_OK. Each bench sets
* those three parameters and drives src1..src4, which reach the pins through the
* sensors' 5 kOhm.
*
* The bias current, the references and the sensors come up with VDD and are
* in regulation from t_ref, where VDD passes 2 V, so that the bench starts from
* 0 V everywhere. Driven into a macro with no supply they forward-bias its
* wells, and that operating point failed gmin and source stepping at the slow
* corner. Each bench's sensors use t_ref too.

.include ../../spice/dhomax_analog.spice
.include sequencer.spice
.include clock.spice

.param t_ref = {t_vdd * 2 / vdd}

* supplies
vsupply vdd_source 0 pwl(0 0 {t_vdd} {vdd})
rsupply vdd_source vdd 1
vsupplyl vddl_source 0 pwl(0 0 {t_vddl} {vddl})
rsupplyl vddl_source vddl 1

* bias current from the chip's reference, 10 MOhm output resistance
ibias vdd ibias pwl(0 0 {t_ref} 10u)
rbias vdd ibias 10meg

* references through their drivers' output resistance
vrefl vrefl_source 0 pwl(0 0 {t_ref} 0.9)
rrefl vrefl_source vrefl 1k
vrefh vrefh_source 0 pwl(0 0 {t_ref} 1.5)
rrefh vrefh_source vrefh 1k

* 1 MHz clock and power-on reset, 2 ns edges, 100 Ohm drivers
xclock clk_source 0 bench_clock high={vddl}
rclock clk_source clk 100
vreset rst_source 0 pwl(0 0 {t_reset} 0 {t_reset + 2n} {vddl})
rreset rst_source rst_n 100

* sensors
rsensor1 src1 in1 5k
rsensor2 src2 in2 5k
rsensor3 src3 in3 5k
rsensor4 src4 in4 5k

xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

xsequencer vddl 0 clk rst_n bias_ok cmp_out
+ t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0
+ t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap cal_done bench_sequencer

* protection comparator and ADC channel
cload out 0 2p

* KLU, as in the fixed-input benches. Its pivot threshold stays at the default
* here, because at 0.1 these runs stopped with 'timestep too small' just after
* the supply ramp, at typical as well as at slow.
.options method=gear reltol=1e-4 klu
