.. ----------------------------------------------------------------------------
.. design_notes.rst : PIGRA design failures, causes and fixes
.. ----------------------------------------------------------------------------

===================
PIGRA design notes
===================

1. Operating point
==================

The core's zero-tempco point was taken from one sweep before RT/RB was fixed. The
sweep held the two collectors at 2.0 V and balanced their currents with an ideal
loop, outside the product netlist. R2 of 80 um of 1 um rppd gave VB = 1.038 V
and a box tempco of 11 ppm/C over -20 to 85 C, against 195 ppm/C at 70 um and
158 ppm/C at 90 um. The core therefore uses 2 R2/R1 = 7.3 with the trim at
mid-range, which is 11 and 3 units of a 1.82 kOhm rppd.

2. Failures met on the way
==========================

Each failure below is given with the run that showed it, its cause and its fix.
The runs are ``signoff sim`` on the schematic at the named corner.

2.1 Dummy transistors stall the operating point
-----------------------------------------------

Seen in the trim bench with mismatch (tt, 30 samples): half the samples fell
back to ngspice's transient operating point and ran for more than ten minutes.
Gmin and source stepping both failed with a singular matrix at the internal
emitter of a dummy npn13G2 whose terminals were all on VSS. Fix: the dummy ring
is layout only and is left out of the netlist, the decks set nodesets on the
main nodes, and the trim search steps all codes in one DC sweep so that each
code starts from the previous solution. The 30 samples then run in under a
minute.

2.2 Cascode sources below VB
----------------------------

Seen in the first operating point (tt, 27 C): C1 and C2 sat 20 mV below VB
instead of about 0.2 V above it. The PMOS follower that makes VCAS has no body
effect, while the cascodes' sources sit near 1 V above their bulk. Fix: ROFF of
176 kOhm in the follower adds about 0.2 V.

2.3 Second stable state with the cascodes starved
-------------------------------------------------

Seen in the regulation bench (tt, -20 C, 5 mA): the output settled at 1.758 V.
The follower's current was copied from the mirror, so with the mirror off VCAS
sank to 0.69 V, the cascodes starved, C1 fell to 0.16 V and the saturated pair
drew enough base current to hold VB at 0.956 V. The start-up circuit saw VB above
its threshold and stayed released. Fix: the follower is fed by a long-channel
PMOS from VDDA that is on whenever the macro is enabled.

2.4 A loop that bypasses the gate break
---------------------------------------

Seen in the loop bench (tt, 27 C): the margin at the pass gate read 441 degrees.
With Cm2 inside pigra_amp, G drove OUT through Cm2 and the pair drove G back
through MP3, a positive loop that never crossed the break. The opened loop had a
right-half-plane pole near 50 Hz, so its Bode plot meant nothing. Fix: Cm2 and
Rz were moved into pigra_pass, after the break.

2.5 Outer loop margin
---------------------

Seen in the loop bench at the divider break (tt, 27 C): 16 to 21 degrees of phase
margin and 3 to 6 dB of gain margin with Cm1 8 pF, CX 16 pF, Cm2 15 pF and Rz
2 kOhm. Variants were run on a reduced loop bench (both breaks at 0, 0.1 and
5 mA, tt, 27 C) and are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Variant
     - Divider break (deg)
     - Gate break (deg)
     - Gain margin (dB)
   * - Cm2 moved to pigra_pass, first sizes
     - 16 to 21
     - 19 to 26
     - 3.4
   * - Cm2 5 pF
     - 27 to 29
     - 43 to 54
     - 3.7
   * - Cm1 16 pF, Cm2 7 pF
     - 48 to 49
     - 48 to 73
     - 5.3
   * - as above, Rz 4 kOhm
     - 48 to 49
     - 52 to 76
     - 5.4
   * - as above, CX 32 pF
     - 26 to 27
     - 71 to 88
     - 4.3
   * - Cm1 24 pF, Cm2 7 pF
     - second crossing
     - 34 to 64
     - 5.6
   * - second stage at twice the current
     - second crossing
     - 29 to 67
     - 5.3
   * - mirror 80 um2 a side, Cm1 24 pF, Rz 4 kOhm
     - 56
     - 52 to 80
     - 5.6
   * - as above, 5 pF on VCAS
     - 61 to 62
     - 53 to 93
     - 18.1

The gain margin stayed near 5 dB in every variant because the loop gain flattened
at about -5 dB between 0.3 and 1.6 MHz. VB reached OUT through the VCAS
follower, the cascode sources and Cm1, with the sign opposite to the main path.
Fix: 5 pF on VCAS, which with ROFF makes a pole near 180 kHz. The mirror was cut
to 80 um2 a side because its gate capacitance put the D pole inside the Cm1
loop's crossover, and Cm1 was raised to 24 pF to bring the outer crossover near
100 kHz.
