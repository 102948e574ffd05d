.. ----------------------------------------------------------------------------
.. datasheet.rst : PIGRA datasheet
.. ----------------------------------------------------------------------------

===================================================
PIGRA trimmed 1.5 V reference and regulator
===================================================

1. Description
==============

PIGRA is a low-noise 1.5 V reference and regulator in one loop on IHP SG13G2,
for the column ADC references of an image sensor. It runs from VDDA of 3.0 to
3.6 V over -20 to 85 C and drives 0.1 to 5 mA into 100 pF.

The loop's input pair is a Brokaw cell of npn13G2 transistors: Q1 of 49 unit
devices and Q2 of 392, with R1 in the emitter of Q2 and R2 from the common
emitter to VSS. The pair's collectors drive a PMOS mirror through sg13_hv
NMOS cascodes, a common-source second stage drives the gate of the sg13_hv
PMOS pass device, and the divider RT/RB closes the loop from OUT to the bases.
No MOS amplifier sits in the signal path, so no MOS offset or flicker noise is
multiplied into the output. Nested Miller compensation sets the loop. The
cascodes hold every npn13G2 collector-emitter voltage at 1.2 V or less in
steady state.

A 3-bit binary-weighted trim of rppd segments in series with R2 sets the
output to 1.5 V on each part. A start-up circuit, a soft start and an enable
with a level shifter from VDDD surround the core. The control logic
pigra_ctrl holds the trim code and sequences the enable on VDDD.

Every analog block is drawn from the kit's cells, passes the kit's DRC and
LVS, and is simulated from its extracted netlist in every figure of this
datasheet. The routing between the blocks is not drawn yet, and its
capacitance is estimated.

2. Ports
========

2.1 Macro
---------

The macro has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 15 12 18 55

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply of EN and TRIM
   * - VSS
     - ground
     - 0 V
     - common ground and substrate
   * - EN
     - input
     - VDDD logic
     - high enables; low turns every branch off and discharges OUT
   * - TRIM0 to TRIM2
     - input
     - VDDD logic
     - trim code; a set bit adds its segment to R2 and raises OUT
   * - OUT
     - output
     - 1.5 V
     - 0.1 to 5 mA, resistive, into 100 pF

With VDDD absent the level shifter resolves to off, so the macro stays
disabled and OUT stays discharged.

2.2 Control logic
-----------------

pigra_ctrl is synthesised, placed and routed in the kit's sg13g2 standard
cells on VDDD, with a clock tree of five sg13g2_buf_2. Its
ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz configuration clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en_req
     - input
     - asynchronous enable request, synchronised in two flip-flops
   * - trim_we, trim_d[2:0]
     - input
     - write the trim register on a rising clock edge
   * - en
     - output
     - to EN of the macro, reset value 0
   * - trim[2:0]
     - output
     - to TRIM2 to TRIM0 of the macro, reset value 3'b100
   * - ready
     - output
     - high 600 clock cycles after en rises, low together with en

3. Operating conditions
=======================

The figures of this datasheet hold over the conditions below. The sign-off
corners combine them as the table in section 4.1 shows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDDA
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -20 C
     - 27 C
     - 85 C
   * - Load current
     - 0.1 mA
     - 1 mA
     - 5 mA
   * - Load capacitance
     - 100 pF
     - 100 pF
     - 100 pF
   * - clk
     -
     - 10 MHz
     - 10 MHz

The load is resistive. A load that keeps drawing its current as OUT falls,
such as a current sink, takes the npn13G2 Vce above 1.4 V when EN falls at
5 mA and -20 C (failing). That case was simulated with every block
extracted, outside the repository's benches. The benches load OUT with a
resistor of 1.5 V over the load current, and the load-step bench of section
4.4 adds a 4.9 mA current source to it while EN stays high.

4. Electrical characteristics
=============================

4.1 Corners
-----------

Every row is simulated at the three corners below. Rows whose figure moves
with temperature also run at -20 and 85 C at every corner, which covers slow
and hot at the lowest supply. The trim rows hold 30 fixed-seed mismatch
samples at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 14 12 14

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDDA
     - VDDD
     - Temperature
   * - tt
     - typical
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - -20 C
   * - fast
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 85 C

4.2 Rows
--------

The table below holds every row of the sign-off configuration with its
limit, its typical figure (the median of the typical corner's values) and
its worst figure over the corners, from the make signoff run of commit 59820d3. The last column names the
netlist that each figure comes from. Rows after the loop's gain margin are the
project's own.

.. include:: datasheet_rows.rst

4.3 Drawn blocks
----------------

Each analog block has a configuration of its own, which holds its DRC, its
LVS and one row with that block extracted and the others as plain SPICE. The
table below is from the same run. Wiring is the capacitance that the
extraction adds inside the block.

.. include:: datasheet_blocks.rst

4.4 Load steps
--------------

The table below gives the output on a load step from 0.1 to 5 mA and back,
both edges linear, at the three corners (make loadstep on commit 59820d3,
every block extracted). The dip and the release peak are given for 100 ns
edges, and the last column gives the fastest edge of 5 us, 2 us, 1 us, 500
ns, 200 ns and 100 ns that keeps OUT within 1.65 V on the release.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 22 26

   * - Corner
     - Load capacitance
     - Dip, 100 ns edges
     - Release peak, 100 ns edges
     - Fastest edge within 1.65 V
   * - tt
     - 47 pF
     - -235 mV
     - 2.03 V
     - 1 us (1.598 V)
   * - tt
     - 100 pF
     - -243 mV
     - 2.00 V
     - 1 us (1.595 V)
   * - tt
     - 220 pF
     - -250 mV
     - 1.95 V
     - 500 ns (1.648 V)
   * - slow
     - 47 pF
     - -236 mV
     - 2.05 V
     - 1 us (1.605 V)
   * - slow
     - 100 pF
     - -239 mV
     - 2.02 V
     - 1 us (1.602 V)
   * - slow
     - 220 pF
     - -238 mV
     - 1.98 V
     - 1 us (1.596 V)
   * - fast
     - 47 pF
     - -253 mV
     - 2.01 V
     - 1 us (1.591 V)
   * - fast
     - 100 pF
     - -261 mV
     - 1.97 V
     - 500 ns (1.647 V)
   * - fast
     - 220 pF
     - -271 mV
     - 1.93 V
     - 500 ns (1.637 V)

Within a 100 ns edge the loop cannot act, because it answers in about a
microsecond. G is a high-impedance node tied to OUT through Cm2, so it
follows OUT, and MPASS's Vsg changes by the 0.75 V that the two loads need
only as OUT moves with it. That gate swing through Cm2, not the charge on
the load capacitance, sets the dip and the release peak, so a larger load
capacitance lowers the peak only a little and deepens the dip slightly as
it slows the loop. A load that changes over 1 us or more keeps OUT within
1.65 V at every corner and capacitance. The loop's margins are signed off at 100 pF alone,
so the runs at 47 and 220 pF give the step and not the margin.

5. Enable and control
=====================

EN high starts the macro from the same state every time, because EN low holds
the pass gate at VDDA and discharges OUT. The output is within 1% of its final
value within the time that the start-up row gives, and it does not pass
1.65 V on the way up at enable. Hold EN low until VDDA has settled: with EN
high, VDDA ramps of 3 us or less and of 300 us or more take OUT above 1.65 V
(failing), and the start-up bench's 10 us ramp kept it within 1.501 V. The
10 us figure is from the sign-off run of section 4.2, and the other ramps
were simulated with every block extracted, outside the repository's benches.

pigra_ctrl passes en_req through two flip-flops, so en rises on the second
rising clock edge after en_req is sampled high and falls the same way. ready
rises on the 600th rising edge after en rises (60 us at 10 MHz), which leaves
margin over the longest settling time found at the corners and crossings. It
falls in the same clock edge as en. A trim write (trim_we high with trim_d on
a rising edge) takes effect on that edge, whether en is high or low.

rst_n is applied and released without a clock. Release it while en_req and
trim_we are low: every register then already holds its reset value, so a
release close to a clock edge cannot leave a flip-flop between states.

The logic is checked by a self-checking Icarus testbench around the
real-number model, on the RTL and on the routed gates, by an Icarus
reset test with every input unknown, and by the kit's stock OpenROAD flow at
its slow and fast corners with a 5% derate. In the co-simulation bench the
routed gates run in Icarus inside ngspice and drive EN and TRIM of the
transistor-level macro through the kit's sg13g2_buf_1 in transistors, at
every corner: en_req starts the macro, ready rises 60 us after EN with OUT
settled, and a trim write moves OUT by one step. The same sequence with the
routed gates in transistors, extracted with their wiring, runs outside CI and
gives the same figures within 2 ns and 0.1 % (section 9).

6. Trim procedure
=================

The trim code is chosen on each part at 27 C, VDDA of 3.3 V and 1 mA:

1. Enable the macro with the reset code 3'b100 and let it settle.
2. Measure OUT at each of the codes 0 to 7.
3. Keep the code whose output lies nearest 1.5 V, the lower code on a tie.
4. Write it with trim_we and trim_d.

The step is about 4.5 mV at the output and grows with absolute temperature,
because a segment adds to the PTAT voltage across R2. The untrimmed output is
centred on the mean of the mismatch samples, midway between codes 3 and 4, so
the code covers about 16 mV each way. The 3-bit range is sized for mismatch
at the typical process. In 300 typical samples the codes ran from 1 to 7,
with a mean of 3.64 and a sigma of 1.24 codes, and the output after trim
lay within -0.156 to +0.155 % (make trim300 on commit bde271a, extracted
core).

At the process corners the range runs out, as the table below shows for 30
mismatch samples at each of the two crossings of process and passives
(make trim_crossings on commit bde271a, extracted core, trimmed at 27 C and
3.3 V). Against the typical corner, the untrimmed output moves about
+17 mV at the first and -13 mV at the second, close to the ends of the
range, so the samples beyond it keep the end code and their error.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Crossing
     - Samples at the end code
     - Output after trim
     - Outside ±0.5 %
   * - ss MOS, bcs resistors and capacitors, wcs HBT
     - 23 at code 0
     - -0.130 to +0.721 %
     - 2 of 30
   * - ff MOS, wcs resistors and capacitors, bcs HBT
     - 12 at code 7
     - -0.760 to +0.134 %
     - 2 of 30

7. Real-number model
====================

model/pigra_model.sv gives the output for the chip's simulations:

.. math::

   V_{OUT} = V_0 + S\,(code - 4)\,\frac{T + 273.15}{300.15} + A_1 (T - 27)
             + A_2 (T - 27)^2 + K_L (V_{DDA} - 3.3) - R_O I_{LOAD}

with a first-order rise of time constant tau after EN rises and 0 V while EN
is low. Its parameters are read from a file for each corner, named by the
plusarg ``+pigra_params``. The model bench writes the file at each corner from
transistor simulations of the macro with every block extracted, runs the model
in Icarus, and compares it with a separate transistor sweep from -20 to 85 C
in 5 C steps at codes 0, 7 and the searched code, at 1 mA and the corner's
supply. tau is set so that the model reaches 1% in the same time as the
transistors after enable. The parameters from the make signoff run of commit 59820d3 are given below.

.. include:: datasheet_model.rst

8. Typical curves
=================

Figures 1 to 7 are drawn by tools/plot_datasheet.py from the make signoff run of commit 59820d3,
with every block extracted. Figure 8 is drawn by tools/plot_layout.py from the six blocks' layouts.

.. figure:: fig_tempco.png

   Figure 1. Trimmed output against temperature at the three corners, 1 mA

.. figure:: fig_noise.png

   Figure 2. Output noise density at 1 mA

.. figure:: fig_psrr.png

   Figure 3. Supply rejection at 5 mA and 3.0 V

.. figure:: fig_loop.png

   Figure 4. Loop gain and phase at the divider and pass-gate breaks

.. figure:: fig_startup.png

   Figure 5. Output at enable, 5 mA

.. figure:: fig_loadstep.png

   Figure 6. Output on a 0.1 to 5 mA load step and its release, 100 ns edges

.. figure:: fig_model.png

   Figure 7. Real-number model against the transistors

.. figure:: fig_layout.png

   Figure 8. Drawn blocks, from left to right pigra_core, pigra_amp,
   pigra_pass, pigra_bias, pigra_start and pigra_ls, bottoms aligned

9. Caveats
==========

The unit currents put Vbe of the pair at about 0.47 to 0.70 V over the
corners, while the kit fitted its npn13G2 model from 0.65 to 0.96 V. The Q2
units lie below that range at every temperature and the Q1 units above about
0 C, so the tempco and the trimmed accuracy are extrapolations of the kit's
model.

Output noise is estimated from ngspice's .noise at the DC operating point.
ngspice's devices are silent in a transient, so the noise of the running
logic and of load steps is not included.

On a load release from 5 to 0.1 mA with 100 ns edges the output rises to
1.93 to 2.05 V at the three corners (section 4.4), and in the loop bench,
whose kit switch releases the load faster, to 2.04 to 2.15 V over the
corners at -20 and 85 C (2.15 V at the slow corner and 85 C, in the same
run as section 4.2). That is above the 1.65 V that start-up is held to, and no row holds
it yet. Edges of 1 us keep OUT within 1.65 V.

With pigra_ctrl's gates in transistors, ngspice stops with "timestep too
small" at a clock edge during the start-up unless the time step is capped at
2 ns. So capped, the macro with its routed and extracted gates ran the whole
sequence at the three corners in 88 to 121 minutes of CPU each (make gates on
commit 53b00e7, on the macro's schematics with the core extracted), with
every row met: EN 0.150 to 0.151 us after en_req, ready 60.000 us after EN
with OUT settled, and a trim write whose step is 0.993 to 1.002 of the DC
step. These runs are too long for the sign-off run, which holds the same
sequence with the gates in Icarus. They came before the rshunt option and
the confirmed trim search, and were not run again.

PSRR at 100 kHz misses the 35 dB stretch row, because the loop crosses over
near 85 to 100 kHz and has no gain left there.

While the macro is disabled, the mirror's output X has no DC path, so its
voltage at enable is set by leakage. In ngspice it sits at 1.33 V, or near
0 V with the rshunt option, and with that option the highest Vce in the
run with the control logic at the slow corner rose from 0.809 to 0.947 V,
within the 1.4 V row.

The simulated output is defined to about 0.1 mV. Settled points of the same
sample and code reached by different paths, and by different simulator
settings, lie up to 0.11 mV apart. Every sign-off run adds 0.1 pS from each
node to ground (rshunt), without which Newton fails at some mismatch
samples.

10. Wide-input variant
======================

pigra_wide runs the macro from an internal rail VPRE of 3.0 V, made from VIN
of 3.0 to 5.5 V by the pre-regulator pigra_prereg, with the macro's ports and
VIN in place of VDDA (README, section 6). Two stacked sg13_hv PMOS (MPA on
the loop's gate GP, MPB on a floating rail VSSH at VIN less about 3.0 V)
pass the current, an NMOS pair with VCN-gated cascodes compares VPRE / 2.5
with an npn13G2 reference of about 1.21 V, and a comparator on VPRE drives a
boost into GA and a shunt on VPRE against overshoot. EN low turns both the
pre-regulator and the macro off and discharges VPRE.

This is a first cut on transistors. The assembled pre-regulator has no
converging operating point with EN high yet, so none of the variant's rows
has been measured and no figure of this section is a result of the
variant. The figures below come from ngspice benches of each block alone on
its schematic at tt and 27 C, with ideal stand-ins for the blocks around
it, outside the repository's benches.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Block figure
     - Value
   * - VPRE, VIN 3.1 to 5.5 V, 0.1 to 5.2 mA, ideal load
     - 2.995 to 3.000 V
   * - VPRE at VIN 3.0 V, 5.2 mA (dropout)
     - 2.940 V
   * - Pre-regulator phase margin with the macro as load, 0.1 to 5 mA,
       3.3 and 5.5 V
     - 61.1 deg or more
   * - PSRR from VIN to VPRE at 5.0 V, 1 kHz and 100 kHz
     - 94.2 dB and 42.4 dB
   * - VPRE peak on a VIN step from 3.0 to 5.5 V in 1 us, 5 mA, the
       macro as load
     - 3.45 V
   * - VREFP over tt, ss and ff, -20 to 85 C, VIN 3.0 to 5.5 V (before
       its filter was reduced to a light RC)
     - 1.2076 to 1.2207 V
   * - VIN - VSSH at DC, tt 27, ss -20 and ff 85 C, VIN 3.3 to 5.5 V
       (before the rail's 20 MOhm floor sink was added)
     - 2.80 to 3.07 V

The floating rail follows a rising VIN too slowly (VIN - VSSH reached
4.65 V on a 1 us step in its own bench), and the reference is not filtered
inside the band. Both stand on the pending list with the operating point of
the whole.
