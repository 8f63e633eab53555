* dhomax calibration comparator: input-referred noise of the preamplifier while it tracks

.include ../spice/dhomax_comparator.spice

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vsupplyl vddl_source 0 {vddl}
rsupplyl vddl_source vddl 1

* bias current from the chip's reference, 10 MOhm output resistance
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias vdd 0 vddl ibias vbp vclamp vbpt bias_ok dhomax_bias

* OUT from the follower, VREFL through its driver's 1 kOhm
* The follower's output impedance is about 12 Ohm at low frequency and rises
* above 100 kHz. A resistor does here because, at typical, the preamplifier's
* output noise moved by less than 0.1 % with OUT driven through 12 Ohm and
* 81 uH instead.
vout out_source 0 0.9 ac 1
rout out_source out 12
cload out 0 2p
vrefl vrefl_source 0 0.9
rrefl vrefl_source vrefl 1k

* enabled and unswapped, with the clock held high, so that the latch is in
* reset and the preamplifier tracks as in the 500 ns before a decision
vcmpen cmp_en 0 {vddl}
vcmpswap cmp_swap 0 0
vclock clock_source 0 {vddl}
rclock clock_source clk 100

xcomparator vdd 0 vddl out vrefl clk cmp_en cmp_swap vbp cmp_out dhomax_comparator

* ngspice refuses .noise under KLU
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op

* preamplifier gain from its input pin and its output pole
ac dec 50 1 1g
let gain = vdb(xcomparator.outp, xcomparator.outn) - vdb(out)
meas ac gain_db find gain at=1k
let corner_db = gain_db - 3
meas ac pole_hz when gain = corner_db fall=1
let pole_mhz = pole_hz / 1e6
print pole_mhz

* The latch samples the preamplifier's output, whose single pole limits the
* noise, so the input-referred density is integrated up to that pole's noise
* bandwidth (pi/2 times the pole). Below 1 MHz it is mostly flicker noise,
* which moves slowly against the decision rate and acts as an offset that the
* exchanged search cancels in part. rms_above_1mhz_uv leaves that part out.
let bandwidth = pole_hz * pi / 2
set bandwidth_hz = "$&bandwidth"

* spectrum at the preamplifier's output, referred to OUT
noise v(xcomparator.outp, xcomparator.outn) vout dec 20 1 1g
let output_rms_uv = onoise_total * 1e6
print output_rms_uv
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum

noise v(xcomparator.outp, xcomparator.outn) vout lin 1 1k 1k
let inoise_1khz_nv = inoise_spectrum * 1e9
print inoise_1khz_nv
noise v(xcomparator.outp, xcomparator.outn) vout lin 1 1meg 1meg
let inoise_1mhz_nv = inoise_spectrum * 1e9
print inoise_1mhz_nv

noise v(xcomparator.outp, xcomparator.outn) vout dec 50 1 $bandwidth_hz
let rms_uv = inoise_total * 1e6
print rms_uv
noise v(xcomparator.outp, xcomparator.outn) vout dec 50 1meg $bandwidth_hz
let rms_above_1mhz_uv = inoise_total * 1e6
print rms_above_1mhz_uv
.endc
.end
