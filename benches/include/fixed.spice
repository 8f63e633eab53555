* dhomax with fixed controls: no calibration, comparator off and clock stopped by default
*
* Trim bits, CAL and CALSEL come from 1.2 V sources through 1 kOhm, set by the
* parameters code1..code4 (signed, -31 to 31). VDD starts at vdd_start and
* reaches vdd at t_vdd, so a bench that redefines those two after this file
* ramps it. Each bench drives src1..src4, which reach the pins through the
* sensors' 5 kOhm.

.include ../../spice/dhomax_analog.spice
.include clock.spice

.param code1 = 0 code2 = 0 code3 = 0 code4 = 0
.param vdd_start = {vdd} t_vdd = 1u

* supplies
vsupply vdd_source 0 pwl(0 {vdd_start} {t_vdd} {vdd})
rsupply vdd_source vdd 1
vsupplyl vddl_source 0 {vddl}
rsupplyl vddl_source vddl 1

* bias current from the chip's reference, 10 MOhm output resistance
ibias vdd ibias 10u
rbias vdd ibias 10meg

* references through their drivers' output resistance
vrefl vrefl_source 0 0.9
rrefl vrefl_source vrefl 1k
vrefh vrefh_source 0 1.5
rrefh vrefh_source vrefh 1k

* sensors
rsensor1 src1 in1 5k
rsensor2 src2 in2 5k
rsensor3 src3 in3 5k
rsensor4 src4 in4 5k

* trim codes as sign and magnitude, from the code nodes, so that a DC sweep of
* vcode1..vcode4 steps through the codes; the 0.5 keeps floor() off the integers
.func bit(code, k) = floor((abs(code) + 0.5) / pow(2, k)) - 2 * floor((abs(code) + 0.5) / pow(2, k + 1))
vcode1 code1 0 {code1}
vcode2 code2 0 {code2}
vcode3 code3 0 {code3}
vcode4 code4 0 {code4}
bt1_5 s1_5 0 v = v(code1) < -0.5 ? {vddl} : 0
bt1_4 s1_4 0 v = {vddl} * bit(v(code1), 4)
bt1_3 s1_3 0 v = {vddl} * bit(v(code1), 3)
bt1_2 s1_2 0 v = {vddl} * bit(v(code1), 2)
bt1_1 s1_1 0 v = {vddl} * bit(v(code1), 1)
bt1_0 s1_0 0 v = {vddl} * bit(v(code1), 0)
bt2_5 s2_5 0 v = v(code2) < -0.5 ? {vddl} : 0
bt2_4 s2_4 0 v = {vddl} * bit(v(code2), 4)
bt2_3 s2_3 0 v = {vddl} * bit(v(code2), 3)
bt2_2 s2_2 0 v = {vddl} * bit(v(code2), 2)
bt2_1 s2_1 0 v = {vddl} * bit(v(code2), 1)
bt2_0 s2_0 0 v = {vddl} * bit(v(code2), 0)
bt3_5 s3_5 0 v = v(code3) < -0.5 ? {vddl} : 0
bt3_4 s3_4 0 v = {vddl} * bit(v(code3), 4)
bt3_3 s3_3 0 v = {vddl} * bit(v(code3), 3)
bt3_2 s3_2 0 v = {vddl} * bit(v(code3), 2)
bt3_1 s3_1 0 v = {vddl} * bit(v(code3), 1)
bt3_0 s3_0 0 v = {vddl} * bit(v(code3), 0)
bt4_5 s4_5 0 v = v(code4) < -0.5 ? {vddl} : 0
bt4_4 s4_4 0 v = {vddl} * bit(v(code4), 4)
bt4_3 s4_3 0 v = {vddl} * bit(v(code4), 3)
bt4_2 s4_2 0 v = {vddl} * bit(v(code4), 2)
bt4_1 s4_1 0 v = {vddl} * bit(v(code4), 1)
bt4_0 s4_0 0 v = {vddl} * bit(v(code4), 0)
rt1_5 s1_5 t1_5 1k
rt1_4 s1_4 t1_4 1k
rt1_3 s1_3 t1_3 1k
rt1_2 s1_2 t1_2 1k
rt1_1 s1_1 t1_1 1k
rt1_0 s1_0 t1_0 1k
rt2_5 s2_5 t2_5 1k
rt2_4 s2_4 t2_4 1k
rt2_3 s2_3 t2_3 1k
rt2_2 s2_2 t2_2 1k
rt2_1 s2_1 t2_1 1k
rt2_0 s2_0 t2_0 1k
rt3_5 s3_5 t3_5 1k
rt3_4 s3_4 t3_4 1k
rt3_3 s3_3 t3_3 1k
rt3_2 s3_2 t3_2 1k
rt3_1 s3_1 t3_1 1k
rt3_0 s3_0 t3_0 1k
rt4_5 s4_5 t4_5 1k
rt4_4 s4_4 t4_4 1k
rt4_3 s4_3 t4_3 1k
rt4_2 s4_2 t4_2 1k
rt4_1 s4_1 t4_1 1k
rt4_0 s4_0 t4_0 1k

* inputs on their pins, comparator off and clock stopped unless a bench sets
* cmp_level and clock_level to vddl and clock_period to 1u
.param cmp_level = 0 clock_level = 0 clock_period = 1
vcal cal 0 0
vcalsel3 calsel3 0 0
vcalsel2 calsel2 0 0
vcalsel1 calsel1 0 0
vcalsel0 calsel0 0 0
vcmpen cmp_en 0 {cmp_level}
vcmpswap cmp_swap 0 0
xclock clock_source 0 bench_clock_period high={clock_level} period={clock_period}
rclock clock_source clk 100

* protection comparator and ADC channel
cload out 0 2p

* KLU in place of Sparse 1.3: at the slow corner Sparse spent 70 % of a
* clocked run re-pivoting its factorisation (198 s of 285 s for 2.6 us of the
* startup bench), KLU 5 s, with the same time points.
* KLU at its default pivot threshold (pivrel 1e-3) left microvolt errors on the
* MOS models' internal noise nodes, so Newton took about 20 iterations a time
* point where Sparse takes 2, and one pretrim operating point (mismatch seed
* 18) failed where Sparse converged. At 0.1 both behave as with Sparse.
.options method=gear reltol=1e-4 klu pivrel=0.1
