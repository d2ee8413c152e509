Design failures
===============

Each entry is a failure met while building bayneut, with its cause and its fix. Figures
name the run that showed them. Entries that are still open are also rows of
``signoff/pending``.

Common-mode oscillation near 30 GHz
   What failed: the whole amplifier oscillated in common mode near 30 GHz at tt from its
   operating point, in both stages.
   Cause: the crossed Cn1 and Cneu act as plain base-collector capacitance in common
   mode, and both stages see inductive base and collector loads there.
   Fix: 30 ohm of rppd between each balun secondary's centre tap and the bias's decoupled
   VBD and VBO (``xrcmd`` and ``xrcmo`` in the top level). Differential current does not
   flow in a centre tap, so the differential gain is untouched.

Transient gain read 1.7 dB low
   What failed: at ngspice's own time-step choice, the 79 GHz transient of the compress
   bench gave 1.7 dB less gain than .sp.
   Cause: gear integration damps a carrier sampled too coarsely.
   Fix: every RF transient holds its step to 0.1 ps (0.03 dB against 0.05 ps).

No S-parameters in the sp bench
   What failed: ``signoff sim signoff/bayneut.toml sp --corner tt`` stopped with
   ``RHS "db(s_2_1)" invalid``.
   Cause: the shared trim include held a ``.save i(vsupco)`` line, which switches off the
   default saves of every analysis in the deck, the .sp analysis too.
   Fix: the include holds no ``.save``; a deck with its own ``.save`` lists
   ``i(vsupco)`` there.

Trim bench stopped at an unknown subcircuit
   What failed: every trim run ended with ``unknown subckt ... driver``.
   Cause: the command bench listed only the bias cell, so ``$SIGNOFF_NETLIST`` held only
   that cell.
   Fix: the bench lists every leaf cell.

Compression bench too long for CI
   What failed: 20 drive levels of 6 ns took 853 s at one corner, and 3 ns levels from
   10 dB below the 2 dBm point still took about 10 minutes at tt.
   Cause: each level is a 0.1 ps-step transient of about 30 s, and the output stage
   compresses gently (0.36 dB at 3.6 dBm out at tt).
   Fix: the sweep starts 1.5 dB below the 2 dBm point, steps 1 dB until 2 dBm is passed
   and 2 dB after that until 1 dB of compression. Full sweeps belong to ``make compress``.

Detector bench printed no figure
   What failed: ``signoff sim signoff/bayneut.toml det --corner tt`` ran its 51 ns
   transient and then stopped at ``&pk[k]: no such variable``.
   Cause: ngspice's ``$&`` substitution takes a vector's name, not an indexed element.
   Fix: copy each element into a scalar vector before it is printed.

Unstable at the fast corner
   What failed: ``signoff sim signoff/bayneut.toml sp --corner fast`` gave K = -1.64,
   B1 = -1.58, S11 = -2.9 dB and S21 up to 33 dB in the band; cmkick at fast rang up
   (decay 2.03).
   Cause: ``embed`` picked Lg, Ld and Cneu by K alone. The output stage's differential
   two-port then had K > 1 with |D| > 1 (B1 < 0) in the band, potentially unstable with
   almost any passive termination, at tt as well as at fast. Capacitive neutralization alone
   also peaks near K = 1.2 at one Cn1 and falls below 1 on either side of it, so no single
   Cn1 held K > 1 over fast and skew_under.
   Fix: each stage has a base resistor inside the neutralization loop and an rsil in series
   with each crossed capacitor. ``embed`` now holds K >= 1.3 and B1 >= 0.05 from 70 to
   200 GHz at slow, tt, fast and skew_under and picks the largest Gma at slow: driver
   Cn1 8.25 fF, 25 ohm, 2 ohm; output stage Lg = Ld = 10 pH, Cneu 15.5 fF, 35 ohm, 6 ohm.
   On the extracted core the sp bench gives K >= 1.42 at fast and cmkick decays to
   about 1e-10 at every corner.

Differential mode near 25 GHz
   What failed: ``signoff sim signoff/bayneut.toml sp --corner skew_under`` gave
   K = 0.22 near 25 GHz (0.749 at tt and -40 C, row ``k_1_200_temp``).
   Cause: the 795 pH interstage primary resonated with the driver's collectors in
   differential mode, where a centre-tap resistor carries no current.
   Fix: the interstage primary is now 120 pH (``python -m bayneut.tune``), and the
   stages' base resistors damp what is left. K at tt is 14.5 at -40 C and 51 at 125 C.

Too little gain at the slow corner
   What failed: ``signoff sim signoff/bayneut.toml sp --corner slow`` gave S21 9.43 dB at
   its lowest point in the band, against 10 dB.
   Cause: the chain lost 11.6 dB from tt to slow, while the device's own gain falls 2 to
   3.4 dB a stage. The networks were tuned at tt, where the chain regenerated.
   Fix: ``python -m bayneut.tune`` chooses every balun and tuning capacitor for the
   largest least S21 over the locked corners and tt at -40 and 125 C, with K >= 1.5 and
   S11 <= -10 dB held, on the stages' ngspice data with the extracted core. S21 at slow is
   now 14.0 dB, 24.1 dB at tt, with ripple under 1 dB at tt.

Half-circuit data lost digits
   What failed: the half circuit's S21 from the embed deck was about 1 % off, and the
   equations missed ngspice's four-port simulation of the same network by 0.028 dB at tt
   (0.16 dB for another network near K = 1).
   Cause: the bias tees' 1 F blocks (5e11 S at 79 GHz) cost ngspice its precision.
   Fix: 1 nF blocks in both embed decks. The difference is now 0.009 dB, and the pick is
   unchanged.

No output network holds K >= 1.2 at every corner
   What failed: ``make embed`` found no Lg, Ld and Cneu in its grid with K >= 1.2 across
   the band at tt and K >= 1.0 at every corner run.
   Cause: at slow the embedded half circuit's K reaches only 1.00 in the band.
   Fix: first, the pick held K >= 1.11 at tt (Lg = 15 pH, Ld = 40 pH, Cneu = 22.5 fF),
   which left the amplifier unstable at fast. The stages now have resistive damping and a
   B1 bound (see "Unstable at the fast corner").

Core layout: itrim shorted to gnd
   What failed: the first ``signoff extract signoff/core.toml core`` reported the ports
   itrim and gnd shorted.
   Cause: each NMOS row's body tap ran above the channel with its via at the tap's left
   end, right under the first drain strap of MS2, whose finger pitch is only 0.51 um.
   Fix: the tap starts 1 um left of the device and its via sits there, clear of every
   drain strap.

Core layout: gate contacts off the poly bar
   What failed: the kit's DRC deck found two contacts outside GatPoly (Cnt.g) and one
   short of Metal1 (Cnt.h, M1.c, M1.c1) at the ends of MS2's gate bar.
   Cause: a 0.16 um contact on a 0.13 um finger overhangs the finger, and the poly and
   Metal1 bars ended at the outer fingers.
   Fix: both bars run 0.1 um and 0.15 um past the outer fingers.

Extracted core lost 8.5 dB of S21
   What failed: with the extracted core, the sp bench at tt gave S21 12.5 dB (21.0 on
   the schematic) and K 1.07.
   Cause: the p and n collector buses, and the base buses, ran side by side at 0.4 um
   spacing along the 134 um row, about 13 fF between each pair, which loads the pair
   differentially at twice that. Each RF net held 22 to 30 fF against the 4 to 6 fF
   that the schematic had estimated.
   Fix: the buses were first set 2.5 um apart with the reference's bus between p and n,
   which left 12.6 to 16.1 fF a net, 3 fF more on the n side, and S21 17.8 dB at tt. The
   core is now drawn in four rows of five around shared channels (see the entries below
   and the Layout section of the README), which leaves 8.0 fF on qbp and qbn and 10.5 fF
   on cp and cn, equal on both sides. The networks are tuned on that extraction
   (``python -m bayneut.tune``), and S21 at tt is 24.1 dB.

Crossing parameter refused
   What failed: ``signoff sim signoff/bayneut.toml sp --corner tt --at passive_q=13.5``
   stopped with ``the deck of bench sp never uses {passive_q}`` while the passives held
   ``passive_q`` as a bare ``.param`` that no element used.
   Cause: signoff refuses a parameter that no expression of the deck and its includes
   reads, so that a run can't carry a condition that changes nothing.
   Fix: every ladder element of ``ind_q15`` and ``balun_q15`` reads ``passive_q``
   through ``loss_scale``. At 15 each element keeps its value exactly (pytest
   ``test_passive_q_15_changes_nothing``).

Trim bench would ignore passive_q
   What failed (seen in the bench's text, before any run): the trim bench includes
   signoff's header before the passives, so a
   run's ``.param passive_q`` was overridden by the default of 15 in the passives (the
   last ``.param`` wins), and the run would have been at Q = 15 under another name.
   Cause: the order of the includes in ``bayneut/trim.py``.
   Fix: the bench repeats the header's parameters, other than vdd, after the SPICE
   files (pytest ``test_run_parameters_follow_the_spice_files``).

One mismatch die can't be run alone
   What failed: ``signoff sim ... trim --samples 1`` is refused, and ``--seed 7`` draws
   seeds 70001 and up rather than sample 7.
   Cause: signoff runs samples 1 to N, with sample N at seed N.
   Fix: ``make trim DIE=7`` runs dies 1 to 7 (22 trim runs, about 1.5 minutes on two
   cores) and the record takes die 7 from them.

K below 1 at tt and -40 C
   What failed: row ``k_1_200_temp`` gave K = 0.749 at tt and -40 C (2.16 at 125 C).
   Cause: the 25 GHz differential mode above.
   Fix: as for that mode. The row is met (14.5 at -40 C).

K below 1 on three mismatch dies
   What failed: row ``k_1_200_mc`` gave K = 0.551 on die 2, 0.840 on die 13 and 0.880 on
   die 7 at tt, on the first circuit.
   Cause: that circuit held K = 1.32 at tt with |D| > 1 in the output stage, so a small
   imbalance between the sides tipped it. It was not analysed further.
   Fix: the stabilized stages above; K at tt is now about 26 on the nominal die.

Planted Cneu fault could not be caught
   What failed: the fault ``fault-cneu-straight`` took k_min below 0 at every corner, but
   signoff's faults check counts only an item that passes without the fault, and
   ``k_1_200`` failed at fast and skew_under on the first circuit.
   Fix: none needed in the fault, which now also redraws and extracts the core, since the
   benches simulate the extraction. With the stabilized circuit it takes k_min to -8.1 at
   tt and -13.4 at fast (a patched copy, sp at tt and fast).

K below 1 at tt with the passives at Q = 16.5 (first circuit)
   What failed: ``make crossings`` gives K = 0.792 at tt with ``passive_q`` = 16.5
   (1.32 at Q = 15, 2.14 at Q = 13.5), and 0.350 at tt and -40 C.
   Cause: less winding loss damps the sub-band resonance less. The same mode sets
   ``k_1_200_temp``.
   Fix: not made yet. The damping of the sub-band mode must hold at Q = 16.5 too. The
   case is listed in ``doc/records/crossings.rst`` rather than kept as a row.

Less gain at slow with the passives at Q = 13.5 (first circuit)
   What failed: ``make crossings`` gives S21 of 8.56 dB at slow with ``passive_q`` =
   13.5 (10.16 dB at Q = 16.5, 9.43 dB at Q = 15).
   Cause: the networks are not yet chosen against the slow device (row ``s21_band``).
   Fix: not made yet. The gain at slow needs about 1.5 dB more margin than Q = 15 shows.

Detector bench stops where the gain is far from typical (first circuit)
   What failed: ``det`` printed no figure at slow with either passive Q (``output power
   2 dBm not bracketed by the steps``, top step 1.72 dBm out) and at fast with either
   passive Q (-10 dBm or 2 dBm not bracketed). The detector's output still rose with each
   step (86 mV at 1.7 dBm out at slow).
   Cause: the bench sets its five drive levels from the small-signal gain, aiming at -12
   to 3 dBm out, so compression at slow and the unstable amplifier at fast leave 2 dBm or
   -10 dBm outside them.
   Fix: not made yet. The bench's top step needs more headroom, or a step taken from the
   measured output. The detector's row is printed at tt alone, where the bench runs.


Core layout: base resistor too near a substrate tie
   What failed: the kit's DRC deck found EXTB.c (EXTBlock 0.31 um from pSD) at both base
   resistors and M2.d (Metal2 area) at the small pads of the rsil contacts.
   Cause: each rsil's EXTBlock reached within 0.26 um of the ptap at the end of the row
   above, and a lone via's Metal2 pad is only 0.06 um2.
   Fix: the base resistors sit beyond the rows' ends, clear of the ties, and every lone via
   on an rsil contact gets a 0.4 um Metal2 pad.

Core layout: reference base bar between the base buses
   What failed: the first cut in two rows of ten gave qbp and qbn 11.3 fF each, 4.4 fF of it
   to the reference's base bar, and cp and cn 15.3 fF, 5.3 fF of it to the reference's
   collector bar.
   Cause: the reference's bars ran the whole row between the p and n bars, 0.6 um from
   each, to reach the bias trunks at the left.
   Fix: the reference units sit at row ends, and their bars leave the array sideways (those
   on the right end round the rows and below them). The p and n bars are 3 um apart.

Core layout: opposite straps side by side
   What failed: with the reference moved out, qbp and qbn still coupled by 2.0 fF in four
   rows of five.
   Cause: where a column held an a unit in one row and a b unit in the facing row, both
   straps crossed the whole shared channel 1.2 um apart.
   Fix: the two lower rows are alike (and so are the two upper ones), so that in their
   shared channel each column has one side only, and qbp to qbn fell to 0.8 fF. The middle
   channel still pairs a row with its half-turned image.

Core layout: emitter bars on Metal4
   What failed: moving each row's emitter bar from Metal3 to Metal4 cut 0.2 to 0.4 fF to gnd
   from each base and collector net, but raised the coupling between qbp and cp from 0.41 to
   0.86 fF.
   Cause: on Metal3 the emitter bar lies between each base channel and collector channel
   and shields them from each other.
   Fix: the emitter bars stay on Metal3.

Core layout: the buses cannot all reach 8 fF
   What failed: cp and cn carry 10.5 fF against the 8 fF aimed at (qbp and qbn 8.0 fF).
   Cause: 2.3 fF of each net lies inside the kit's npn13G2 cells (0.28 fF a unit), and every
   bar costs about 69 fF a mm on Metal3 and every strap 79 fF a mm on Metal2. With both sides
   interleaved on one centroid, one kind of bar needs three channels and a 28 um join
   across the array.
   Fix: none within this arrangement. The bases took the shared channels, which gave S21
   10.54 dB at tt against 10.46 dB the other way round. ``MIRRORED`` in the layout script
   gives the opposite trade (7.8 fF on the collectors, 10.9 fF on the bases).

Core layout: shorter collector join, less gain
   What failed: joining the collector bars one cell boundary nearer the middle (and the base
   bars one further out) cut cp and cn from 10.5 to 9.8 fF, but S21 at tt fell from 10.54 to
   10.46 dB.
   Cause: the base join then crossed its own side's collector bars, and qbp to cp rose to
   0.39 fF against 0.11 fF to cn. That difference adds to each side's base-collector
   capacitance, which Cneu is sized to cancel.
   Fix: the joins stay where each base net couples about equally to both collector nets
   (0.24 and 0.20 fF).

Core layout: the pair block's buses over 5 pH and their capacitance
   What failed: the pair block drawn as one centre-fed row misses the row lwire_max (at
   most 5 pH from a port to the farthest unit), and its buses' capacitance costs the chain
   its gain at slow. Four drawings were measured. Each bus's capacitance is the sum of the
   capacitors on qbp, qbn, cp and cn in ``build/extracted/core.spice`` after ``make core``.
   Each inductance is equal-share / farthest from ``make wiring-check`` (wire_bp and
   wire_cp). The S21 figures are ``signoff sim signoff/bayneut.toml sp --samples 0``.

   1. 6 um Metal5 bars over gnd planes on Metal4 and Metal3, 45 degree crossings: 104 to
      108 fF. The estimate could not read the 45 degree shapes. The script's own estimate
      was 9.0 to 12.8 pH to the farthest unit. With the networks tuned for the earlier core,
      S21 was 9.6 dB at tt.
   2. The same bars made Manhattan, over Metal3 alone: 69 to 74 fF, 5.7 / 17.5 and 4.2 /
      16.5 pH. This one was not simulated.
   3. 3 um bars, the two sides' bars 0.6 um apart: 54 to 57 fF, 6.8 / 21.6 and 5.1 /
      21.2 pH. After ``make tune``, the stages' cascade gave 9.68 dB at slow.
   4. 3 um bars 2 um apart, every lead 1.85 um on Metal2, as drawn now: 44.3 to 48.2 fF,
      7.25 / 23.9 and 5.43 / 23.4 pH. After ``make tune``, sp gives S21 19.50 dB at tt and
      10.29 dB at slow (10.45 in the cascade). At slow with the wiring at 2x it gives
      9.97 dB, so the row s21_band_wire (at least 10 dB) is missed. Ripple at slow_cold is
      2.13 dB, so the stretch row (at most 2 dB) is missed too.

   lwire_max_ph is 34.0 pH. That is wire_inn, whose neutralization run is 2 um wide on
   TopMetal2 and TopMetal1 from Cneu to its rsil.
   Cause: sixteen units at the kit cell's 6.7 um pitch put the farthest unit 46 um from the
   centre. A line's inductance and capacitance a um trade at a fixed product, so a bus fed
   along half a 150 um row cannot be both near 5 pH and near the earlier core's 10 fF. The
   gnd plane under the bars is what makes the estimate's inductance low, and it is also
   most of each bus's 34 to 38 fF to gnd.
   Fix: open. The fourth drawing stands, the networks are retuned to it, and the missed
   rows are listed in ``signoff/pending`` with these figures. A pair array in two rows
   would halve the bus length, and with it both the inductance and the capacitance.

Networks retuned to the redrawn core: S11 at fast and ripple at slow_cold
   What failed: after ``make tune`` on the fourth drawing of the pair block, ``make mc``
   gives S11 -5.31 dB at fast with the wiring at 0.5x on die 19 (row s11_band_edges_mc, at
   most -7 dB). The nominal die's S11 at fast is -8.10 dB. ``signoff sim
   signoff/bayneut.toml sp --corner slow_cold --samples 0`` gives ripple 2.13 dB (stretch row,
   at most 2 dB).
   Cause: the tuning holds S11 at -10 dB and ripple at 2 dB on the stages' cascade. The
   whole-circuit sp reads S11 at fast about 2 dB higher than the cascade, and the tuning
   weighs ripple at tt alone. The buses' 44 to 48 fF leave the matching networks little
   room, since the interstage secondary falls to 21 pH against 32 pH before.
   Fix: open. One tuning was made on this drawing. s11_band_edges_mc is in
   ``signoff/pending``. The ripple row is a stretch row, which ``signoff run`` judges as a
   goal and does not fail, so it has no pending row. A tuning with margin on S11 at fast and ripple at every condition,
   or a shorter pair array, is next.

Core layout: a thin band of the gnd plane in the wiring estimate
   What failed: the first Manhattan drawing gave em_ratio 10.3 (6 um bars) and 6.8 (3 um
   bars) from ``make wiring-check``. The worst spot was a Metal3 gnd rectangle 0.26 or
   0.64 um tall along the whole row. Once the reference units' emitters had their own
   current, the figure was 2.01, in a 2 um band of the plane between the slits around the
   units' via landings.
   Cause: the estimate cuts each polygon into horizontal bands at every vertex height, and
   joins neighbouring bands at one point each. The base ports' holes and the slits left
   thin bands, and in the estimate's model those bands carried the emitter current to the
   two ground straps.
   Fix: the plane stops flush with the bars' far edges, and each base port notches it from
   the edge. A ground column sits at each row end, between the two reference units. It is
   a Metal3 to TopMetal1 stack with 150 Via3 and 150 Via4 cuts split by band and 68
   TopVia1 cuts, and a 4.4 um TopMetal1 strap down to the bias's ground bus. em_ratio is
   0.833, on cp's Metal5 bar. gnd's worst is 0.79.

Crossings not rerun
   The three entries marked "first circuit" come from ``make crossings`` on the circuit
   before the stages were stabilized and the networks retuned. The crossings have not been
   run again on this circuit.

Tune fixture's operating point
   What failed: the stage four-port of ``python -m bayneut.tune`` gave the driver's S21 as
   -36 dB at tt, while every other corner was near 10 dB.
   Cause: ngspice's operating point failed through gmin and source stepping and fell back
   to a transient operating point with the collectors at 0.06 V behind the 1 H feeds.
   Fix: a ``.nodeset`` on the collectors and bases, and the fixture checks each side's
   collector current and fails outside 2 to 30 mA.

K at fast depends on the core's wire loads
   What failed: with the networks tuned for 8 fF of estimated load on the output stage's
   buses, K at fast fell from 1.43 to 0.79 with the loads removed (exploratory sp runs).
   Cause: at fast the chain's gain near 85 GHz times its reverse gain sets K, and the bus
   capacitance moves that peak.
   Fix: ``python -m bayneut.tune`` takes the extracted core when it is built, and the
   values in the top level come from the drawn core's extraction.

Transients ten times slower on the extraction
   What failed: cmkick and compress with the extracted core ran for over 30 minutes a
   corner (compress hit signoff's time-out at tt).
   Cause: Magic extracts every finger of the bias mirrors as its own MOS, 440 devices in
   place of the schematic's 10 instances with m.
   Fix: ``scripts/merge_mos.py`` merges fingers with the same nets, model and size into one
   device with m copies, and the models configuration takes that netlist
   (``extracted``). cmkick at tt takes 2.4 minutes. The compress bench now runs 1.21 ns
   transients over a 40-cycle window and stops once 2 dBm out is bracketed; the sweep to
   P1dB is ``make compress``.

Trim in the whole-circuit benches ran at the corner's temperature
   What failed: at slow_cold the sp, dc, compress, cmkick and det benches ran at code 8,
   while the trim bench gave the same die code 9 at 27 C and 1.1 V (``make corners``).
   Cause: the search in ``benches/trimmed.inc`` set 27 C once and then ran ``reset``
   before each step, and ``reset`` brings back the deck's ``.temp``. Each step therefore ran
   at -40 C at slow_cold (and at 125 C at slow, -40 C at fast and skew_under, where the
   code happened to come out the same). A rerun of the dc bench at slow_cold printed the
   step temperature as -40 C.
   Fix: the search sets 27 C after each ``reset`` and stops the run if a step finds the
   circuit at any other temperature. The dc bench at slow_cold now trims to code 9, the
   trim bench's code, and draws 18.41 mA at -40 C.

Trim bench hung in d_cosim
   What failed: with the search and the -40 and 125 C points in one ngspice process, 4 of
   164 trim runs at the four trim corners stopped using CPU and hung until they were
   ended. Three hung as the first transient after the co-simulated one started (ngspice
   had logged "This VVP simulation has already run and can not be reused"), and one as
   the co-simulated transient itself started.
   Cause: d_cosim starts its Icarus simulation in every analysis, once a process, on a
   thread of its own, and the hand-over between that thread and ngspice now and then
   deadlocks.
   Fix: the co-simulated deck runs one transient, and the later points run on the static
   bench in a second process. The bench ends a co-simulated run that has used no CPU for
   20 s and starts it again, up to three times in all.

Trim run stopped by an ngspice bus error
   What failed: one of 160 trim runs of ``make mc`` (skew_under, 1.155 V, die 15, with the
   former Python search) ended with ``internal error -- bus error`` in its fifth ngspice
   run.
   Cause: not found. The same deck, run again twice by hand, finished with the same
   figures as its neighbours, and no other run of the records or of CI has shown it.
   Fix: see the next entry, which met the same kind of crash again.

ngspice crashes in the trim and model benches
   What failed: a CI run on a clean clone lost the model bench at slow. The bias fixture's
   ngspice run (ten transients in one process) ended with
   ``malloc_consolidate(): unaligned fastbin chunk detected`` and exit -6, so row
   model_s21_79g had no value there and both model faults could catch nothing.
   Cause: ngspice itself crashes now and then (twice in about 450 trim-bench runs of
   several transients each, once as a bus error and once in glibc's heap check). The same
   decks finish when run again, with the same figures. The fault is in the simulator and
   was not traced further.
   Fix: the trim and model benches start a run again when ngspice is killed by a signal or
   logs such a crash, up to three times in all, keep the crashed run's log beside it, and
   fail if every attempt crashes. A deck's own errors are never retried. Tests hold the
   crash signs apart from deck errors. The next CI run crashed on the same deck in all
   three attempts, on the tenth transient each time, though the deck finished every time
   it was run by hand in the same folder. The bias fixture now runs four points a process
   (three processes), and gives the same fit (s21_err_db 0.0171 dB at slow).

Model bench's compression runs too slow
   What failed: the first compression run of the model bench took about 6 minutes for one
   drive level of one stage.
   Cause: the stage fixtures fed their DC through 1 H, which held ngspice's time step near
   0.01 ps in the 79 GHz transient.
   Fix: the large-signal fixtures feed through 10 nH (5 kohm at 79 GHz), and the
   small-signal ones keep 1 H. A corner of the model bench takes about 40 s.

Trim bench could not open its compiled logic in a clean clone
   What failed: in CI on a clean clone under a folder with capitals in its name, every
   trim run stopped with ``trim_cosim.vvp: Unable to open input file``, and the path in
   the message was in lower case.
   Cause: ngspice lowercases the ``.model`` line, so the absolute path to the compiled
   Icarus file in ``sim_args`` of the d_cosim model pointed nowhere. The runs made while
   building the bench were all in folders without capitals.
   Fix: the deck names the file alone, since ngspice runs in the run's folder, and a test
   holds the folder's name out of that line.

Stable only inside a narrow window of Lg and Ld, and on the nominal die
   What failed: with the drawn core's extraction,
   ``signoff sim signoff/bayneut.toml sp --corner fast --samples 20`` gave K < 1 on 3 of
   20 dies (-0.19 on die 18, S11 -8.3 dB), and K at fast held above 1 only for Lg and Ld
   from about 9 to 20 pH on the nominal die. The wiring of a drawn core adds 5 to 20 pH a
   side, so no lumped value held from half to twice it.
   Cause: two edges close the window at fast, where the chain has its most gain (33 to
   38 dB). Below it the chain regenerates near 87 GHz through the interstage. Above it
   the inductive base termination gives the output stage's collectors a negative
   resistance near 58 GHz (\|S22\| passed 1 there once the base wiring passed about 30 pH).
   Mismatch moves the lower edge up.
   Fix: the chain was cut at Lg, Ld and the wiring into an 18-port and put back together
   in Python (``make window``), so that the window could be swept on 20 dies at once.
   The fix that held took three changes together. 450 ohm of rsil lies across the output
   stage's base ports (``xrbt``), whose +3100 ppm/K damps most at cold. Cn1 and Cneu are
   0.75 and 1.25 fF smaller, and the output stage's base resistor 1.5 ohm larger. The lumped
   Lg and Ld are now 5 and 2 pH, with 10 pH of wiring a side. Other choices were swept on
   the earlier extraction, with the changes put in as elements of the cut chain. Damping
   across the interstage secondary alone held K at fast on the dies only up to wire_scale
   2.5, since it does not reach the base-side mode. The same 450 ohm in rppd, whose resistance
   hardly moves with temperature, gave K 1.4 in place of 1.8 at wire_scale 0.5 on the
   dies and 0.3 dB less S21 at slow. ``make window``: K at fast holds above 1.05 on every
   die for wire_scale 0 to 3.25, and S21 at slow is 12.1 dB at wire_scale 2 (sp bench). The
   gain ripple at fast fell from 2.99 to 0.93 dB with the same changes, so the ripple
   stretch row is now met at every corner (1.22 dB at skew_under, ``make corners``).

Many-port S-parameters too slow in ngspice
   What failed: the first cut-chain fixture used ngspice's ``sp`` analysis with 14 ports.
   It had not finished three frequency points after two minutes, where the same circuit's
   two-port ``sp`` over 399 points takes seconds.
   Cause: not traced in ngspice. The operating point itself converged in 0.4 s.
   Fix: the fixture drives one port at a time in a plain ``ac`` analysis through a 0 V
   source and takes the Y-parameters from the sources' currents, 18 sweeps in about 4 s.
   The 1 nF blocking capacitors at the cut nodes are taken off again in Python (pytest
   ``test_read_y_takes_the_blocking_capacitors_off``).

Yield record without the core's wiring
   What failed: ``make yield`` stopped with ``unknown subckt ... core_wiring`` after the
   wiring joined the top level.
   Cause: the yield record built its own copy of the model bench's bias fixture and listed
   the SPICE files itself, without ``spice/wiring.spice``.
   Fix: one function in ``bayneut.model`` writes the fixture and its bench, and both the
   model bench and the yield record call it.

make mc ran at tt alone, into a folder named slow
   What failed: after the corners of the sp runs in ``make mc`` were written as
   ``--corner tt,slow,fast,skew_under`` inside the Makefile's ``sim`` call, the runs went
   to tt only and into a folder ``slow`` at the project's root.
   Cause: make's ``$(call ...)`` splits its arguments at commas.
   Fix: the corners are a variable (``MC_SP_CORNERS``), as the other targets' are.

Detector bench near signoff's time limit
   What failed (seen in the run times, before any run stopped): the detector's transient
   takes about 19 to 22 minutes on one core, and eight of them at once beside other runs
   reached 15 minutes of wall time for 7 minutes of work, against signoff's default limit
   of 30 minutes a run.
   Cause: the 61 ns transient at 0.1 ps steps. signoff gives a run 30 minutes unless the
   bench sets more, and whether it counts wall or CPU time was not tested here.
   Fix: the bench is allowed 45 minutes (``minutes = 45``). Its run is the longest one of
   CI, which signoff starts after the runs of the rows that come first in the limits, at
   about 12.5 minutes. CI took 29 minutes on a clean clone alone on the machine, and 36
   beside another run.

Saturation probes missed the extracted core's inner nets
   What failed: the dc bench's saturation margins read -270 mV at tt on the extracted core
   and -128 mV on the schematic for the same circuit, and several measures had failed
   without voiding the run.
   Cause: the extraction names a net inside the bias ``xbias_sf`` where the schematic's
   netlist has ``xbias.sf``, so ``v(xamp.xcore.xbias.sf)`` found no vector. On the
   schematic, MS2, a switch in triode by design, had been counted as a sink.
   Fix: ``scripts/merge_mos.py`` gives the extraction's inner nets the schematic's names
   (pytest ``test_inner_nets_take_the_schematic_names``), and the margin names the
   mirrors, sources and sinks alone.

ngspice heap crash after an operating point on the extracted core
   What failed: the first dc deck set its replica devices' terminals with ``alter`` and ran
   ``op``. ngspice stopped with ``double free detected`` at the next ``reset`` on the
   extracted core, and with ``malloc_consolidate(): unaligned fastbin chunk`` at an ``op``
   after a transient. The schematic ran clean.
   Cause: not traced in ngspice.
   Fix: the replicas take their terminals from the circuit's nodes through unit-gain
   voltage sources in the same transient, and their Vds - Vdsat is read at its end. The
   deck runs no ``op``.

Icarus shim's time reversals voided the trim bench
   What failed: co-simulated trim runs stopped on ``Error: time reversal (2.5e-07->
   2.496269946e-07) in Icarus Shim VPI!`` once the bias was fed from the PMOS source.
   Cause: the shim prints this and goes on when ngspice rejects a time step after the
   Verilog side has already run to its end, so the logic leads the analog time by the
   rejected part of the step (0.37 ns here). The bench took every ``error:`` line as fatal.
   Fix: the bench counts these lines and voids the run only if the lead exceeds one
   co-simulated step (2 ns). The report gives the count and the longest lead (pytest
   ``test_shim_time_reversals_are_counted_and_bounded``).

DAC switch drop at fast
   What failed: ``sw_drop`` (at most 10 mV) reads 19.3 mV at fast at code 1111 (dc bench,
   extracted core), where itrim sits near 0.7 V and leaves the 40u/0.13u steering switches
   about 0.45 V of gate drive at -40 C.
   Attempts: (1) 40u/0.13u a unit, as the bias cell's MS2: 19.3 mV at fast, overshoot 0.019
   after the 0111 to 1000 step. (2) 80u/0.13u a unit, charge dummies scaled with it:
   11.2 mV, overshoot 0.16 at fast. (3) 120u/0.13u a unit: 7.9 mV, but the step's
   overshoot at fast reaches 0.301, over the bias_step limit of 0.3. Each run was
   ``signoff sim signoff/bayneut.toml dc --corner fast`` and ``codestep --corner fast``.
   Cause: the unit's drain swings from the dump level (VCC less a threshold) to the steer
   level when its bit turns on, and a wider switch couples that charge into itrim, the
   loop's gate node, faster. The drop itself does not move the steps, since MS2 gives the
   reference branch the same drop (dnl_lsb 0.043 at fast).
   Fix: none yet. The switches stay at 40u, and the row stays in ``signoff/pending`` with
   19.3 mV. A dump level held at the steer level would let the switch grow without the kick.

Trim reach on the model's dies
   What failed: ``make yield`` leaves 1 % of 200 model dies at slow and skew_under outside
   4 % at 1.045 V (worst 11.1 %), where every die had ended within 2.51 % before.
   Cause: the current at code 1000 spreads with a sigma of 6.9 to 7.8 % over the 20
   transistor dies (``make mc``), against 5.1 to 5.7 % with the ideal IREF source, and
   the DAC reaches down only to dies 16.5 % low. Which device of the new IREF branch adds
   the spread has not been traced.
   Fix: none yet. The row iq_trimmed, on 20 transistor dies a corner, holds (2.57 %).

Trim bench's co-simulated run stopped at its operating point
   What failed: on the redrawn core, ``make mc`` lost die 8 at fast in the trim bench. The
   co-simulated search stopped with "Transient op failed, timestep too small", with
   initial-timepoint trouble in the driver's Q1a1, at all three supply points.
   Cause: the operating point at full supply did not converge for that die. The static
   bench already falls back to rails ramped from 0, but the co-simulated run had no
   fallback.
   Fix: when the co-simulated run's operating point fails, it runs again with VCC and VCCO
   ramped from 0 in 1 ns, long before the search starts at 200 ns (pytest
   ``test_cosim_rails_ramp_from_zero``). ``signoff sim signoff/bayneut.toml trim --corner
   fast --samples 8`` then trims die 8, and iq_trimmed holds within 2.15 % over the 8 dies.

Compression read before the bias settled
   What failed: the compress bench read each drive level over 0.7 to 1.21 ns, 0.6 ns
   after the drive started, while the output stage's current was still moving.
   Cause: the drive shifts the pair's DC current, and the bias loop takes it back with
   time constants from about 2 to 20 ns. At tt, with 1 dB steps held 45 ns, the output
   fell 0.13 dB over the first 8 ns and then rose 0.19 dB over the next 37 ns (a
   diagnostic copy of the bench). The 2 dBm figure read early was 0.45 dB, and an 8 ns
   hold would have read it high.
   Fix: one transient holds the first level 45 ns and each step 30 ns and reads the last
   40 cycles of each. A level read for a figure fails when its output moved more than
   0.002 dB in its last ns. A single level from rest still moved 0.00225 dB after 45 ns
   at slow, so a staircase that falls short starts again from its highest level.
