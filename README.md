# PIGRA: trimmed 1.5 V reference and regulator on IHP SG13G2

PIGRA is a low-noise 1.5 V reference and regulator in one loop, for the column ADC references of an
image sensor. It runs from VDDA of 3.0 to 3.6 V over -20 to 85 C and drives 0.1 to 5 mA into 100 pF.
A Brokaw pair of npn13G2 transistors is the loop's input pair, so no MOS amplifier's offset or flicker
noise is multiplied into the output. A 3-bit trim of the PTAT resistor, chosen at 27 C and 3.3 V, sets
the output to 1.5 V on each part.

Every block is a hand-written SPICE subcircuit simulated in ngspice on the kit's models. All six
analog blocks are drawn by short KLayout scripts from the kit's cells, pass the kit's DRC and LVS, and
every row of the macro is simulated with their extracted netlists. The routing between the blocks is
not drawn yet, and its capacitance is estimated. A wide-input variant, the macro behind a pre-regulator
from VIN of 3.0 to 5.5 V, is a first cut on transistors that does not run yet (section 6).

## 1. Block diagram

The signal path is shown below. The start-up, bias and enable blocks act on D, VCAS and NB.

```
VDDA ──┬─────────────┬──────────────────┬──────────────────────┐
     MP1 ═════════ MP2                 MP3 (stage 2)          MPASS ── 25 kOhm bleed
       │ D (diode)   │ X ── CX ── VDDA   │ G ──────────┬─────── │
     MC2           MC1                 MN3 (NB)     Rz + Cm2 ─ OUT ── 100 pF and load
       │ C2 ── Cm1 ─────────── OUT       │                       │
       │            C1 ── Cbal ── VSS  │                       │
     Q2 (392 units)  Q1 (49 units)     VSS                   RT ║ CF
       │ R1          │                                           │
       └──── E ──────┘          bases of Q1 and Q2 ── VB ────────┤
             │                                                   RB
             R2 + trim (TRIM[2:0]) ── VSS                        VSS

VCAS = VB (low-passed) + Vsg(MPF), held by 5 pF; MC1 and MC2 take VCAS, MN3 takes NB.
```

The loop has three gain stages: the pair into X, MP3 into G and MPASS into OUT. Cm2 with Rz across
the pass device splits the G and OUT poles. Cm1 feeds OUT back into C2, the cascode source on the Q2
side, where the mirror inverts it into negative feedback. CX sets the gain of that inner loop, and CF
across RT cancels the base capacitance at VB. Cbal matches Cm1 on the Q1 side, so the supply's
movement of the cascode sources reaches both sides of the mirror alike and cancels.

## 2. Ports

The macro has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of EN and TRIM |
| VSS | ground | 0 V | common ground and substrate |
| EN | input | VDDD logic | high enables; low turns every branch off and discharges OUT |
| TRIM0 to TRIM2 | input | VDDD logic | trim code; a set bit adds its segment to R2 and raises VOUT by about 4.5 mV per step |
| OUT | output | 1.5 V | 0.1 to 5 mA, resistive, into 100 pF |

## 3. Results

The first table below is the `signoff run signoff/pigra.toml` of `make signoff` in the working tree
of commit 59820d3 on 2026-12-25, at the typical, slow and fast corners of the PIGRA specification.
Every analog block was simulated from its extracted layout, and the EN and TRIM drivers and the
cosim bench's output buffers from the kit's own layout of sg13g2_inv_1 and sg13g2_buf_1. The routing
between the blocks is not drawn, and cells/pigra.spice holds an estimated capacitance for each of its
nets. The trim rows hold 30 fixed-seed mismatch samples. The rows from the loop's gain margin on are
the project's own. The rows marked "gates in Icarus" run pigra_ctrl's routed gates in Icarus inside
ngspice. The verdict was SIGNOFF PASS, with the three planted faults caught; the stretch row at
100 kHz is missed and gates nothing. That run shared the machine with make crossings and make
loadstep and took 53 minutes; its timing is not CI's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after trim, error from 1.5 V, across mismatch, at 27 C, 3.3 V, typical process, 1 mA | at least -0.5, at most 0.5 | -0.15453 | % | tt sample 24 | -0.15453 | 0.14708 | met |
| Tempco after trim (code chosen at 27 C, 3.3 V), box method over -20 to 85 C, 1 mA | at most 40 | 7.0843 | ppm/C | fast | 5.4091 | 7.0843 | met |
| Integrated output noise, 10 Hz to 100 kHz, 1 mA load, from .noise | at most 150 | 73.685 | uVrms | slow temp=85 | 54.483 | 73.685 | met |
| PSRR at 1 kHz, 5 mA load, 3.0 V supply, at -20 and 85 C | at least 55 | 82.769 | dB | tt temp=85 vdd=3.0 | 82.769 | 94.011 | met |
| Loop phase margin for loads from 0.1 to 5 mA, at -20 and 85 C | at least 45 | 61.101 | deg | fast temp=85 | 61.101 | 65.692 | met |
| Output error from its final value 50 us after enable rises, at -20 and 85 C | at least -1, at most 1 | -0.067962 | % | slow temp=-20 | -0.067962 | 1.6865e-07 | met |
| Quiescent current from both supplies at no load, taken from a transient | at most 150 | 119.31 | uA | tt | 119.31 | 119.31 | met |
| Highest npn13G2 collector-emitter voltage during enable and supply start-up | at most 1.4 | 1.2701 | V | fast temp=-20 | 1.0785 | 1.2701 | met |
| Highest npn13G2 collector-emitter voltage in the trim bench | at most 1.4 | 0.56377 | V | slow | 0.56198 | 0.56377 | met |
| Highest npn13G2 collector-emitter voltage in the tempco bench | at most 1.4 | 0.6925 | V | fast | 0.63202 | 0.6925 | met |
| Highest npn13G2 collector-emitter voltage in the regulation bench | at most 1.4 | 0.69254 | V | fast temp=-20 | 0.56198 | 0.69254 | met |
| Highest npn13G2 collector-emitter voltage in the noise bench | at most 1.4 | 0.6925 | V | fast temp=-20 | 0.56198 | 0.6925 | met |
| Highest npn13G2 collector-emitter voltage in the PSRR bench | at most 1.4 | 0.6318 | V | slow temp=-20 vdd=3.0 | 0.56198 | 0.6318 | met |
| Highest npn13G2 collector-emitter voltage in the loop-stability bench | at most 1.4 | 0.94478 | V | fast temp=-20 | 0.69833 | 0.94478 | met |
| Highest npn13G2 collector-emitter voltage in the quiescent-current bench | at most 1.4 | 0.88669 | V | slow | 0.61656 | 0.88669 | met |
| PSRR at 100 kHz, 5 mA load, 3.0 V supply (stretch) | at least 35 | 19.662 | dB | slow temp=85 vdd=3.0 | 19.662 | 25.901 | missed (stretch) |
| Integrated output noise, 10 Hz to 100 kHz, 1 mA load (stretch) | at most 100 | 73.685 | uVrms | slow temp=85 | 54.483 | 73.685 | met (stretch) |
| Output error from 1.5 V, trimmed, loads 0.1 to 5 mA, supply 3.0 to 3.6 V, typical corner | at least -0.5, at most 0.5 | 0.10333 | % | tt vdd=3.0 | 0.10267 | 0.10333 | met |
| Output error from 1.5 V, trimmed at 27 C and 3.3 V, loads 0.1 to 5 mA, every corner, -20 and 85 C | at least -1, at most 1 | 0.058 | % | slow temp=85 | -0.018 | 0.058 | met |
| Real-number SystemVerilog model against the transistors, output over -20 to 85 C (model) | at most 1 | 0.1077 | mV | fast | 0.0728 | 0.1077 | met |
| Self-checking bench of the control logic around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits still unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed control logic at the kit's slow and fast corners, 5% derate | at least 0 | 78.727 | ns | tt | 78.727 | 78.727 | met |
| Worst hold slack of the routed control logic at the kit's slow and fast corners, 5% derate | at least 0 | 0.1347 | ns | tt | 0.1347 | 0.1347 | met |
| Routing and DRC violations of the routed control logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Loop gain margin at both breaks, loads from 0 to 5 mA | at least 10 | 12.72 | dB | fast temp=85 | 12.72 | 15.076 | met |
| Loop phase margin with no load, only the 100 pF | at least 45 | 52.757 | deg | fast temp=85 | 52.757 | 62.622 | met |
| Ring-down of a 0.1 to 5 mA load step: each swing at most half the one before | at most 0.5 | 0.22411 |  | fast temp=-20 | 0.069843 | 0.22411 | met |
| Highest output during enable and supply start-up | at most 1.65 | 1.5009 | V | slow temp=85 | 1.4997 | 1.5009 | met |
| Supply current with EN low | at most 1 | 0.0032217 | uA | tt | 0.0032217 | 0.0032217 | met |
| Supply current with VDDA on and VDDD absent | at most 1 | 0.000131 | uA | tt | 0.000131 | 0.000131 | met |
| Highest output with VDDA on and VDDD absent | at most 0.05 | 7.7641e-09 | V | tt | 7.7641e-09 | 7.7641e-09 | met |
| EN after en_req, through the two-flip-flop synchroniser (gates in Icarus) | at least 0.1, at most 0.3 | 0.15212 | us | fast | 0.15212 | 0.1522 | met |
| ready after EN rises: 600 cycles of the 10 MHz clock (gates in Icarus) | at least 59.9, at most 60.1 | 60.001 | us | tt | 60 | 60.001 | met |
| OUT's distance from its final value when ready rises (gates in Icarus) | at most 1 | 0.0034485 | % | slow | 0 | 0.0034485 | met |
| OUT's step at a trim write from code 4 to 5, over a macro held at code 5 (gates in Icarus) | at least 0.8, at most 1.2 | 0.99416 |  | tt | 0.99416 | 1.001 | met |
| Highest output in the run with the control logic (gates in Icarus) | at most 1.65 | 1.5118 | V | slow | 1.4998 | 1.5118 | met |
| Highest npn13G2 collector-emitter voltage in the run with the control logic (gates in Icarus) | at most 1.4 | 0.9634 | V | slow | 0.6065 | 0.9634 | met |
| Self-checking bench of the control logic on its routed gates, in Icarus: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim bench: change of OUT in a 10 us transient from its DC points | at most 0.1 | 7.5201e-06 | mV | tt sample 18 | 2.2136e-06 | 7.5201e-06 | met |
| Tempco bench: change of OUT in a 10 us transient from -20 and 85 C | at most 0.1 | 1.6531e-05 | mV | fast | 7.7616e-06 | 1.6531e-05 | met |
| Regulation bench: change of OUT in a 10 us transient from each load's DC point | at most 0.1 | 2.0434e-05 | mV | fast temp=-20 | 1.412e-05 | 2.0434e-05 | met |
| Noise bench: change of OUT in a 10 us transient from its DC point | at most 0.1 | 1.9474e-05 | mV | slow temp=27 | 5.2751e-06 | 1.9474e-05 | met |
| PSRR bench: change of OUT in a 10 us transient from its DC point | at most 0.1 | 1.6768e-05 | mV | slow temp=-20 vdd=3.0 | 3.6989e-06 | 1.6768e-05 | met |

The second table is the drawn blocks' own configurations from the same run. Each lists its block
alone, brings the others in as plain SPICE (the core extracted, the rest as schematics), and holds
zero DRC errors, an LVS match and one row on its extracted block. pigra_core's planted layout fault
was caught. Wiring is the capacitance that the extraction adds inside the block.

| Block | Size (um) | Area (um2) | DRC | LVS | Wiring (fF) | Own row, worst | Verdict |
|---|---|---|---|---|---|---|---|
| pigra_core | 187.2 x 245.1 | 45883 | no violation | 524 devices, 8 ports | 1838 | phase margin 62.5 deg (fast, 85 C) | SIGNOFF PASS |
| pigra_amp | 261.4 x 192.2 | 50241 | no violation | 9 devices, 9 ports | 555 | PSRR at 1 kHz 83.2 dB (tt, 85 C) | SIGNOFF PASS |
| pigra_pass | 96.7 x 70.6 | 6828 | no violation | 9 devices, 6 ports | 237 (and 205 resistors) | regulation +0.058 % (slow, 85 C) | SIGNOFF PASS |
| pigra_bias | 129.1 x 126.0 | 16254 | no violation | 12 devices, 11 ports | 212 | noise 73.7 uVrms (slow, 85 C) | SIGNOFF PASS |
| pigra_start | 117.8 x 105.8 | 12466 | no violation | 17 devices, 10 ports | 299 | start-up error -0.067 % (slow, -20 C) | SIGNOFF PASS |
| pigra_ls | 114.7 x 54.0 | 6189 | no violation | 27 devices, 12 ports | 222 | Iq 119.3 uA (tt) | SIGNOFF PASS |

`signoff run --release` was last run on commit cd9876d, when only the core was drawn; both verdicts
were then SIGNOFF PASS. It was not run on the drawn blocks.

`make gates` runs the same sequence with the logic's gates in transistors, extracted from the routed
layout, outside CI (section 5.7). On commit 53b00e7, before the rshunt option and the confirmed trim
search, and not run since, it ended at all three corners with every row met,
on the macro's schematics with the core extracted; the table below is that run. doc/design_notes.rst,
section 5, records it with the earlier runs and their failures.

| Corner | EN after en_req (us) | ready after EN (us) | OUT at ready, from final (%) | Trim step (mV) | Ratio to the DC step | Highest Vce (V) | Highest OUT (V) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1506 | 60.0002 | 0 | 4.594 | 0.993 | 0.567 | 1.5062 | 98 |
| slow | 0.1509 | 60.0003 | 6.6e-05 | 3.833 | 1.002 | 0.809 | 1.5117 | 121 |
| fast | 0.1504 | 60.0001 | 0 | 5.513 | 0.997 | 0.563 | 1.4998 | 88 |

Figures 1 to 3 (doc/fig_tempco.png, doc/fig_startup.png, doc/fig_loop.png) were drawn by
tools/plot_datasheet.py from the make signoff run of commit 59820d3, with every block extracted.

![Trimmed output against temperature](doc/fig_tempco.png)

![Output at enable, 5 mA](doc/fig_startup.png)

![Loop gain at both breaks](doc/fig_loop.png)

## 4. Sign-off and commands

The project needs the `signoff` command, which runs the benches at every corner and holds each figure
to the PIGRA specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending, which CI prints.

The two commands below do all the set-up on a fresh machine with the kit and the EDA tools.

| Command | What it does |
|---|---|
| `make typical` | runs every bench once at the typical corner, side by side on every core, without mismatch samples, and prints the table of rows |
| `make test` | checks the generated core netlist and runs the project's own tests |

Further targets are listed below. `.ci/run` installs what it uses, runs the build, `make test`,
`make rules` and `make signoff`, and ends with a line of passed and failed steps.

| Target | What it does |
|---|---|
| `make layout` | draws the six analog blocks, extracts pigra_core and writes the netlist of it that the benches simulate |
| `make rules` | measures LU.b and the wide-metal spacing on every drawn block with tools/pigra_rules.py |
| `make signoff` | runs `signoff run` on every configuration in signoff/ (the macro and the six drawn blocks) side by side, as CI does, except the wide-input variant's |
| `make wide` | runs the wide-input variant's benches at the typical corner (section 6) |
| `make crossings` | runs every bench at the corner crossings and the MOS skews sf and fs outside CI, and lists the missed rows |
| `make loadstep` | runs 0.1 to 5 mA load steps at 47, 100 and 220 pF with edges from 5 us to 100 ns at the three corners outside CI |
| `make trim300` | runs the trim bench with 300 mismatch samples outside CI and prints the code histogram, the error after trim and the DC points' largest move |
| `make trim_crossings` | the same with 30 samples at each passive crossing (ss_bcs and ff_wcs), where the trim's range can run out |
| `make gates` | runs the macro with its logic's gates in transistors at the three corners outside CI |
| `make flops` | runs two kit flip-flops on a 2 ns and a 0.1 ns clock, the smallest case of ngspice's stop at a slow clock edge |
| `make plots` | draws the datasheet's figures and the layout plot (installs matplotlib 3.11.2 if it is missing) |
| `make ctrl` | runs the control logic's Icarus benches: the self-checking bench on the RTL and on the routed gates, and the reset test |
| `make flow` | runs the kit's stock OpenROAD flow on pigra_ctrl at the slow and fast corners (flow/run_flow.sh) |
| `make datasheet` | draws the figures and writes the datasheet's tables from the last sign-off run in build/signoff/pigra |

## 5. Operating notes

### 5.1 Trim

The trim code is chosen on each part at 27 C, 3.3 V and 1 mA, as the code whose output lies nearest 1.5 V.
The step is about 4.5 mV at the output and the code covers about ±16 mV around the untrimmed output, which
is centred on the mean of the mismatch samples, midway between codes 3 and 4. The benches choose the code
from points that the circuit settles to: the chosen code and its neighbours are each confirmed by 10 us
of transient, and the trim bench prints the step between those neighbours (trim_step_mv). In
`make trim300` on commit bde271a (extracted core, typical corner), the 300 samples chose codes 1 to 7
with a mean of 3.64 and a sigma of 1.24 codes, and lay within -0.156 to +0.155 % of 1.5 V after trim,
with every DC point within 2e-5 mV of its settled value and no run on ngspice's transient fallback. At
the process corners the range runs out; `make trim_crossings` and the datasheet (section 6) give how far.
Every sign-off run adds 0.1 pS from each node to ground (ngspice's rshunt), without which Newton met a
singular matrix in the core's divider at some mismatch samples; how the operating points were made to
hold is in doc/design_notes.rst, 2.28.

### 5.2 Loop and load steps

The loop is shown in doc/fig_loop.png. Broken at the pass gate, its phase dips to about -172 degrees near
20 kHz while the gain is still near 60 dB, which is within 8 degrees of conditional stability seen from
that break. The divider break, the margins at every corner and the load-step transients show the closed
loop settling.

The loop crosses over near 85 kHz and answers a load step in about a microsecond. Within a faster
edge, G follows OUT through Cm2, so the pass device's Vsg changes by the 0.75 V between the two loads
only as OUT moves with it, and that swing sets the dip and the release peak. `make loadstep` (on
commit 59820d3, every block extracted) steps the load from 0.1 to 5 mA and back with linear edges at
47, 100 and 220 pF. The table below gives its figures at 100 pF; the datasheet (section 4.4) gives the
other capacitances.

| Corner | Dip, 100 ns edges | Release peak, 100 ns edges | Release peak, 1 us edges | Fastest edge within 1.65 V |
|---|---|---|---|---|
| tt | -243 mV | 2.00 V | 1.595 V | 1 us |
| slow | -239 mV | 2.02 V | 1.602 V | 1 us |
| fast | -261 mV | 1.97 V | 1.587 V | 500 ns |

Over 47 to 220 pF the fastest such edge is 1 us or 500 ns (datasheet, section 4.4). The loop
bench's own step, whose kit switch releases the load faster, peaks at 2.04 to 2.15 V in the sign-off
run above. A designer who needs smaller steps must slow the load's edges. A clamp on OUT and a pull-up
on the pass gate were tried and not kept (doc/design_notes.rst, 2.19). The loop bench prints the
highest output over its step and release (loadstep_peak_v), which no row holds yet.

### 5.3 Start-up

pigra_start holds G at VDDA until the VCAS follower carries its current, which shows that the cascodes
have headroom. A soft start then lets the loop bring OUT up from near 0 V: a current into VB, which the
loop turns into an offset at OUT, fades as a 1/25 copy of the mirror current charges 4 pF. While the
pair's Q2 carries less than about 3.6 uA, which a 1/8 copy of NB senses, a kick of up to 8 uA pulls D, so
the second stage has current to pull G down while the pair is starved. In the sign-off run above the
output rises to 1.5 V with no overshoot above 1.501 V, at enable and on the start-up bench's 10 us VDDA
ramp with EN high, and is within 0.068 % of its final value 50 us after enable. Hold EN low until VDDA
has settled: with EN high, VDDA ramps of 3 us or less and of 300 us or more take OUT above 1.65 V
(failing). Those ramps were simulated with every block extracted, outside the repository's benches.
The rise is not monotonic: G is released about 1 us after enable, before VB's filtered copy has caught
up, and OUT can bump to 0.8 V before the soft start pulls it back. On a load release from 5 to 0.1 mA
with 100 ns edges the output rises to 1.93 to 2.15 V (section 5.2), above the 1.65 V that start-up is
held to; this is on the pending list.

At ff with wcs passives, 3.6 V and -20 C the 0.1 mA enable still shows the dead band of
doc/design_notes.rst (section 2.18): OUT leaves it near 27 us with a spike, which peaked at 1.500 to
1.525 V over the nominal run and six mismatch samples with the circuits of commit 1536d72 (`signoff
sim` of the start-up bench), against 1.559 to 1.578 V on commit 048242f, where one sample stopped
ngspice at the EN edge (section 2.34 gives both causes). `make crossings` runs that case beside the
crossings.

`make crossings` (doc/design_notes.rst, section 3) was run on commit 7cbf898 with every block drawn, at
the four crossings and the MOS skews sf and fs at 3.0 V and both temperature ends. Every row was met
except the stretch row psrr_100k. The closest to their limits were the start-up's highest Vce, 1.319 V
at ff with wcs passives and -20 C, and PSRR at 1 kHz, 73.3 dB at sf and 85 C, which read 57.4 dB before
the cascodes were widened (doc/design_notes.rst, 2.33).

### 5.4 HBT operating range

The unit currents (0.2 uA in each Q1 unit, 25 nA in each Q2 unit) put Vbe at 0.47 V (85 C) to 0.70 V
(-20 C) over the three corners, measured from the operating point. The kit fitted its npn13G2 model from
0.65 to 0.96 V, so the Q2 units lie below that range at every temperature and the Q1 units above about
0 C. The cascode sources rest 0.05 to 0.22 V below
VB, so Vce falls to about 0.26 V at the slow corner and 85 C, below the model's fitted 0.4 V. The tempco and
the trimmed accuracy are therefore extrapolations of the kit's model. Self-heating is turned off on the 441
pair units, which dissipate under 0.2 uW each. Magic's netlist of the drawn core takes the kit's default
selft=1, so layout/pigra_core_pex.py sets selft=0 again and drops the shorted dummy units, as LVS does.

### 5.5 Departures from the plan

- Cm2 and Rz sit in pigra_pass, after the gate break of the loop bench, so that no loop bypasses it.
- pigra_bias also holds the matched cascode bleeds, so it has ports C1 and C2. pigra_ls also holds the
  VDDD inverters that drive the trim switches, so it has ports TRIM0 to TRIM2 and T0 to T2.
- The mirror is 80 um2 a side and Cm1 is 24 pF. The capacitors were chosen from simulated loop gains at two
  breaks, not from a small-signal sizing model, which was not written.
- VCAS is VB plus the Vsg of a follower, with no resistor. A 5 pF capacitor holds it as the cascodes' AC
  ground, and VB is filtered at the follower's gate.
- Cbal (24 pF, C1 to VSS) matches Cm1, for supply rejection at 1 kHz. C1 sits on its bottom plate, as
  C2 does on Cm1's, so both take the same plate capacitance to the substrate.
- The divider is 19/43 units and draws 13 uA, to centre the trim.
- pigra_start also holds the soft start and the hold of G, and its kick senses the mirror current at NB,
  so it has ports NB, VCAS, FD and G.

### 5.6 Drawn blocks

Each analog block is drawn by its own script in layout/, from the kit's PCells and straight wires that
the script places (figure below, from left to right pigra_core, pigra_amp, pigra_pass, pigra_bias,
pigra_start and pigra_ls). layout/shapes.py holds the layers and the box, cut, port and tie calls that
every script uses.

- pigra_core (187 x 245 um): the 21 x 21 pair array has a Q1 unit at the centre of each 3 x 3 tile and
  a ring of dummy units. R1 with R2 and RT with RB are interdigitated rows of unit rppd with end
  dummies, followed by the trim segments, their switches and CF. C1 and C2 run on separate tracks with
  a VSS shield between them, which leaves 11 fF of coupling.
- pigra_amp (261 x 192 um): MP1 and MP2 are one row of ten 5 um fingers, a dummy at each end and the
  order MP1 MP1 MP2 MP2 MP2 MP2 MP1 MP1 between them, so their centroids coincide. MC1 and MC2 are six
  4 um units in the order dummy, MC1, MC2, MC2, MC1, dummy, and the C1 and C2 tracks are equal in
  length and layer with a VSS shield between them. A MIM may not exceed 5625 um2, so Cm1 and Cbal are
  each four 63 um units on one Metal5 plate, drawn alike, and CX is two units. The extraction gives
  176.8 fF on C1 and 177.5 fF on C2 (commit 59820d3).
- pigra_pass (97 x 71 um): MPASS is twenty 10 um fingers whose drains and sources are joined on 5.6 um
  bars of Metal3 and Metal4 that end at the OUT and VDDA pins. Worked out while it was drawn from the
  resistance that its own configuration extracts, 5 mA drops about 1.9 mV from the drains to the OUT
  pin and as much on VDDA, mostly in contacts and vias. G is on Cm2's top plate, so the substrate capacitance of the bottom
  plate falls on GZ. Rz, the four bleed units with end dummies, and the switches sit beside it.
- pigra_bias, pigra_start and pigra_ls (129 x 126, 118 x 105 and 115 x 54 um): rows of devices with
  Metal2 tracks above and below each row and one Metal3 spine a net, drawn by layout/rows.py from each
  script's table of rows. MBL1 and MBL2 share a source strip, as do MFD and MFS. In pigra_ls the thin
  oxide devices on VDDD and the thick oxide devices on VDDA sit in separate wells.

tools/pigra_rules.py (`make rules`) measures the farthest N+ point from a substrate tie as 17.3 um in
pigra_core, 7.0 um in pigra_amp, 5.0 um in pigra_pass, 6.6 um in pigra_bias, 6.4 um in pigra_start
and 7.0 um in pigra_ls, against the 20 um of LU.b, and finds no wide-metal spacing below its rule.
The routing between the blocks is not drawn: each net between blocks keeps an estimated capacitance
in cells/pigra.spice, from 10 to 60 fF.

![Drawn blocks](doc/fig_layout.png)

### 5.7 Control logic and model

pigra_ctrl (rtl/pigra_ctrl.sv) holds the trim register, reset to code 4, and passes en_req to EN through
two flip-flops; ready rises 600 clock cycles (60 us at 10 MHz) after EN and falls with it. Release rst_n
while en_req and trim_we are low. The kit's stock OpenROAD flow places and routes it at the slow and fast
corners with a 5% derate (flow/run_flow.sh). `make netlists` runs that flow, extracts its routed GDS with
Magic into the kit's transistors with the capacitance of the wiring (flow/extract_ctrl.sh), and compiles
the routed netlist for Icarus. Every run of the gates uses that one netlist, with its clock tree of kit
buffers.

The macro's run with its logic has two forms. In CI the cosim bench (benches/logic_cosim.sp) runs the
gates in Icarus inside ngspice's d_cosim, without the cells' delays, and drives EN and TRIM through the
kit's sg13g2_buf_1 in transistors at every corner. The same sequence with the gates in transistors
(benches/logic.sp) costs 88 to 121 minutes of CPU a corner, which CI cannot hold, so it runs outside CI as
`make gates`, whose results are recorded in section 3. The whole sequence was chosen over a short
gate-level window in CI. A window of a few microseconds would end inside the start-up, before OUT has
settled, so it could hold neither the ready check nor the trim step, and it is in the start-up that
every stop of ngspice with the gates in transistors was met (doc/design_notes.rst, 2.22). The cosim
bench holds the same rows, with the gates in Icarus, in CI.

The real-number model (model/pigra_model.sv) gives OUT from temperature, VDDA, load, EN and the trim code,
with a PTAT trim term, and reads its parameters from a file per corner. The model bench
(tools/pigra_model.py) fits them from transistor runs at the corner and compares the model with a separate
transistor sweep (model_agreement). The datasheet, doc/datasheet.rst, gives the equation and the fitted
parameters.

## 6. Wide-input variant

pigra_wide runs the unchanged macro from an internal rail VPRE of 3.0 V, made from VIN of 3.0 to 5.5 V
by a pre-regulator with its own reference, pigra_prereg. Above about 3.1 V of VIN the two supply
rejections add; between 3.0 and 3.1 V the pre-regulator is in dropout and VPRE is designed to follow
VIN less at most 100 mV at 5.2 mA. The kit has no drain-extended device, so the VIN-side devices take
their lowest gate level from a floating rail VSSH at VIN less about 3.0 V. The rule for every stacked
sg13_hv device is 3.3 V at DC and 3.6 V in transients.

```
VIN ──┬────────────┬──────────────┬─────────────────┐
    MPA (GP)     pigra_pre_rail  pigra_pre_ls      pigra_pre_amp: NMOS pair on VFB and VREFP,
      │ M          VSSH, VCN       EN to ENH_P..   VCN cascodes, PMOS mirror on VIN drives GA,
    MPB (VSSH)                                     Cm from VPRE, boost, shunt, start-up pull-down
      │                                            pigra_pre_ref: npn13G2 core, VREFP 1.21 V
VPRE ─┴── CPRE 92 pF ── RP1/RP2 (VFB) ── pigra (VDDA = VPRE) ── OUT
```

The variant has the macro's ports with VIN in place of VDDA.

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 5.5 V | input supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of EN and TRIM |
| VSS | ground | 0 V | common ground and substrate |
| EN | input | VDDD logic | high enables the pre-regulator and the macro; low turns both off and discharges VPRE and OUT |
| TRIM0 to TRIM2 | input | VDDD logic | the macro's trim code |
| OUT | output | 1.5 V | 0.1 to 5 mA, resistive, into 100 pF |

The variant is a first cut on transistors that does not run yet. Each of its blocks below was designed
in an ngspice bench of its own on its schematic, with ideal stand-ins for the others, outside the
repository's benches. Assembled, the pre-regulator finds no operating point with EN high: Newton, gmin
and source stepping fail at VIN 3.0 and 4.2 V (the values run to the end), and ngspice's transient
fallback ends in a wrong state (VSSH 2.8 V, VREFP 0 at VIN 4.2 V). With ideal stand-ins for the level
shifter and the reference (VREFP 1.208 V) and the rail as it was before its floor sink, the rest
converged at every VIN, with VPRE 2.987 V at 3.0 V and 3.020 V above and OUT at 1.50154 V at trim code
4 (doc/design_notes.rst, section 2.39). No locked row of the variant has been measured, and
signoff/pigra_wide.toml is left out of `make signoff`. The table below gives each block's state.

| Cell | Contents | State |
|---|---|---|
| pigra_pre_rail | three PMOS diodes from VIN to VSSH, sink, falling-VIN pull-down, VCN | DC within 2.80 to 3.07 V before its 20 MOhm floor sink was added; rising edges too slow (pending) |
| pigra_pre_ls | VIN-domain latch with VSSH clamps and VCN cascodes, VDDD-absent detector | every case of its bench met but one that stops ngspice (pending) |
| pigra_pre_ref | npn13G2 core of 5 and 40 units, VREFP about 1.21 V, light RC | unfiltered in the band (pending) |
| pigra_pre_amp | pair, cascodes, mirror, Cm, over-voltage boost, shunt, start-up pull-down | its bench's targets met with ideal VSSH, devices within 3.58 V in transients |
| pigra_pre_pass | MPA 1200 um, MPB 1000 um, divider, CPRE, keepers, discharge | its bench's targets met with ideal VSSH |
| pigra_prereg, pigra_wide | the blocks wired, with estimated wire loads | no operating point yet |

signoff/pigra_wide.toml includes the variant's locked table and adds its own rows: VPRE's range at the DC
points of the regulation bench, its start-up time and its recovery after a falling VIN step, PSRR from
VIN at 5.0 and 5.5 V, the current with EN low, and on every bench VPRE's highest value and the highest
|VGS|, |VGD|, |VGB| or |VDS| of any MOS over the run and at its DC points. The benches are in
benches/wide/: the macro's benches with VIN as the driven supply through 0.5 Ohm, loop_pre (the
pre-regulator's loop broken at its pass gate) and vin_stress (VIN ramps and steps, EN at 5.5 V and a
load release). Each writes its analyses to stress.raw, from which tools/pigra_stress.py takes the
device voltages. `make wide` runs them at the typical corner; until the operating point converges,
each operating point takes about 5 minutes of CPU in the transient fallback, and the figures are the
fallback's, not results.

## 7. Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block; pigra_core.spice is written by cells/gen_core.py |
| layout/ | one drawing script a block, their shared calls (shapes.py, and rows.py for the three small blocks) and the script that prepares the core's extracted netlist |
| benches/ | ngspice decks, the shared harness and control scripts; benches/wide/ holds the wide-input variant's decks |
| tools/pigra_meas.py | measurements that the benches' post scripts print |
| tools/pigra_stress.py | device terminal voltages, npn13G2 Vce and VPRE from the wide benches' raw files |
| tools/pigra_rules.py | the own LU.b and wide-metal spacing measurement |
| tools/plot_datasheet.py, tools/plot_layout.py | datasheet figures and the layout plot |
| tools/datasheet_table.py | the datasheet's row and model tables from a sign-off run |
| tools/pigra_model.py | the model bench: fit, Icarus run and comparison with the transistors |
| rtl/ | pigra_ctrl, the control logic |
| model/ | the real-number model of the output |
| tb/ | the control logic's Icarus testbenches and their script |
| flow/ | the stock OpenROAD flow script for pigra_ctrl, its settings and the extraction of its routed GDS |
| signoff/ | the sign-off configurations, the locked limits and the pending list; signoff/gates/ and signoff/loadstep/ hold the configurations of `make gates` and `make loadstep` |
| tests/ | tests of the measurements, rule script and control scripts, their cases and the planted faults |
| doc/ | datasheet, design review record, design notes and datasheet figures |
