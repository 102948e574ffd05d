# PIGRA: trimmed 1.5 V reference and regulator on IHP SG13G2

PIGRA is a low-noise 1.5 V reference and regulator in one loop, for the column ADC references of an
image sensor. It runs from VDDA of 3.0 to 3.6 V over -20 to 85 C and drives 0.1 to 5 mA into 100 pF.
A Brokaw pair of npn13G2 transistors is the loop's input pair, so no MOS amplifier's offset or flicker
noise is multiplied into the output. A 3-bit trim of the PTAT resistor, chosen at 27 C and 3.3 V, sets
the output to 1.5 V on each part.

This is the first cut of the whole macro in transistors. Every block is a hand-written SPICE subcircuit
simulated in ngspice on the kit's models, and no block is drawn yet.

## 1. Block diagram

The signal path is shown below. The start-up, bias and enable blocks act on D, VCAS and NB.

```
VDDA ──┬─────────────┬──────────────────┬──────────────────────┐
     MP1 ═════════ MP2                 MP3 (stage 2)          MPASS ── 25 kOhm bleed
       │ D (diode)   │ X ── CX ── VDDA   │ G ──────────┬─────── │
     MC2           MC1                 MN3 (NB)     Rz + Cm2 ─ OUT ── 100 pF and load
       │ C2 ── Cm1 ─────────── OUT       │                       │
     Q2 (392 units)  Q1 (49 units)     VSS                   RT ║ CF
       │ R1          │                                           │
       └──── E ──────┘          bases of Q1 and Q2 ── VB ────────┤
             │                                                   RB
             R2 + trim (TRIM[2:0]) ── VSS                        VSS

VCAS = VB + Vsg(MPF) + ROFF current, filtered by 5 pF; MC1 and MC2 take VCAS, MN3 takes NB.
```

The loop has three gain stages: the pair into X, MP3 into G and MPASS into OUT. Cm2 with Rz across
the pass device splits the G and OUT poles. Cm1 feeds OUT back into C2, the cascode source on the Q2
side, where the mirror inverts it into negative feedback. CX sets the gain of that inner loop, and CF
across RT cancels the base capacitance at VB.

## 2. Ports

The macro has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of EN and TRIM |
| VSS | ground | 0 V | common ground and substrate |
| EN | input | VDDD logic | high enables; low turns every branch off and discharges OUT |
| TRIM0 to TRIM2 | input | VDDD logic | trim code; a set bit adds its segment to R2 and raises VOUT by about 4.5 mV per step |
| OUT | output | 1.5 V | 0.1 to 5 mA into 100 pF |

## 3. Results

RESULTS

## 4. Sign-off and commands

The project needs the `signoff` command, which runs the benches at every corner and holds each figure
to the PIGRA specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending, which CI prints.

The two commands below do all the set-up on a fresh machine with the kit and the EDA tools.

| Command | What it does |
|---|---|
| `make typical` | runs every bench at the typical corner and prints the table of rows |
| `make test` | checks the generated core netlist and runs the project's own tests |

Further targets are `make signoff` (every corner, as CI runs it), `make crossings` (corner crossings
outside CI) and `make plots` (the datasheet's figures). `.ci/run` installs what it uses, runs the build,
`make test` and `make signoff`, and ends with a line of passed and failed steps.

## 5. Operating notes

NOTES

## 6. Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block; pigra_core.spice is written by cells/gen_core.py |
| benches/ | ngspice decks, the shared harness and control scripts |
| tools/pigra_meas.py | measurements that the benches' post scripts print |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and control scripts, their cases and the planted fault |
| doc/ | design review record, design notes and datasheet figures |
