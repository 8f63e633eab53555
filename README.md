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
current and about 2.7 V or more on VDD (2.72 V at typical in the supply bench).

## Results

Figures are from ngspice runs of the schematic (no layout is drawn yet). The corners are
typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors and capacitors wcs)
and fast (ff, 3.6 V, 125 C, bcs). The list of rows that are still open, with their
best figures, is signoff/pending.

Only the loop and psrr rows below were run on the current cells, by
`signoff sim signoff/dhomax.toml BENCH --corner tt` (schematic). The function and
step figures at typical and fast come from the same command on the cells before
the trim DAC, bias and comparator rework, and are shown to give the expected
size only. No whole `signoff run` has finished on the current cells yet, so the
slow corner, the static and tie benches and the mismatch seeds have no figure.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | -3 to 3 mV | -0.59 to 0.45 mV | function, tt, earlier cells, schematic |
| function | -3 to 3 mV | -0.22 to 0.69 mV at fast | function, fast, earlier cells, schematic |
| power | at most 0.6 mW | 0.285 mW | function, tt, earlier cells, schematic |
| settling | at most 500 ns | 213 and 242 ns | step, tt, earlier cells, schematic |
| phase_margin | at least 55 deg | 73.8 (one winner), 81.0 (tie of four) | loop, tt, schematic |
| psrr_dc | at least 50 dB | 108.3 to 121.6 dB | psrr, tt, schematic |
| psrr_1mhz | at least 20 dB | 45.2 to 46.7 dB | psrr, tt, schematic |
| late_supply_threshold | at most 2.9 V | 2.72 V | supply, tt, before the comparator clamps, schematic |
| error, tie_shift, trim_range, trim_step, pretrim_error | | not measured yet | |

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
CI does after the tests (.ci/run). A whole run takes well over an hour on eight cores.

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, netlisted by make into build/xschem/ |
| spice/ | assemblies: dhomax_trim, dhomax_comparator, dhomax_analog |
| rtl/dhomax_seq.sv | calibration sequencer |
| benches/ | ngspice decks, and the d_cosim wrapper of the sequencer |
| scripts/ | the measurements that read the benches' output |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
