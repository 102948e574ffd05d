.. ----------------------------------------------------------------------------
.. design_review.rst : PIGRA design review findings and their coverage
.. ----------------------------------------------------------------------------

==========================
PIGRA design review record
==========================

1. Scope
========

The plan of PIGRA was reviewed before any circuit was drawn, by hand calculation
from the specification, the plan and the kit's model cards. A second reading of
the plan added one case on the loop bench (4b). A review of the first cut ran
the benches at further corners, crossings and 300 mismatch samples and added
findings 11 to 14. Findings 26 to 30 were met while the control logic, the
model bench and the benches of the macro with its logic were built, and were
not reviewed by others. A review of the drawn core and the logic ran CI on a
clean clone, read the configurations and the pending list, reran the failing
cases by hand and added findings 31 to 33. Findings 34 to 39 were met in the
gate-level runs and in the trim bench at the passive crossings, and findings
43 to 52 while the five other blocks were drawn and the crossings were run
again; they were not reviewed by others. Findings 53 to 57 carry the
review of the wide-input variant's plan (its findings 43 to 47), and 58 to
60 were met while its first cut was built; none of them was reviewed by
others. The table in section 2 keeps each
finding with its failing case, its severity, the fix or the reason for none, and
the bench or run of this project that covers it. The fixes ease no limit of the
PIGRA specification.

Severity is given as blocking (a row of the specification fails), eroding (a
margin falls short of its target) or caveat (a figure rests on an assumption that
is stated, not removed).

2. Findings
===========

The findings are listed below in the order of the review. Benches are those of
signoff/pigra.toml and run at every corner unless the row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical, 27 C: with 2 R2/R1 = 10.4 the kit's npn13G2 puts VB at 1.19 V
       rising 0.5 mV/K, a box tempco near 430 ppm/C.
     - Blocking
     - VB is placed at the kit's zero-tempco point. A core sweep with an ideal
       balancing loop gave VB = 1.038 V and 11 ppm/C over -20 to 85 C with R2
       of 80 um of 1 um rppd. The core uses R1 of 3 and R2 of 11 unit
       resistors, RT/RB of 25/56 units.
     - tempco bench (tc_ppm); trim bench, 30 samples (vout_err_pct)
   * - 2
     - Any corner, EN rising: VCAS from VSS is up before the pair conducts and
       Cm1 couples OUT into C2, so Vce of Q2 reaches 1.5 to 2.1 V.
     - Blocking
     - VCAS comes from a PMOS follower on VB, so C1 and C2 stay within 0.05 to
       0.22 V below VB in every state, and the highest Vce in any bench is
       1.01 V. Matched 0.5 uA bleeds hold both cascode sources. The follower's
       current is independent of the mirror (design notes 2.3 and 2.10).
     - startup bench (vce_max_v at -20 and 85 C); every bench prints vce_max_v
   * - 3
     - 27 C, 0.1 to 5 mA, Cm1 2 pF, Cm2 7 pF: the mirror pole at D and the C2
       pole lie inside the Cm1 loop, which oscillates near 4 to 6 MHz.
     - Blocking
     - CX of 16 pF from X to VDDA, a smaller mirror (80 um2 a side) to move the
       D pole up, and capacitors chosen from simulated loop gains at two breaks
       (design notes 2.5 and 2.12). The small-signal sizing model of the plan
       was not written.
     - loop bench (pm_deg, gm_db, pm_noload_deg, ring_ratio)
   * - 4
     - The loop gain broken at VB shows about 110 degrees of margin for the
       oscillating circuit of finding 3.
     - Blocking
     - The loop is broken at the pass gate, the gain margin is printed, and a
       0.1 to 5 mA load step prints its ring-down. Cm2 is placed after the gate
       break so that no loop bypasses it (design note 2.4).
     - loop bench; tests/test_ctl.py checks the probe on a known loop
   * - 5
     - No load: MPASS carries only the divider's current, its gm falls to 0.3 to
       0.6 mS and the output pole drops below the unity-gain frequency.
     - Blocking
     - A 60 uA bleed of 25 kOhm rppd in pigra_pass. The no-load margin is an
       own row.
     - loop bench (pm_noload_deg); iq bench (iq_ua)
   * - 6
     - ss, 85 C, 3.0 V, 5 mA: the pass device's drive falls to 0.56 of its cold
       value and MN3 leaves saturation.
     - Blocking
     - MPASS is 200 um / 0.45 um, about 1.6 V of Vsg at 5 mA slow and hot, which
       leaves G more than 1 V above MN3's limit.
     - regulation and psrr benches at -20 and 85 C at every corner; make
       crossings (fast and hot at 3.0 V)
   * - 7
     - 441 bases put about 1.5 pF on VB behind 32 kOhm, a pole near 3.3 MHz.
     - Eroding
     - CF of 3.46 pF across RT makes a compensated divider.
     - loop bench, divider break
   * - 8
     - The model's trim step is constant while the trim acts on the PTAT term:
       1.4 to 3.5 mV of error at the temperature ends.
     - Blocking
     - The model's trim term is S (code - 4) (T + 273.15) / 300.15, and the
       model bench compares the model with the transistors at codes 0, 7 and
       the searched code.
     - model bench (model_agreement); planted fault trim_segment_length
   * - 9
     - VDDA 3.3 V with VDDD at 0 V: a latch shifter can power up on and the trim
       gates select the longest R2.
     - Eroding
     - pigra_ls resolves to off without VDDD; its latch has a bleeder that only
       a driven input can overcome.
     - iq bench (iq_novddd_ua, vout_novddd_max_v)
   * - 10
     - 25 nA in each Q2 unit and 0.2 uA in each Q1 unit put Vbe at 0.5 to 0.64 V,
       below the 0.65 to 0.96 V over which the kit fitted its npn13G2 model.
     - Caveat
     - None. The unit count follows from the kit's per-instance mismatch. The
       datasheet states that the tempco is an extrapolation of the model.
     - README, section 5
   * - 4b
     - The phase margin taken at the pass gate with Cm2's local loop closed
       through the break: the gate break passes while the divider loop has
       about 12 degrees, and the ring-down has no limit.
     - Blocking
     - The loop bench also breaks between OUT and the top of RT and CF, with Cm1
       and Cm2 connected, and pm_deg is the lower of the two. The first cut
       showed this case: 16 to 21 degrees at the divider break. The ring-down
       has an own limit of 0.5, each swing at most half the one before.
     - loop bench (pm_deg, load_step_ringdown)
   * - 11
     - EN rising at 0.1 or 5 mA, and the VDDA ramp with EN high, at every corner
       tried: OUT peaks at 2.5 to 3.2 V, because G falls while the pair, its
       cascodes and VCAS are still down. OUT feeds 1.2 V devices.
     - Blocking
     - pigra_start holds G at VDDA until the VCAS follower carries its
       current, then a soft start fades a 44 uA current into VB as a copy of
       the mirror current charges 4 pF (design notes 2.11). OUT peaks at
       1.500 to 1.501 V with the extracted core at every corner.
     - startup bench (startup_overshoot at -20 and 85 C, every corner)
   * - 12
     - Regulation bench at fs, -20 C, 3.0 V, 5 mA: -6.9 % from ngspice's
       transient fallback where the circuit settles at +0.14 %; in 300 trim
       samples, three read -2 to -10 % and one search chose a wrong code.
     - Blocking
     - A starting guess at OUT and VB for every DC bench, and a 10 us
       transient from each DC point whose change of OUT is held to 0.1 mV
       (design notes 2.13). The failing case converges to +0.135 %.
     - op_confirmed rows of the trim, tempco, regulation, noise and PSRR
       benches; make trim300
   * - 13
     - 300 typical samples chose codes with a mean of 2.45 against a range
       centred on 3.5; three needed a code below 0.
     - Eroding
     - The divider is 19/43 units instead of 25/56, which lowers the untrimmed
       output by one step (design notes 2.14).
     - trim bench, 30 samples; make trim300, recorded in the design notes
   * - 14
     - Slow, 85 C, 3.0 V, 5 mA: PSRR at 1 kHz 56.6 dB against 55.
     - Eroding
     - Cbal of 24 pF from C1 to VSS matches Cm1, so the supply's movement of
       the cascode sources no longer reaches X as an input error (design
       notes 2.15).
     - psrr bench (psrr_1k at -20 and 85 C, every corner)
   * - 15
     - Review of the soft start, tt, 27 C: a 5 to 0.1 mA load release during
       the fade lifts OUT from 1.31 to 1.87 V; in steady state the release
       step is +0.55 to +0.61 V. The 1.65 V row covers start-up only.
     - Caveat
     - Five attempts, among them a release pull-up on the pass gate, are in
       design notes 2.19; none was kept. Findings 19 to 25 are the review
       of the pull-up.
     - loop bench (loadstep_peak_v, printed); listed in signoff/pending
   * - 16
     - Review of the soft start, fast, -20 C, 3.6 V: the ready detector
       compares VCAS with VBF, which lags VB by 0.8 us, so G is released
       early and OUT bumps to 0.79 V before the soft start pulls it back.
     - Eroding
     - None yet. The detector's reference can be taken from VB, or the
       release of LAG delayed by a few time constants of RG and CG.
     - startup bench (startup_overshoot), which the bump does not fail
   * - 17
     - Review of the soft start, slow, -20 C, 3.0 V, 0.1 mA: OUT is within 1 %
       40.5 us after EN against the 50 us row, because MSS parks VB above the
       kick's threshold while the pair is barely on.
     - Eroding
     - The kick senses the pair's current at NB instead of VB, so it acts
       until Q2 carries 3.6 uA (design notes 2.18). The same dead band
       failed at ff with wcs passives, -20 C, and now settles in 44.1 us.
       At slow, -20 C the time stays 40.7 us, set by the fade of MSS.
     - startup bench (startup_settling); make crossings for ff_wcs
   * - 18
     - Review of the soft start: a VDDA dip to 2.0 V for 5 us with EN high
       leaves SSN below VDDA, and OUT falls 86 mV on recovery.
     - Caveat
     - None. The dip lies outside the 3.0 to 3.6 V range.
     - not covered
   * - 19
     - Review of the release pull-up (XMGP 40 um), fast, -20 C: the
       detector took the soft start's ramp for a release, XMGP drove G
       against the kick and OUT overshot to 1.690 V at 0.1 mA enable.
     - Breaking
     - A PMOS holding GD at VDDA until the soft start ended cured it. The
       pull-up was not kept (design notes 2.19).
     - startup bench (startup_overshoot), on the branch
   * - 20
     - As 19 at ff with wcs passives, -20 C: OUT 42.5 % short 50 us after
       enable, peak 1.682 V.
     - Breaking
     - As 19.
     - startup bench at ff_wcs, on the branch
   * - 21
     - Review of the release pull-up (XMGP 40 um), fast, 85 C, load step:
       after the 1.567 V peak OUT fell to 1.448 V, a ring ratio of 0.77.
     - Breaking
     - XMGP of 10 um gave 0.63 at fast, -20 C, and 5 um gave 0.99 at slow,
       -20 C. The pull-up was not kept.
     - loop bench (load_step_ringdown), on the branch
   * - 22
     - Review, fast, 85 C: the pull-up fires on the recovery after the 0.1
       to 5 mA step and lengthens settling to 5 mV from 3.0 to 4.3 us.
     - Eroding
     - The pull-up was not kept.
     - none
   * - 23
     - Review, slow, -20 C, 0.1 mA enable: with the pull-up active during
       the soft start, OUT fell from 1.335 to 1.260 V on the way up.
     - Eroding
     - As 19.
     - none
   * - 24
     - Review, every corner: GD rests 0.21 to 0.43 V below VDDA, and XMDT
       carries 2.2 to 7.3 uA against 1.8 uA set by the replica. XMGP leaks
       up to 0.4 uA into G at fast, 85 C.
     - Caveat
     - This spread is why no strength of XMGP served every corner. The
       pull-up was not kept.
     - none
   * - 25
     - Review, ff with wcs passives, -20 C: singular matrix at K while
       disabled, because KB and K carried no current.
     - Caveat
     - The pull-up was not kept.
     - none
   * - 26
     - Build of pigra_ctrl, any corner: en_req low for a single clock let en
       rise again on the edge where the settled flag cleared, and ready =
       en & settled could pulse in gates.
     - Blocking
     - The flag clears on the edge where en falls (design notes 2.21).
     - ctrl bench (failures, gate_failures)
   * - 27
     - Build of pigra_ctrl: rst_n is released without a clock; a release
       close to a clock edge while en_req or trim_we is high could leave a
       flip-flop between states.
     - Caveat
     - The datasheet asks for the release while en_req and trim_we are low,
       when every register already holds its reset value.
     - ctrl bench (reset test, reset_unknown); datasheet section 5
   * - 28
     - Build of the model bench, fast corner: the supply sweep from 3.0 V
       failed its first operating point with a singular matrix at an rppd
       node, and ngspice fell back to a transient one.
     - Blocking
     - Both supply sweeps start from 3.3 V, where the trim search has just
       converged (design notes 2.20).
     - model bench (model_agreement), every corner
   * - 29
     - Build of the logic bench, every corner tried: with pigra_ctrl's gates
       as the kit's cells in transistors ngspice stops with "timestep too
       small" at a clock edge within 1 to 30 us of the 77 us sequence; two
       of the kit's flip-flops on one clock stop too.
     - Blocking
     - None found in three attempts (design notes 2.22). The same gates run in
       Icarus inside ngspice and drive the macro through kit buffers in
       transistors.
     - cosim bench (logic_* rows); the logic bench's gates_* rows stood on
       signoff/pending until make gates ended at every corner (rows 32, 34)
   * - 30
     - Build of the cosim bench, tt: an input band of 0.4 to 0.6 VDDD gave
       the gates unknown clock edges; the counter never reached ready, and
       an unknown ready sat at 0.6 V.
     - Blocking
     - One threshold at VDDD/2 (design notes 2.23).
     - cosim bench (logic_ready_time)
   * - 31
     - Release of signoff/pigra_core.toml: the five other blocks were listed
       as cells with schematics only, so signoff read the loop bench as
       partly undrawn and failed phase_margin_core at the release, which the
       pending list carried as a limit of the tool.
     - Blocking
     - The five blocks come in through the configuration's spice include
       and pigra_core is its only cell (design notes 2.25). The row is judged
       on the extracted core, 63.3 degrees at worst.
     - signoff/pigra_core.toml (phase_margin_core), every corner
   * - 32
     - Logic bench, every corner: with pigra_ctrl's gates in transistors
       ngspice stopped with "timestep too small" at a clock edge within 1 to
       30 us of the 77 us sequence; the whole sequence costs about two hours
       of CPU a corner with the macro.
     - Blocking
     - The gates are the routed netlist extracted by Magic, so the clock
       reaches the flip-flops through the kit's clock buffers, the inputs
       have 0.1 ns edges through 1 kOhm and the step is capped at 2 ns
       (design notes 2.22). The whole sequence runs outside CI as make gates.
     - make gates (gates_* rows of signoff/gates/pigra_gates.toml), every
       corner, recorded in design notes section 5; make flops (the smallest
       case)
   * - 33
     - CI on a busy machine: 34 minutes against the 30-minute aim, with the
       cosim bench the longest run at 511 to 872 s of CPU a corner.
     - Eroding
     - The cosim bench's clock runs in the event domain and its solver is
       KLU, 62 s a corner with every figure as before (design notes 2.26).
       The logic bench runs outside CI.
     - .ci/run on a clean clone of commit cd9876d, 20 min 51 s on 8 cores
       with three runs of make gates beside it
   * - 34
     - make gates at slow: the logic bench's separate op of the gates and
       the macro did not converge, the deck went on past its failed checks,
       and the run printed no row.
     - Blocking
     - The reset state is read from the transient's first microsecond,
       whose operating point holds it with .ic, and every value starts out of
       range so that a failed run ends the deck (design notes 2.27).
     - make gates (gates_* rows of signoff/gates/pigra_gates.toml), every
       corner, recorded in design notes section 5
   * - 35
     - Trim bench with 30 samples at the passive crossings: op_dev_mv read
       0.02 to 1.9 mV in 24 of 30 ff_wcs and 26 of 30 ss_bcs samples, and
       about 1 mV at slow and fast in every sign-off run, unjudged. The
       confirming transient ran at the corner's temperature, the DC points
       at 27 C.
     - Blocking
     - The search runs every analysis at 27 C, and the trim bench takes its
       figures from the search (design notes 2.28, item 1).
     - Trim bench (op_confirmed_trim) in the sign-off run; make
       trim_crossings
   * - 36
     - Three ff_wcs samples chose codes from points 57 to 60 % low, and seven
       of 300 typical samples fell back: Newton met a singular matrix at an
       rppd chain node of the core, and ngspice's transient fallback ran
       10 us, which ends in the soft start.
     - Blocking
     - rshunt = 1e13 in the sign-off options keeps the matrix regular, so
       Newton converges. The fallback runs 200 us for a case that still
       meets it (design notes 2.28, item 2).
     - make trim300 and make trim_crossings
   * - 37
     - Swept points continued from a false start lay up to 23 mV from the
       settled state, and the search chose from them.
     - Blocking
     - The chosen code and its neighbours are confirmed by transients, a
       point off by more than 0.1 mV is replaced by its settled value, and
       the choice is made again (design notes 2.28, item 3).
     - Known-answer cases of the search in tests/test_ctl.py; make trim300
       and make trim_crossings
   * - 38
     - op_check.ctl read a transient that failed or stopped short as no
       move.
     - Blocking
     - A reference or transient that cannot be read gives a move of 1e9 mV
       or more (design notes 2.28, item 5).
     - Known-answer cases of op_check.ctl in tests/test_ctl.py
   * - 39
     - In three ff_wcs samples the swept point and a fresh operating point
       lay 0.113 to 0.114 mV from the settled value, against the 0.1 mV of
       op_confirmed_trim.
     - Blocking
     - rshunt = 1e13, as for finding 36. A tighter reltol mended the fresh
       points alone and was slower (design notes 2.28, item 4).
     - make trim_crossings
   * - 40
     - The noise bench read its plots by name (noise1, noise2), which the
       search's transients renumbered: no spectrum was written and the noise
       rows gave no value (CI run of c8c2716).
     - Blocking
     - The spectrum is taken as the plot before the integrated one (design
       notes 2.28).
     - Noise bench in the sign-off run
   * - 41
     - With a trim segment of the wrong length the output no longer rises
       with the code, and the search stopped on neighbours on one side of
       1.5 V, so the planted fault gave an error instead of a missed row.
     - Blocking
     - Every code is confirmed in that case (design notes 2.28).
     - Fault trim_segment_length in the sign-off run; known-answer case of
       the search in tests/test_ctl.py
   * - 42
     - While disabled, the mirror's output X has no DC path (MP2 and MC1 both
       off), so its voltage at enable is set by leakage: 1.33 V in ngspice
       without rshunt, 0.019 V with it. The start-up figures moved with
       rshunt (highest Vce 0.809 to 0.947 V at slow), within their rows.
     - Caveat
     - None yet: a switch holding X at VDDA while disabled is the mend, and
       needs the start-up, loop and PSRR benches again (design notes 2.30).
     - Start-up, iq and cosim benches in the sign-off run
   * - 43
     - Cm1 and Cbal need 126 um square plates, and a MIM may not exceed
       5625 um2 (MIM.g), so neither could be one kit device.
     - Blocking
     - Each is four 63 um units on one Metal5 plate, drawn alike, and CX is
       two units. The schematic keeps one device each, because LVS compares
       the total area (design notes 2.31).
     - DRC of signoff/pigra_amp.toml; psrr_1k_amp
   * - 44
     - Cbal had C1 on its top plate, so the substrate capacitance of Cm1's
       bottom plate would have loaded C2 alone and unbalanced the supply's
       path into the mirror that Cbal cancels. Not simulated with Cbal drawn
       that way round.
     - Caveat
     - Cbal is turned round, VSS on the top plate and C1 on the bottom plate,
       as C2 is on Cm1. The extraction gives 176.8 fF on C1 and 177.5 fF on
       C2 (design notes 2.31).
     - psrr_1k_amp in signoff/pigra_amp.toml and psrr_1k in the sign-off run
   * - 45
     - Four by four Via4 arrays at the MIM top-plate pads of pigra_amp broke
       the larger spacing of large via arrays (V4.b1, 94 places).
     - Blocking
     - Via4 is drawn as a column 1 um wide (design notes 2.31).
     - DRC of signoff/pigra_amp.toml
   * - 46
     - The inner strips of pigra_ls's bleeder stack had only the PCell's
       0.048 um2 of Metal1 (M1.d, 6 places).
     - Blocking
     - Each is grown to 0.16 x 0.6 um (design notes 2.31).
     - DRC of signoff/pigra_ls.toml
   * - 47
     - In pigra_bias the source and drain wires of the two-finger devices
       started at the total width, not the finger's, so LVS found six hv
       PMOS against four.
     - Blocking
     - The wires start at w/ng (design notes 2.31).
     - LVS of signoff/pigra_bias.toml
   * - 48
     - In pigra_bias the Metal3 lines ended in the middle of the Via3 arrays
       under the capacitor bars (V3.c1, 3 places).
     - Blocking
     - They run to the top of each bar (design notes 2.31).
     - DRC of signoff/pigra_bias.toml
   * - 49
     - With every block drawn, the rows were still judged on a schematic,
       because the benches' kit inverters and buffers were plain SPICE. Listed
       with the kit's layout, they met the kit's stdcell SPICE in the
       configuration's include, and ngspice keeps the first definition of a
       subcircuit, so the extracted cells would have been dropped with a
       warning.
     - Caveat
     - sg13g2_inv_1 and sg13g2_buf_1 are cells of signoff/pigra.toml with the
       kit's layout, and the stdcell SPICE is no longer included there
       (design notes 2.32).
     - The sign-off run, whose rows read "met" with no schematic left
   * - 50
     - The planted fault cascode_gate_vdda patched pigra_amp's schematic,
       which the macro no longer simulates once the block takes its layout,
       so the fault could not have moved a figure.
     - Blocking
     - The fault now wires the amplifier's VCAS pin to VDDA in the top level,
       cells/pigra.spice, which is still a schematic (design notes 2.32).
     - Fault cascode_gate_vdda in the sign-off run
   * - 51
     - The routing between the blocks is not drawn. Its capacitance is the
       estimate that stood for whole nets before the blocks were drawn, so the
       wiring inside the blocks is counted twice on those nets.
     - Caveat
     - None yet: the estimates err on the side of more capacitance, 10 to
       60 fF a net, and are kept until the macro's top level is drawn.
     - Every bench of the sign-off run
   * - 52
     - PSRR at 1 kHz read 57.4 dB at sf, 3.0 V and 85 C on the drawn macro,
       within 3 dB of the 55 dB row: Q2 had 0.22 V of Vce, and its soft
       saturation turned the supply's pull on C2 into an offset.
     - Eroding
     - Cascodes MC1 and MC2 at W/L 8, which raise C1 and C2 by 63 mV
       without raising VCAS (design notes 2.33).
     - make crossings, sf at 3.0 V and both temperature ends
   * - 53
     - The plan's finding 43: VIN stepping from 3.0 to 5.5 V in 1 us out of
       dropout drives VPRE to 3.7 to 5 V while GA slews on the tail current.
     - Blocking
     - pigra_pre_amp has a comparator on VPRE that drives an 80 uA boost into
       GA above about 3.2 V, with a diode in series so MPA keeps a light
       load. In the amplifier's own bench with the macro's schematic as the
       load (tt, 27 C, ideal VSSH) VPRE peaked at 3.45 V and was back at
       2.9 V 0.85 us after the falling step (design notes 2.35).
     - vin_stress bench (vpre_max_v, vpre_recover_us, mos_v_max_v), which
       does not run yet (finding 58)
   * - 54
     - The plan's finding 44: NMOS cascodes gated near 2 V see 3.45 to 4.0 V
       at 5.5 V, fast and hot.
     - Blocking
     - The cascodes are gated at VCN, about VSSH + 0.5 V with a 1.5 V floor,
       and GA is held at VSSH + 0.6 V or more. The highest |VDS| of the
       amplifier and pass cells in their own benches was 3.06 V at DC and
       3.58 V in transients (MC2, ss, -20 C, EN rising at 5.5 V).
     - mos_v_dc_max_v and mos_v_max_v of every wide bench, which do not run
       yet (finding 58)
   * - 55
     - The plan's finding 45: a diode-stack VSSH drifts 0.8 V over
       temperature and lags a falling VIN.
     - Blocking
     - pigra_pre_rail uses three PMOS diodes near their zero-TC point with a
       sink that follows rhigh, 2.80 to 3.07 V over tt 27, ss -20 and ff
       85 C for VIN 3.3 to 5.5 V in its own bench before a 20 MOhm floor
       sink was added, and a capacitively triggered pull-down for
       a falling VIN. Its rising edges are still too slow (VIN - VSSH to
       4.65 V on a 1 us step) and a falling step leaves it below 2.6 V for
       0.65 us (design notes 2.37).
     - Open: signoff/pending (pigra_pre_rail)
   * - 56
     - The plan's finding 46: a 5 to 0.1 mA release in 100 ns overshoots
       VPRE by 0.24 to 0.40 V.
     - Blocking
     - A shunt in pigra_pre_amp sinks 5.5 mA above about 3.35 V (typical)
       with no static current. In the amplifier's own bench the release
       peaked at 3.42 V (tt), 3.39 V (ss, -20 C) and 3.44 V (ff, 85 C).
     - vin_stress bench (load release), which does not run yet (finding 58)
   * - 57
     - The plan's finding 47: the reference's filter recharges at every
       enable, and 1 uV/rtHz at VREFP would add 46 uVrms at OUT.
     - Eroding
     - Two precharge designs made the operating point non-unique, so the
       reference ends in a light RC (about 500 kHz) and is within 1% once
       its core has settled. The plan's 0.1 uV/rtHz above 1 kHz is not met
       (design notes 2.36).
     - Open: signoff/pending (pigra_pre_ref); the noise and start-up benches
       of the variant, which do not run yet
   * - 58
     - The assembled pre-regulator has no converging operating point with EN
       high, although each of its blocks converges alone, and ngspice's
       transient fallback ends in a wrong state after about 5 minutes of
       CPU.
     - Blocking
     - None yet. The rail is the block that the others cannot converge
       against; 20 MOhm from VSSH to VSS removed one false state (design
       notes 2.39). signoff/pigra_wide.toml is left out of make signoff.
     - Open: signoff/pending (pigra_wide)
   * - 59
     - A 1 us VIN ramp from 0 with EN high brings VPRE up in dropout about
       as fast, and the macro's level-shifter bleed chain then reads 6.6 V
       across one of its long PMOS, and OUT rises to 2.0 V (scratch deck,
       ideal level shifter and reference).
     - Caveat
     - None yet; a soft start of VPRE is the likely remedy (design notes
       2.40).
     - vin_stress bench, which does not run yet (finding 58)
   * - 60
     - The variant's level shifter stops ngspice when VDDD is cycled at VIN
       5.5 V under gear integration and reltol 1e-4.
     - Caveat
     - None yet (design notes 2.38).
     - Open: signoff/pending (pigra_pre_ls)
   * - 61
     - With EN high, VDDA ramps of at most 3 or at least 300 us lift OUT
       above 1.65 V. A 5 mA current sink lifts Vce above 1.4 V as EN falls.
     - Caveat
     - Stated in the datasheet.
     - not covered
