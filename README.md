# dhomax

dhomax is a four-input analog minimum selector, a hard macro on IHP SG13G2 for an
automotive motor-driver chip. It passes the lowest of four junction-temperature
sensor voltages (0.3 to 1.5 V), which marks the hottest spot, to a protection
comparator and an ADC channel. At power-up it trims its own offset with a built-in
comparator and a small sequencer, and it is built to reject ripple from the
gate-drive logic beside it. All analog devices are sg13_hv MOS on a 3.0 to 3.6 V
supply, from -40 to 125 C. The sequencer runs on a 1.2 V supply.

```
 IN1..IN4 ──► calmux ×4 ──► trim DAC and Rt ×4 ──► G1..G4 ─┐              ┌──► OUT (2 pF)
 VREFL, VREFH ─┘ ▲                ▲                         ▼              │
                 │         level shifters         ┌──────────────────────┐ │
                 │                ▲               │ dhomax_core: merged   │─┤
                 │                │               │ PMOS stage, mirrors,  │ │
                 │                │               │ clamps, MCSAL, Miller │ │
                 │                │               └──────────▲───────────┘ │
                 │                │                          │ VBP, VCLAMP  │
   VDDL ─────────┴────── level shifters            dhomax_bias ◄── IBIAS    │
                                  ▲                          │ BIAS_OK      ▼
   CLK, RST_N ──► dhomax_seq (1.2 V) ◄─────────── latch ◄── preamp + swap ◄── VREFL
```

The selector is the merged differential stage and merged common-source stage with
active load (MCSAL) of Design and Implementation of Voltage-Mode MIN/MAX Circuits
(Section 2). Five PMOS devices share one 4 uA tail: the four inputs and the output
device, whose gate is OUT. Each input branch compares its current with the output
device's through an NMOS mirror, and only the winning branch turns on its MCSAL
device, which pulls OUT against a 50 uA source. Each MCSAL device is 25 copies of
the mirror diode and carries 25 times its current, so a winning branch node sits at
exactly the diode's voltage, the branch mirror copies exactly, and ties of two or
four inputs barely move the output. A weak clamp holds each losing branch node
0.3 to 0.5 V below the MCSAL threshold, so a new winner takes over quickly.

Calibration trims each input in turn. The sequencer switches that input to VREFL
(0.9 V) and the others to VREFH (1.5 V), and runs a six-step successive
approximation on a signed trim current through a 10 kOhm resistor in series with the
input device's gate. It repeats the search with the comparator inputs exchanged and
rounds the mean of the two codes, so the comparator's own offset cancels. CAL_DONE
rises two clocks after the inputs return to their pins and means that OUT is valid.
The sequencer starts over whenever BIAS_OK falls, and BIAS_OK needs both the bias
current and about 2.7 V or more on VDD (2.79 V at slow and 2.66 V at fast in the
whole run of commit 4cf5c9e, schematic; the typical run stops, see Results).

## Results

Figures are from one whole `signoff run signoff/dhomax.toml` of commit 4cf5c9e on
the schematic (no layout is drawn yet), on 24 December; the cells and benches have
not changed since. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V,
-40 C, resistors and capacitors wcs) and fast (ff, 3.6 V, 125 C, bcs). The list of
rows that are still open, with their best figures, is signoff/pending.

Most runs that calibrate stop with 'timestep too small' during calibration: all
six static runs, all three tie runs, the function run at slow and the supply run
at typical. Those rows have no figure there, and are open; Design failures,
Benches, says what is known of the stops.

| Row | Limit | Figure | Corners with a figure |
|---|---|---|---|
| function_tt | -3 to 3 mV | -0.59 to 0.45 mV | tt |
| function | -3 to 3 mV | -0.59 to 0.45 mV (tt), -0.22 to 0.69 mV (fast) | tt, fast; slow stops at 35 us |
| power | at most 0.6 mW | 0.283 mW | tt |
| error | -3 to 3 mV (stretch 1.5 mV) | none | every run stops |
| tie_shift | -2 to 2 mV | none | every run stops |
| pretrim_error (stretch, no limit) | | 3 sigma of 40 seeds: -9.24 to 8.21 mV | tt |
| settling | at most 500 ns | 204 to 242 ns | all |
| phase_margin | at least 55 deg | 67.6 to 84.2 deg | all |
| psrr_dc | at least 50 dB | 95.6 to 133.1 dB | all |
| psrr_1mhz | at least 20 dB (stretch 30 dB) | 44.8 to 46.7 dB | all |
| trim_range | at least 15 mV | 19.76 to 19.84 mV (tt), 20.44 to 20.49 mV (fast) | tt, fast; slow cannot finish in 90 minutes |
| trim_step | at most 1 mV | 0.64 mV (tt), 0.66 mV (fast) | tt, fast |
| late_supply_threshold | at most 2.9 V | 2.79 V (slow), 2.66 V (fast) | slow, fast; tt stops at 823.5 us |
| late_supply_low | at most 0.3 V | under 1 uV | slow, fast |
| late_supply_shift | -1 to 1 mV | 0.011 mV (slow), 0.027 mV (fast) | slow, fast |

The calibration took 70 clock cycles at typical and 69 at fast from RST_N release,
and left codes of -1, 0, 0, 0 at typical and all zero at fast.

## Using it

The project needs the chip image's tools on PATH: ngspice 45 with d_cosim and
Icarus, xschem, Icarus Verilog, Yosys, Tcl, and `signoff`, the sign-off command
that judges every row of the specification against the limits in
signoff/dhomax.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, the main job (the whole macro powering up, calibrating itself
and following four moving inputs, at the typical corner):

    make sim BENCH=function CORNER=tt

and the tests:

    make test

`make check` runs `signoff run` on every configuration in signoff/, which is what
CI does after the tests (.ci/run). A whole run took 6888 s in CI for commit
4cf5c9e. The trim sweep at the slow corner cannot finish inside its 90-minute
limit (signoff/pending).

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, netlisted by make into build/xschem/ |
| spice/ | assemblies: dhomax_trim, dhomax_comparator, dhomax_analog |
| rtl/dhomax_seq.sv | calibration sequencer |
| benches/ | ngspice decks, and the d_cosim wrapper of the sequencer |
| scripts/ | the measurements that read the benches' output |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
