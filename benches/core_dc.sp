* dhomax_core alone: follower error with one winner, the drawn core on the schematic bias

.include ../build/xschem/dhomax_bias.spice

* supplies and the bench current, as the whole macro gets them
vsupply vdd 0 {vdd}
vsupplyl vddl 0 {vddl}
ibias vdd ibias 10u
rbias vdd ibias 10meg

xbias vdd 0 vddl ibias vbp vclamp vbpt bias_ok dhomax_bias
xcore vdd 0 g1 g2 g3 g4 out out vbp vclamp dhomax_core
cload out 0 2p

* inputs through the sensors' 5 kOhm, input 1 lowest by 0.6 V
vsource1 src1 0 0.3
vsource2 src2 0 0.9
vsource3 src3 0 0.9
vsource4 src4 0 0.9
rsource1 src1 g1 5k
rsource2 src2 g2 5k
rsource3 src3 g3 5k
rsource4 src4 g4 5k

.control
set num_threads=1
op
let error_mv = 1000 * (v(out) - v(src1))
let supply_ua = -1e6 * i(vsupply)
print error_mv supply_ua

alter vsource1 dc=0.9
alter vsource2 dc=1.5
alter vsource3 dc=1.5
alter vsource4 dc=1.5
op
let error_mv = 1000 * (v(out) - v(src1))
print error_mv

alter vsource1 dc=1.5
alter vsource2 dc=2.1
alter vsource3 dc=2.1
alter vsource4 dc=2.1
op
let error_mv = 1000 * (v(out) - v(src1))
print error_mv
.endc
.end
