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
device, which pulls OUT against a 50 uA source. Each MCSAL device has 25 times the
mirror diode's width and carries 25 times its current, so a winning branch node sits
at the diode's voltage (about 9 mV above it at tt, from the diode's narrower fingers, Core layout), the branch
mirror copies closely, and ties of two or four inputs barely move the output. A weak clamp holds each losing branch node
0.3 to 0.5 V below the MCSAL threshold, so a new winner takes over quickly.

Calibration trims each input in turn. The sequencer switches that input to VREFL
(0.9 V) and the others to VREFH (1.5 V), and runs a six-step successive
approximation on a signed trim current through a 10 kOhm resistor in series with the
input device's gate. It repeats the search with the comparator inputs exchanged and
rounds the mean of the two codes, so the comparator's own offset cancels. CAL_DONE
rises two clocks after the inputs return to their pins and means that OUT is valid.
The sequencer starts over whenever BIAS_OK falls. BIAS_OK needs both the bias
current and about 2.6 V or more on VDD, and the sequencer waits eight clocks after
it rises, so that the trim DACs' bias lines have settled before the first search.

## Results

Figures are from the whole `.ci/run` of commit 1a28d19 on a clean clone under a
folder with capitals, with an empty HOME, on 25 December, which took 46 minutes
(2780 s) on eight cores and exited 0 with `SIGNOFF PASS dhomax` and `SIGNOFF
PASS dhomax_core`. dhomax_core is drawn (5715 um2, doc/core_layout.rst) and
every row simulates its extracted netlist; the other cells are schematics with
estimated wire loads. So settling and both supply rejection rows are on the
extracted core, and the step, loop and rejection benches make each input in
turn the winner. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V,
-40 C, resistors and capacitors wcs) and fast (ff, 3.6 V, 125 C, bcs). Every
calibrating run at every corner and on both mismatch seeds ran through. The
open items, none of them a row, are in signoff/pending, and
doc/bench_times.rst gives each bench's time. The short benches were also run
at nine crossings of process, supply, temperature and passives, and the tie
bench on both mismatch seeds, outside CI and on older cells and benches
(doc/crossings.rst).

The slow-corner stops of earlier runs came from ngspice 45's PULSE source, which
can lose the end of a clock edge as a breakpoint; every bench clock is now a PWL
source with each corner listed. The BIAS_OK detector's trip stopped runs too,
since its comparator node had almost no conductance and its hysteresis loop
regenerated. The node now has a resistor to the threshold of a replica
inverter, and the detector has no hysteresis (Design failures, Benches).

| Row | Limit | Figure | Corners with a figure |
|---|---|---|---|
| function_tt | -3 to 3 mV | -0.81 to 0.04 mV | tt |
| function | -3 to 3 mV | -0.81 to 0.04 mV (tt), -0.80 to -0.01 mV (slow), -0.21 to 0.72 mV (fast) | all |
| power | at most 0.6 mW | 0.295 mW | tt |
| error (stretch 1.5 mV) | -3 to 3 mV | -0.49 to 0.37 mV | all, both seeds |
| tie_shift | -2 to 2 mV | -0.28 to -0.17 mV (tt), -0.23 to -0.14 mV (slow), -0.37 to -0.22 mV (fast) | all |
| pretrim_error (stretch, no limit) | | mean ± 3 sigma over 40 seeds: -7.01 to 8.12 mV | tt |
| settling | at most 500 ns | 197 to 288 ns | all, each input the winner |
| phase_margin | at least 55 deg | 64.2 to 82.3 deg | all, each input the winner at 0.3, 0.9 and 1.5 V, and tied |
| psrr_dc | at least 50 dB | 95.5 to 111.5 dB | all, each input the winner |
| psrr_1mhz | at least 20 dB (stretch 30 dB) | 45.5 to 47.2 dB | all, each input the winner |
| trim_range | at least 15 mV | 19.8 to 21.3 mV | all |
| trim_step | at most 1 mV | 0.64 to 0.69 mV | all |
| late_supply_threshold | at most 2.9 V | 2.54 to 2.71 V | all |
| late_supply_low | at most 0.3 V | under 1 uV | all |
| late_supply_shift | -1 to 1 mV | 0.005 to 0.052 mV | all |
| comparator_startup | no wrong decision | 0 wrong of 18 | all |
| core_error (dhomax_core alone) | -3 to 3 mV | within 0.12 mV | all |
| core_area (dhomax_core alone) | at most 10000 um2 | 5715 um2 | drawn |
| model_match | at most 1 mV | 0.33 to 0.45 mV | all |
| sequencer_bench | no failed check | 0 failed | judged once, around the model |
| calibration_cycles | at most 100 | 75 | judged once, around the model, BIAS_OK thresholds from dhomax_bias at typical |
| sequencer_reset | no unknown output | 0 unknown | Icarus |
| sequencer_setup_slack | at least 0 | 8.15 ns | slow and fast cells, 5 % derate |
| sequencer_hold_slack | at least 0 | 0.13 ns | slow and fast cells, 5 % derate |
| sequencer_violations | none | 0 | routed |

The model rows compare the Verilog-A model with the transistors over the
static error sweep, with parameters taken at the same corner. The sequencer
rows come from its self-checking bench around the model (d_cosim with Icarus),
the reset test in Icarus, and the kit's stock OpenROAD flow at the standard
cells' slow and fast corners. Routed, dhomax_seq takes a die of 29,587 um2
(core 18,035 um2) with 497 cells, 54 of them flip-flops.

In the function bench the calibration took 77 clock cycles at typical, 79 at
slow and 75 at fast from RST_N release, BIAS_OK's wait included. Without
mismatch it left every code at -1 at typical and slow and at 0 at fast, and
with mismatch the static runs left codes from -4 to 8. The core passes DRC and
LVS, and the project's own rule script measures 17.7 um as the worst LU.b
distance (limit 20 um) and no wide-metal spacing violation. Every input gate
has under 1 fF to FB and OUT, and the branch nodes 0.42 to 0.46 fF to A0, from
the core's extraction in the same run (`make coupling`). All six planted faults
were caught: the VBP diode typed ten times too wide fails settling, trim bit
2's source drawn as one unit in place of four moves the model's trim step and
fails model_match, the mirror diode's missing drain strap fails LVS, and three
sequencer slips fail the sequencer bench (the exchanged search that keeps the
comparator's decision as it comes, 40 failed checks; one settle clock after
BIAS_OK in place of eight, 12; no trim clear when BIAS_OK falls, 1).

doc/datasheet.rst describes the macro, its pins and calibration, and gives the
results at each corner with plots, the model, the comparator's noise estimate
and the limitations.

## Using it

The project needs the chip image's tools on PATH: ngspice 45 with d_cosim and
Icarus, xschem, Icarus Verilog, Yosys, Magic, KLayout, OpenVAF, OpenROAD with its
flow scripts in FLOW_HOME, Tcl, and `signoff`, the
sign-off command that judges every row of the specification against the limits in
signoff/dhomax.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, the main job (the whole macro powering up, calibrating itself
and following four moving inputs, at the typical corner):

    make sim BENCH=function CORNER=tt

and the tests:

    make test

`make check` runs `signoff run` on every configuration in signoff/, which is what
CI does after the tests and the rule checks (.ci/run), and `make coupling` then
checks the core's matched coupling on the extraction that the sign-off left.
The other targets are `make layout` (the drawn core, into build/layout/),
`make rules` (the project's own LU.b and wide-metal spacing measurement on it),
`make layout-png` (the layout picture and placement table in doc/), `make crossings` (the short benches at the crossings, outside
CI) and `make crossings-tie` (the tie bench on both mismatch seeds at the sign-off
corners), both recorded in doc/crossings.rst. `make model` compiles the
Verilog-A model, `make sequencer` runs the sequencer bench around the model, and
`make flow` takes dhomax_seq through the OpenROAD flow. The records outside CI
are `make model-transfer` and `make model-drift` (doc/model_records.rst),
`make handover` (doc/handover.rst) and `make comparator-noise` (in the
datasheet). `make datasheet-plots RUN=... COMMIT=... MODEL_COMMIT=...` draws the
datasheet's plots into doc/plots/ from a whole sign-off run and the records. It
needs gnuplot (Debian package gnuplot-nox), which CI does not use.

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, netlisted by make into build/xschem/ |
| spice/ | assemblies: dhomax_trim, dhomax_comparator, dhomax_analog |
| layout/ | the Magic Tcl script that draws dhomax_core, and its GDS and picture helpers |
| rtl/ | calibration sequencer dhomax_seq, and its reset test |
| model/ | Verilog-A model dhomax_model and its make fragment |
| flow/ | OpenROAD flow of the sequencer: configuration, constraints and script |
| benches/ | ngspice decks, the d_cosim wrapper of the sequencer, and the records' configurations |
| scripts/ | the measurements that read the benches' output, the model and sequencer benches, the flow's figures, the plot generator and the rule script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and its report generator |
| tests/ | tests of the scripts, their cases, and the planted faults |
| doc/ | datasheet and its plots, core layout, design review, design failures, crossings, records and bench times |
