* dhomax trim: every code of every input in one transient, that input winning at 0.9 V

.include include/fixed.spice

* The trim pins are driven here, a PWL source a bit, so that every bit gets a
* real edge at a breakpoint. The code sources of the fixed controls would
* switch their bits instantly at no breakpoint, which stops the transient, so
* they are left at 0 driving their own nodes t1_5 to t4_0.
xdut vdd 0 vddl in1 in2 in3 in4 out ibias vrefl vrefh
+ trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ cal calsel3 calsel2 calsel1 calsel0 cmp_en cmp_swap clk cmp_out bias_ok dhomax_analog

* trim bits, VDDL drivers with 1 kOhm output resistance
vbit1_5 drive1_5 0 0
vbit1_4 drive1_4 0 0
vbit1_3 drive1_3 0 0
vbit1_2 drive1_2 0 0
vbit1_1 drive1_1 0 0
vbit1_0 drive1_0 0 0
vbit2_5 drive2_5 0 0
vbit2_4 drive2_4 0 0
vbit2_3 drive2_3 0 0
vbit2_2 drive2_2 0 0
vbit2_1 drive2_1 0 0
vbit2_0 drive2_0 0 0
vbit3_5 drive3_5 0 0
vbit3_4 drive3_4 0 0
vbit3_3 drive3_3 0 0
vbit3_2 drive3_2 0 0
vbit3_1 drive3_1 0 0
vbit3_0 drive3_0 0 0
vbit4_5 drive4_5 0 0
vbit4_4 drive4_4 0 0
vbit4_3 drive4_3 0 0
vbit4_2 drive4_2 0 0
vbit4_1 drive4_1 0 0
vbit4_0 drive4_0 0 0
rbit1_5 drive1_5 trim1_5 1k
rbit1_4 drive1_4 trim1_4 1k
rbit1_3 drive1_3 trim1_3 1k
rbit1_2 drive1_2 trim1_2 1k
rbit1_1 drive1_1 trim1_1 1k
rbit1_0 drive1_0 trim1_0 1k
rbit2_5 drive2_5 trim2_5 1k
rbit2_4 drive2_4 trim2_4 1k
rbit2_3 drive2_3 trim2_3 1k
rbit2_2 drive2_2 trim2_2 1k
rbit2_1 drive2_1 trim2_1 1k
rbit2_0 drive2_0 trim2_0 1k
rbit3_5 drive3_5 trim3_5 1k
rbit3_4 drive3_4 trim3_4 1k
rbit3_3 drive3_3 trim3_3 1k
rbit3_2 drive3_2 trim3_2 1k
rbit3_1 drive3_1 trim3_1 1k
rbit3_0 drive3_0 trim3_0 1k
rbit4_5 drive4_5 trim4_5 1k
rbit4_4 drive4_4 trim4_4 1k
rbit4_3 drive4_3 trim4_3 1k
rbit4_2 drive4_2 trim4_2 1k
rbit4_1 drive4_1 trim4_1 1k
rbit4_0 drive4_0 trim4_0 1k

.csparam vddl_level = {vddl}

vsource1 src1 0 0.9
vsource2 src2 0 1.5
vsource3 src3 0 1.5
vsource4 src4 0 1.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* staircase timing
let hold = 3u
let first = 20u
let edge = 5n
let ramp = 100n
let segment = first + 62 * hold
let span = 4 * segment

* Input k wins for the k-th segment and steps through codes -31 to 31 there,
* the first code held longer for the handover from the previous input. Outside
* its segment its code is 0 and its source at 1.5 V. Every code starts at 0,
* as in the operating point.
foreach input 1 2 3 4
  let start = ($input - 1) * segment
  let finish = start + segment
  foreach bit 5 4 3 2 1 0
    let levels = vector(260)
    let levels[0] = 0
    let levels[1] = 0
    let n = 2
    if $input gt 1
      let levels[2] = start
      let levels[3] = 0
      let n = 4
    end
    let code = -31
    let t = start
    while code le 31
      if $bit = 5
        let level = code lt 0
      else
        let weight = 2 ^ $bit
        let level = floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight))
      end
      let levels[n] = t + edge
      let levels[n + 1] = vddl_level * level
      let t = t + hold
      if code = -31
        let t = start + first
      end
      let levels[n + 2] = t
      let levels[n + 3] = vddl_level * level
      let n = n + 4
      let code = code + 1
    end
    let levels[n] = t + edge
    let levels[n + 1] = 0
    let staircase = levels[0,n + 1]
    alter @vbit{$input}_{$bit}[pwl] = staircase
  end

  let down = start + ramp
  let up = finish + ramp
  if $input = 1
    compose level values 0 0.9 $&finish 0.9 $&up 1.5
  end
  if $input gt 1
    compose level values 0 1.5 $&start 1.5 $&down 0.9 $&finish 0.9 $&up 1.5
  end
  if $input = 4
    compose level values 0 1.5 $&start 1.5 $&down 0.9
  end
  alter @vsource{$input}[pwl] = level
end

save v(out) v(src1) v(src2) v(src3) v(src4)
save v(drive1_5) v(drive1_4) v(drive1_3) v(drive1_2) v(drive1_1) v(drive1_0) v(drive2_5) v(drive2_4) v(drive2_3) v(drive2_2) v(drive2_1) v(drive2_0)
+ v(drive3_5) v(drive3_4) v(drive3_3) v(drive3_2) v(drive3_1) v(drive3_0) v(drive4_5) v(drive4_4) v(drive4_3) v(drive4_2) v(drive4_1) v(drive4_0)
tran 500n $&span
wrdata trim.dat v(out) v(src1) v(src2) v(src3) v(src4)
+ v(drive1_5) v(drive1_4) v(drive1_3) v(drive1_2) v(drive1_1) v(drive1_0) v(drive2_5) v(drive2_4) v(drive2_3) v(drive2_2) v(drive2_1) v(drive2_0)
+ v(drive3_5) v(drive3_4) v(drive3_3) v(drive3_2) v(drive3_1) v(drive3_0) v(drive4_5) v(drive4_4) v(drive4_3) v(drive4_2) v(drive4_1) v(drive4_0)
.endc
.end
