Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and again on the
first circuit, simulated. The table keeps each finding: its failing case in short, its
severity, the fix, and the test or run that covers it. The figures quoted are from
``make check`` on a clean clone (``signoff run signoff/bayneut.toml``) with the drawn
core's extraction, unless another run is named. "Open" findings are rows of ``signoff/pending``.

Severity: high means a binding row fails or the part does not work; medium means a row
passes for the wrong reason or with too little margin; low means a figure is flattered or
unprinted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - One centre tap on the interstage balun leaves the driver's collectors unfed.
     - high
     - A centre tap on each winding: primary to VCC, secondary to VBO; ``core`` has a
       ``vbo`` port.
     - dc at tt: driver 11.46 mA through the interstage centre tap, output stage
       18.21 mA; sp at tt: S21 21.9 dB.
   * - R2
     - The trim read a current that no pin carries.
     - high
     - The output stage has its own pin VCCO; the trim reads I(VCCO).
     - trim bench: I(VCCO) through the bench's VCCO source.
   * - R3
     - The printed eq. (2.10) and Appendix A give a wrong Y21 and Y12.
     - high
     - ``embed`` uses the cascade as derived, with the same Q = 15 ladder as SPICE.
     - pytest ``test_half_circuit_equals_nodal_solve`` and
       ``test_printed_eq_2_10_is_caught``; ``make embed`` simulates the picked network on
       both sides in ngspice, base resistor and series rsil included, and fails above
       0.3 dB: 0.000 dB at slow (0.002 dB for the driver in ``make embed-drv``).
   * - R4
     - A compare at 17.76 mA truncates the trim to -4.0 % to -1.33 %.
     - high
     - The DAC rises with code, the compare is I(VCCO) <= 18.24 mA, MSB first.
     - pytest ``test_die_that_needs_code_0``, ``..._code_15`` and
       ``test_currents_0_4_lsb_either_side_of_the_threshold``; trim bench; logic
       bench: dies whose current lies 0.4 and 0.05 LSB either side of the threshold at
       every code and beyond both ends of the DAC, each checked against the best code.
   * - R5
     - Self-heating makes the supply term of the trim budget +-1.7 to 2.2 %.
     - medium
     - Supply term at most +-1.5 %, or a reference that heats as the pair does.
     - trim bench at 1.045 and 1.155 V over 20 dies: worst 2.63 % at slow (2.06 % at
       tt); dc: iq_dvdd_pct 0.94 % at tt.
   * - R6
     - A 100 uA reference feeding every base current spreads the current by -37 % to
       +24 %; one reference device spreads it by +-20 %.
     - high
     - Reference of four unit npn13G2 at the pair's density, fed by a PMOS mirror.
     - trim bench: iq_pre_err_pct -8.8 % to +11.7 % over 20 dies at tt, -11.0 % to
       +14.7 % over tt, slow, fast and skew_under.
   * - R7
     - The corners reached only over-neutralization.
     - medium
     - Corners fast (over) and skew_under (under) are locked.
     - sp at fast and skew_under on the extracted core: K 7.49 at fast, 8.47 at
       skew_under. ``make embed`` holds K >= 1.3 and B1 >= 0.05 at both on the half
       circuit, and ``make window`` holds the whole chain at both on 20 dies (R19, R34).
   * - R8
     - A fixed series R gives Q = 1.9 at 10 GHz and invents damping below the band.
     - medium
     - An R-L ladder holding Q = 15 +-10 % from 10 to 200 GHz, plus the DC resistance.
     - pytest ``test_model_q_is_15`` and ``test_spice_q_is_15_and_matches_model`` at 10,
       79 and 200 GHz.
   * - R9
     - The slow corner loses about 3.3 dB a stage and s21_band fails.
     - high
     - Gain budgeted from slow upward; ``embed`` runs on slow data.
     - sp at slow on the extracted core: 12.3 dB. ``make embed`` and ``make embed-drv``
       pick the largest Gma at slow (9.1 dB output stage, 11.7 dB driver, band minimum).
   * - R10
     - Base ballast sized at beta_max triples its drop at beta_min.
     - medium
     - Ballast sized from beta's lower end.
     - dc at every corner (``make corners``): output stage 17.80 to 18.61 mA at the
       trimmed code; trim bench spread as in R6.
   * - R11
     - A 130 ohm load swings the collectors past 1.6 V at fast.
     - medium
     - Differential collector load at most about 115 ohm; compress prints peak Vce.
     - compress at every corner prints vce_2dbm_v (1.455 V at fast, ``make corners``);
       ``make compress`` on the earlier core ran slow and fast to P1dB: 1.39 V at slow,
       and at fast 1.56 V at 3.92 dBm out, 1.66 V at 5.59 dBm and 1.76 V just past P1dB
       (5.85 dBm), beyond the 2 dBm operating point. The datasheet says so.
   * - R12
     - The whole amplifier is unstable at fast although each output half circuit holds
       K >= 2.
     - high
     - The cause was a stage picked by K alone with |D| > 1. Each stage now has a base
       resistor and an rsil in series with its crossed capacitor, chosen by ``embed`` for
       K >= 1.3 and B1 >= 0.05 from 70 to 200 GHz at every corner; the networks are chosen
       on the whole chain by ``python -m bayneut.tune``.
     - sp at fast: K 7.49; cmkick at every corner: worst decay 3.8e-10. pytest
       ``test_pick_refuses_a_row_whose_b1_is_negative``. The whole chain on 20 dies and
       over the wiring's range: R19.
   * - R13
     - A 20 dB peak near 25 GHz gives K = 0.74 at tt and -40 C.
     - high
     - Damp every resonance below the band.
     - Row ``k_1_200_temp`` (sp at tt, -40 and 125 C): K 13.6 at -40 C, 45.9 at 125 C;
       row ``k_1_200_temp_wire`` with twice the wiring: 10.0 at -40 C; sp at every
       corner.
   * - R14
     - Bias current is no gain lever; the wcs HBT at 125 C costs 6 dB.
     - high
     - Networks chosen against the slow device, regeneration held down
       (``python -m bayneut.tune``).
     - sp at slow 12.3 dB, at fast 31.3 dB with K 7.49, at tt 21.9 dB.
   * - R15
     - The chain loses 11.6 dB from tt to slow against the device's 2 to 3.4 dB a stage.
     - high
     - Budget from slow upward; reverse gain at most -37 dB at fast.
     - sp: tt to slow now loses 9.6 dB (21.9 to 12.3 dB), against 11.6 dB in the first
       circuit. The device's own fall is larger with the stabilizing resistors
       (``embed``: Gma 13.7 to 9.1 dB output stage, 16.7 to 11.7 dB driver), so the gain
       is set from slow. Fast has 31.3 dB with K 7.49, since the base damping takes most
       gain at cold (R19).
   * - R16
     - A centre-tap resistor cannot damp the differential 25 GHz mode.
     - high
     - A smaller primary (795 to 120 pH) with the stages' base resistors.
     - sp at every corner and at tt over temperature: K 13.6 at tt and -40 C.
   * - R17
     - The DAC's reach is -21 % to +18 % about code 1000, not symmetric.
     - medium
     - Untrimmed spread budget at code 1000 of -17 % to +23 %.
     - trim bench at every trim corner and 20 dies (iq_pre_err_pct): -11.0 % to +14.7 %,
       inside -17 % to +23 %.
   * - R18
     - The sequencer never runs against the transistors; a reversed D[3:0] passes.
     - high
     - A whole-circuit trim bench runs the sequencer through d_cosim.
     - trim bench (rows iq_trimmed and trim_sequence) at tt, slow, fast and skew_under,
       20 dies and both supply ends: ``trimseq`` trims against the transistors, the bench
       replays ``search()`` over the step currents and prints the codes on the pins that
       differ (seq_errors, 0 in every run), and the 0000 to 1000 step settles in 66.7 to
       72.9 ns against the tester's 180 ns. The planted fault fault-d-reversed
       (``tests/faults/d_reversed.patch``) reverses D[3:0] in the bench. On the nominal die
       at tt the pins then end at 0111 where ``search()`` gives 1110 (seq_errors 4, and
       iq_err_pct 1.45 %, inside its limit), so rows trim_sequence and trim_sequence_nominal
       (the nominal die, the fault's short row) catch it. Over the
       whole row under the patch, 88 of 160 runs are also above 4 %.
   * - C1
     - Benches at a fixed mid code measure a die other than the one shipped.
     - high
     - Every whole-circuit bench runs at its own trimmed code.
     - sp, dc, cmkick, compress and det print trim_code (8 at tt), and the model bench
       trims with the trim bench's search. The search in ``benches/trimmed.inc`` stops
       the run if a step finds the circuit at any temperature but 27 C, because it once
       trimmed slow_cold at -40 C (code 8 in place of 9).
   * - C2
     - Outer-port K and a common-mode kick cannot see a differential loop inside.
     - high
     - cmkick kicks each stage in common mode and differentially; the worst decay is
       cm_decay.
     - cmkick at every corner on the extracted core: worst decay 3.8e-10 at slow
       (3.6e-10 at tt).
   * - C3
     - A stale compare bit from code 0000 gives 1111.
     - high
     - Request and compare-valid handshake in the sequencer.
     - logic bench: late, early and stale testers on every die, and the planted fault
       fault-logic-early-arm.
   * - C4
     - A signed iq_err_pct passes a die out of range low or a dead stage.
     - high
     - iq_err_pct is a magnitude.
     - pytest ``test_iq_err_pct_fails_both_sides_and_a_dead_stage``.

A third round was held on the signed-off macro, with its benches run beyond the locked
corners, on 20 dies at fast, with series inductance at the core's ports, with a PMOS-mirror
reference in place of the bench's ideal source, and with the drawn core's wiring measured
from its GDS. Its findings R19 to R37 follow. "Open" rows are parts not built yet, each a
row of ``signoff/pending`` that names the work that covers it. The figures of R24 to R28
and R33 to R37 come from ``signoff run signoff/bayneut.toml`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - K < 1 on 3 of 20 dies at fast (-0.19 on die 18), with every locked row met, since
       the mismatch rows ran at tt alone.
     - high
     - Base damping across the output stage's base ports (450 ohm rsil), Cn1 and Cneu
       smaller, the output stage's base resistor larger, chosen on the whole chain over
       20 dies (``make window``).
     - Rows ``k_1_200_edges_mc``, ``b1_1_200_edges_mc`` and ``s11_band_edges_mc``: sp at
       fast and skew_under on 20 dies at wire_scale 0.5, 1 and 2 (``make mc``): K at
       fast at least 1.96, 2.53 and 2.82 at 0.5x, 1x and 2x (die 18 the worst at 0.5x
       and 1x), at skew_under at least 5.48; S11 at most -8.95 dB (fast, 2x, die 2). Die 18
       at fast had K -0.19 before the fix.
   * - R20
     - The drawn core's RF wiring (14 to 44 pH a collector net, 17 to 35 pH a base net,
       ports on opposite sides) is in no netlist.
     - high
     - Open in part. The pair block is redrawn as one centre-fed row
       (``scripts/core_pair.py``). Bases face the bottom edge and collectors the top, with
       inp, bp, bn and inn, then outp, cp, cn and outn, as neighbouring TopMetal1 pins. The
       buses are 3 um Metal5 bars over a Metal3 gnd plane, and the Cneu crossing is inside,
       on TopMetal1 and TopMetal2. ``make wiring`` estimates each chain from the GDS and
       writes ``spice/wiring.spice``. The equal-share values are 7.25 / 6.92 pH for the
       bases, 5.43 / 5.77 pH for the collectors, 33.9 / 34.0 pH for the inputs through their
       neutralization runs and 2.36 pH for the outputs. The lumped Lg and Ld keep 10 and
       7 pH from each Cneu node to the pair, and the networks are retuned (``make tune``).
       The farthest paths stay over 5 pH, and each bus carries 44 to 48 fF.
     - Row ``lwire_max`` in ``signoff/core.toml``: 34.0 pH, in ``signoff/pending``. Rows
       ``k_1_200_wire``, ``b1_1_200_wire``, ``s21_band_wire`` and ``s11_band_wire`` and
       the mismatch rows at wire_scale 0.5, 1 and 2 run with the estimate. sp with
       ``--samples 0`` at every corner gives S21 10.29 dB at slow and 9.97 dB at slow with
       the wiring at 2x (row s21_band_wire missed, in ``signoff/pending``), and K at least
       6.26 (skew_under, 2x).
   * - R21
     - 22 mA/um in a 0.4 um Metal3 bar and single vias at 1.1 mA an emitter.
     - high
     - Every wire and via is sized from its DC current. A pair unit takes at least 8 cuts a
       level. The emitters reach the bias's TopMetal1 ground bus through a Metal3 plane,
       two straps and a ground column at each row end.
     - Row ``em_ratio`` in ``signoff/core.toml`` (``make wiring-check``, every net, layer
       and via against the kit's technology LEF): 0.833, on cp's Metal5 bar. gnd's worst
       is 0.79. ``make core-gds`` prints the bias's own ratios, with a worst of 0.50.
   * - R22
     - The decoupling MIMs reach ground through 164 to 342 pH and self-resonate near 6 to
       8 GHz.
     - medium
     - CDO and CDD are the bias's top row, under the pair. Each pair of MIMs reaches a 6 um
       TopMetal1 ground bus through 4.6 by 82.4 um of Metal5, and its rppd through 2.2 by
       40.8 um of TopMetal1. The estimate takes each loop from the vbo or vbd port through
       its rppd and MIMs back to the gnd label. It gives 68.3 and 42.0 pH, for a
       self-resonance of 8.8 and 11.2 GHz with 4.8 pF. ``core_wiring`` puts these in series
       with the core's vbo and vbd in every bench.
     - cmkick at every corner with the decoupling loops' inductance (row
       ``cm_stability``); ``make wiring-check`` prints ``f_self_vbo_ghz`` and
       ``f_self_vbd_ghz``.
   * - R23
     - Bias mirrors neither common-centroid nor dummied; reference units at row ends.
     - medium
     - MN1 and MN2 share one common-centroid order, and their centroids coincide, with a
       dummy unit at each row end. MPC sits at the centre of MPD's array, with dummies at
       both ends, and MS2, MB and MLS have a dummy at each end. The reference units sit
       two at each end of the pair's row, inside a dummy npn13G2 unit. The trim DAC's
       sinks are not drawn, since the DAC is not part of the drawn core.
     - ``make core-gds`` prints the centroids. DRC and LVS run in ``signoff/core.toml``.
       The iq_pre_err_pct spread on 20 dies is in ``doc/records/mc.rst``. The DAC's
       layout is in ``signoff/pending``.
   * - R24
     - The IREF pin sits at 0.864 to 0.973 V; with a PMOS-mirror source iq_trimmed fails.
     - high
     - IREF enters through a PMOS level shifter (MLS) onto the gate of an HV NMOS
       diode (MN1), so the pin sits a PMOS Vsg below that gate. Every bench, the trim
       bench and the model bench feed IREF from a 1:1 PMOS mirror of kit devices on VCC
       (``spice/iref_source.spice``, 80u/2u a side).
     - Row ``v_iref`` (dc at every corner with IREF 120 uA): at most 0.491 V (slow_cold);
       0.340 V at tt with 100 uA. Row iq_trimmed with the PMOS source in the trim bench:
       at most 2.57 % (fast, 1.045 V, die 11) over tt, slow, fast and skew_under, 20
       dies and both supply ends (``signoff run signoff/bayneut.toml``).
   * - R25
     - The PMOS feeding the reference is in triode at slow_cold.
     - high
     - The reference's collector current comes from a PMOS diode (MPD) whose copy MPC
       meets the DAC's sink at itrim; the loop sets the bases through MB (R33).
     - Rows ``iq_vccdrop`` and ``iq_vccdrop_mc``: I(VCCO) moves at most 0.295 % (fast)
       with VCC alone 30 mV low, and at most 0.202 % on 20 dies at slow_cold. Row
       ``sat_margin``: at least 98 mV (slow, IREF 120 uA), R37's devices.
   * - R26
     - The dc bench finds no operating point on die 20 at slow_cold.
     - medium
     - Every source of the harness and the trim bench sits at its full level from time
       0, so each transient starts from an operating point at full supply.
     - dc at slow_cold on 20 dies (row ``iq_vccdrop_mc``, ``make mc``): every die gives
       its figures.
   * - R27
     - D[3:0] have no pull-down inside the macro.
     - medium
     - A 200 kohm rhigh pull-down on each of D[3:0] inside the DAC.
     - Row ``d_open``: with D[3:0] open and their sources high, I(VCCO) is within
       0.0005 % of code 0000's at every corner and on 20 dies at slow_cold.
   * - R28
     - No circuit slip shows that the model follows the circuit.
     - medium
     - The fault ``fault-dac-msb-half`` draws the DAC's MSB sink with 4 units. On a
       patched copy at tt the model bench's bias fit takes i8 from 4.145 to 2.071 mA,
       and the search ends at 1011 with the current that 0111 gives.
     - ``[[fault]] fault-dac-msb-half``, caught by row ``dac_steps`` (dnl_lsb 5.09 LSB at
       every corner).
   * - R29
     - ``make typ`` fails on a fresh clone: no ``build/extracted/core_merged.spice``.
     - medium
     - Every target that simulates builds what it simulates: the netlists, the core's
       extraction and the compiled model.
     - ``make typ`` on a fresh clone with an empty HOME: it netlists the cells, draws,
       matches and extracts the core and compiles the model before ``signoff sim``, then
       prints every bench at tt with every row met there (28 minutes).
   * - R30
     - The model is exact near 79 GHz only: 1.1 to 1.3 dB off at 76 GHz.
     - medium
     - Open: a model of the band, with the driver drawn.
     - Pending row ``model-band``.
   * - R31
     - ``python -m bayneut.embed`` ends in a traceback when the band holds no data point,
       and reads a Touchstone file with a negative frequency.
     - low
     - A clear error and exit 1 for both.
     - pytest ``test_cli_fails_on_a_band_without_data``,
       ``test_cli_fails_on_a_negative_frequency`` and ``test_garbled_touchstone_fails``
       (``negative_frequency.s2p``).
   * - R32
     - Leaf schematics are placed devices with labels; two are written by a script.
     - medium
     - Open: hand-drawn schematics with wires.
     - Pending row ``schematics-by-hand``.
   * - R33
     - The reference's collector at Vbe leaves its PMOS feed 15 to 95 mV at slow_cold.
     - high
     - The reference's collector (rc) is held near 0.45 V by the diode MPD, well below
       its base, so the branch that carries the reference current has 0.55 V across its
       PMOS. Only the bases' current goes through the loop's pass device MB, whose
       drain is at Vbe. MB is in triode at slow_cold (pass_margin_mv -63 mV with IREF
       120 uA at 1111), which lowers the loop's gain only.
     - dc: sat_margin_mv and pass_margin_mv at every corner; rows ``iq_vccdrop`` and
       ``iq_vccdrop_mc`` hold the loop's regulation where MB is in triode.
   * - R34
     - A 10 pH wiring estimate can't pass 0.5x and 2x inside a 9 to 20 pH window.
     - high
     - The window widened (R19's fix) and shown with the wiring by ``make window``: the
       stable stretch of wire_scale on every die must hold 0.5 to 2.
     - ``make window``: at fast every die holds K >= 1.05 for wire_scale 0 to 3.25, a
       window 32.5 pH of wiring wide on each side against the 15 pH that 0.5 to 2 spans;
       at skew_under the whole sweep, 0 to 4. Rows ``k_1_200_wire`` and the others at
       every corner at wire_scale 0.5 and 2 (``make corners``): K at least 6.63 (fast,
       0.5x), S21 at least 12.12 dB (slow, 2x), S11 at most -9.31 dB (slow_cold, 2x).
   * - R35
     - A pin at 0.75 V leaves a source on 1.045 V under the 0.3 V it needs.
     - high
     - The pin at most 0.70 V (R24's fix); the bench's source is 80u/2u a side.
     - Row ``v_iref``: at most 0.491 V with IREF 120 uA (slow_cold), so the source has
       at least 0.55 V at 1.045 V; the source's own margin is in sat_margin_mv.
   * - R36
     - The DAC fault of the plan escapes, and no row holds the DAC's step.
     - medium
     - codestep prints each bit's weight and the 0111 to 1000 step in end-point LSB and
       their worst deviation, dnl_lsb; the DAC's units are 9u/11.25u HV NMOS.
     - Rows ``dac_steps`` (at most 0.043 LSB, fast) and ``dac_steps_mc`` (at most
       0.036 LSB on 20 dies at tt); the fault ``fault-dac-msb-half``.
   * - R37
     - "Every MOS saturated" fails in a working circuit.
     - low
     - The dc deck names the mirrors, sources and sinks (MN1, MN2, MPC, MLS, the DAC's
       four sinks and the IREF source's output) and reads each one's Vds - Vdsat from a
       replica at its terminals' voltages. Switches are judged by their drop, and the
       pull-downs are resistors.
     - Row ``sat_margin`` (at least 98 mV at slow); row ``sw_drop`` (pending: 19.3 mV at
       fast against 10 mV).
   * - R38
     - Compression read 0.6 ns after the drive starts, before the bias settles.
     - medium
     - Each level held 45 ns from rest, 30 ns a step; a level read moving over 0.002 dB
       in its last ns fails.
     - Row ``compression_79g``: 0.42 dB at tt (``make corners``).
