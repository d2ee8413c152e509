# bayneut

bayneut is a hard macro for a 77 GHz automotive radar transmitter on IHP SG13G2. It is a
two-stage differential npn13G2 driver amplifier from 76 to 81 GHz, 50 ohm single-ended in
and out, for supplies of 1.045 to 1.155 V and -40 to 125 C. The output stage uses complex
neutralization: a cross-coupled Cneu with series base and collector inductances Lg and Ld
of finite Q (Complex Device Neutralization thesis, sections 2.1.4 to 2.2.2). The bias is
set by a 4-bit trim of the output stage's current at 27 C, and a detector reports the
output power.

```
 RFIN 50R  input balun    driver             interstage balun      output stage                 output balun   RFOUT 50R
 --------- )||( -------- Q1a/Q1b + Cn1 ---- )||( ----- Lg ----- Q2a/Q2b ----- Ld ------------- )||( ---------
           Q = 15        crossed cap_cmim   c.t. VCC | VBO   |  Cneu + rsil crossed from Lg's   c.t. VCCO   |
           c.t. VBD      + rsil, base rsil                   |  outer node to the far Ld one                +-- detector: VDET, VDREF
                                                             |  base rsil a side
 IREF 100 uA --> bias: PMOS level shift -> HV NMOS mirror (ng) -> loop around a 4-unit HBT reference -> VBO, VBD
 D[3:0] -------> trim DAC: binary-weighted HV NMOS sinks on ng, rhigh pull-downs, current rising with code
                 drawn core = output stage + bias; baluns, Lg and Ld are lumped Q = 15 models
```

## Results

Every figure below is on the whole circuit with the drawn core's extraction (driver,
detector and trim DAC on their schematics with estimated wire loads), at the code that the
trim gives the corner's own die at 27 C and 1.1 V. Each comes from `make check` on a clean
clone (about 40 minutes on 8 cores), which runs `signoff run signoff/bayneut.toml`, and the bench named
(`signoff sim signoff/bayneut.toml BENCH --corner CORNER` gives the same figures). Rows
that are not met stand in `signoff/pending` with their reasons.

| row | limit | tt | worst corner | bench | state |
|---|---|---|---|---|---|
| s21_band_typ: S21, 76 to 81 GHz | at least 10 dB at tt | 19.5 dB | | sp | met |
| s21_band: S21, 76 to 81 GHz | at least 10 dB | 19.5 dB | 10.29 dB at slow | sp | met |
| k_1_200: Rollett K, 1 to 200 GHz | above 1 | 32.8 | 8.81 at skew_under | sp | met |
| b1_1_200: B1, 1 to 200 GHz | above 0 | 0.050 | 0.050 at every corner | sp | met |
| s11_band: S11, 76 to 81 GHz | at most -7 dB | -14.5 dB | -8.10 dB at fast | sp | met |
| compression_79g: at 2 dBm out | under 1 dB at tt | 0.42 dB | | compress | met |
| iq_trimmed: I(VCCO) after trim, 20 dies, both supply ends | within 4 % of 18 mA | 1.96 % | 2.44 % at tt, 1.045 V | trim | met |
| pdc_typ: DC power | at most 62 mW at tt | 37.0 mW | | dc | met |
| bias_step: overshoot after 0111 to 1000 | at most 0.3 of the step | 0.0002 | 0.020 at fast | codestep | met |
| cm_stability: kick decay | at most 0.1 | 1.8e-4 | 1.8e-4 at skew_under | cmkick | met |
| k_1_200_temp: K at tt, -40 and 125 C | above 1 | 32.8 at 27 C | 16.7 at -40 C (71.6 at 125 C) | sp | met |
| s21_band_mc: S21, 20 dies at tt | at least 10 dB | 19.5 dB nominal | 19.02 dB on die 13 | sp | met |
| k_1_200_mc: K, 20 dies at tt | above 1 | 32.8 nominal | 24.9 on die 13 | sp | met |
| s11_band_mc: S11, 20 dies at tt | at most -7 dB | -14.5 dB nominal | -12.41 dB on die 7 | sp | met |
| k_1_200_wire: K, wiring at 0.5x and 2x | above 1 | 20.8 at 2x | 6.26 at skew_under, 2x | sp | met |
| b1_1_200_wire: B1, wiring at 0.5x and 2x | above 0 | 0.050 | 0.050 at every corner | sp | met |
| s21_band_wire: S21, wiring at 0.5x and 2x | at least 10 dB | 18.88 dB at 2x | 9.97 dB at slow, 2x | sp | missed, pending |
| s11_band_wire: S11, wiring at 0.5x and 2x | at most -7 dB | -13.62 dB at 2x | -7.92 dB at fast, 0.5x | sp | met |
| k_1_200_edges_mc: K, fast and skew_under, 20 dies, wiring at 0.5x, 1x and 2x | above 1 | | 5.20 at skew_under, 2x, die 13 (5.61 at fast, 2x, die 19) | sp | met |
| b1_1_200_edges_mc: B1, the same runs | above 0 | | 0.050 in every run | sp | met |
| s11_band_edges_mc: S11, the same runs | at most -7 dB | | -5.31 dB at fast, 0.5x, die 19 | sp | missed, pending |
| s21_band_slow_mc: S21, slow, 20 dies, wiring at 2x | at least 10 dB | | 9.53 dB on die 13 | sp | missed, pending |
| k_1_200_temp_wire: K at tt, -40 and 125 C, wiring at 2x | above 1 | | 10.3 at -40 C (46.2 at 125 C) | sp | met |
| trim_sequence: codes on D[3:0] that differ from the search, 4 corners, 20 dies, both supply ends | none | 0 | 0 in every run | trim | met |
| trim_sequence_nominal: the same on the nominal die | none | 0 | 0 in every run | trim | met |
| model_s21_79g: \|model - transistors\| at 79 GHz | at most 1 dB | 0.24 dB | 0.49 dB at fast | model | met |
| logic_bench: failed checks of the sequencer's bench and reset test | none | 0 | | logic | met |
| logic_setup_slack: routed trimseq, slow and fast, 5 % derate | at least 0 ns | | 13.97 ns at slow | flow | met |
| logic_hold_slack: routed trimseq, slow and fast, 5 % derate | at least 0 ns | | 0.0995 ns at fast | flow | met |
| logic_violations: routing and DRC of the routed trimseq | none | 0 | | flow | met |
| v_iref: IREF pin with 120 uA | at most 0.70 V | 0.382 V | 0.491 V at slow_cold | dc | met |
| sat_margin: least Vds - Vdsat of the bias's mirrors, sources and sinks, codes 0000 and 1111, IREF 120 uA | at least 50 mV | 110 mV | 98 mV at slow | dc | met |
| sw_drop: largest on steering switch drop, code 1111 | at most 10 mV | 3.3 mV | 19.3 mV at fast | dc | missed, pending |
| iq_vccdrop: trimmed I(VCCO) with VCC alone 30 mV low | at most 1 % | 0.075 % | 0.295 % at fast | dc | met |
| iq_vccdrop_mc: the same, 20 dies at slow_cold | at most 1 % | | 0.201 % on die 7 | dc | met |
| d_open: I(VCCO) with D[3:0] open against code 0000 | at most 0.1 % | 0.0000 % | 0.0002 % at slow_cold | dc | met |
| dac_steps: worst bit weight or carry step from nominal | at most 0.1 LSB | 0.012 LSB | 0.044 LSB at fast | codestep | met |
| dac_steps_mc: the same, 20 dies at tt | at most 0.1 LSB | | 0.042 LSB on die 20 | codestep | met |
| lwire_max (core): largest RF net's path from its port to the farthest unit | at most 5 pH | 34.0 pH | | wiring | missed, pending |
| em_ratio (core): worst DC current density over the kit's limit | at most 1 | 0.833 | | wiring | met |

Printed figures at tt: S21 at 79 GHz 20.3 dB, gain ripple 1.72 dB (2.13 dB at
slow_cold, over the stretch limit of 2 dB, which signoff judges as a goal and does not fail), small-signal gain in the compress bench
20.2 dB with a peak collector voltage of 1.40 V at 2 dBm out, output-stage current
17.78 mA at the trimmed code 7, driver current 11.19 mA, IREF pin at 0.340 V with 100 uA from the
PMOS source, and the trimmed current 1.49 % higher at 1.155 V than at 1.045 V. Over 20
dies at each of tt, slow, fast and skew_under the current at code 1000 before trim spans
-12.7 % to +18.9 % (-9.8 % to +14.0 % at tt) of 18 mA (`make mc`, 19 dies at fast), inside the DAC's reach of -16.5 %
to +29 % (codes 1111 and 0000 give 1.198 and 0.775 times the current at code 1000 at tt,
codestep). The nominal die's trimmed current drifts 1.26 % from 27 C to the ends of the
temperature range at tt. The trim's first step, 0000 to 1000, settles to 0.25 % in 75.1 ns
at tt (25.6 to 107.6 ns over all 249 trim runs). VDET - VDREF reads 9.93 mV at -10 dBm
output power, 60.8 mV at 0 dBm and 84.4 mV at 2 dBm (det). The stretch row s21_band_13
(13 dB at tt) is met at tt (21.8 dB); it is printed as missed at the other corners, where
the specification does not set it. The bias loop's pass device MB, whose drain sits at
Vbe, has pass_margin_mv -40 mV at slow_cold with 100 uA (-63 mV with 120 uA at 1111),
which the loop's regulation covers (iq_vccdrop above).

signoff's table (`build/signoff/bayneut/spec/table.md`) labels each of these figures "on
the schematic". The decks it ran hold the core's extraction (the `core` subcircuit in each
run's `cells.spice`), so the figures are those of the extracted core.

The same figures come from the records (`make corners`, `make mc`), which also hold every
figure at every corner. The P1dB sweeps (`make compress`, last run on the earlier core) give 1.60 dBm at slow and
5.85 dBm at fast, with a peak collector voltage of 1.39 V at slow and 1.76 V at fast at
the first level past 1 dB. At fast the collector reaches the model card's 1.6 V between
3.9 and 5.6 dBm out (1.56 V at 3.92 dBm, 1.66 V at 5.59 dBm). The 0000 to 1000 step of
the trim settles to 0.25 % in 25.6 to 107.6 ns over the trim corners and dies. On 200
model dies a trim corner (`make yield`) 99.0 % or more end within 4 % at both supply ends
(see Model below).

## Commands

You need ngspice 45 (with its XSPICE code models and d_cosim's `ivlng` library), OpenVAF,
xschem, Magic, KLayout (with its Python module in `$PYTHON_EXE`), netgen, Python 3.11 or
newer, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
and `signoff`, the sign-off command installed on the machine, which judges every row. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make typ` | the whole amplifier at typical: every bench at tt |
| `make check` | the test command that CI runs: pytest, then `signoff run` on each configuration in `signoff/`, then the open rows |
| `make embed` | the output stage's Lg, Ld, Cneu, Cneu's series resistor and base resistor from the half circuit's .sp data at slow, tt, fast and skew_under: the largest Gma at slow with K >= 1.3 and B1 >= 0.05 from 70 to 200 GHz at all four; then `make window` |
| `make window` | the whole chain's stability window with the core's wiring: K, B1, S11 and S21 against `wire_scale`, and the stable stretches of `wire_scale`, lumped Lg and lumped Ld at fast and skew_under on the nominal die and 20 dies; fails unless `wire_scale` 0.5 to 2 is stable on every die |
| `make embed-drv` | the same sweep for the driver's crossed Cn1 (no Lg or Ld) |
| `make tune` | the baluns and tuning capacitors of the top level: the largest least S21 over the locked corners and tt at -40 and 125 C with K >= 1.5, B1 >= 0.05 and S11 <= -10 dB, on each stage's ngspice four-port (the extracted core when built) |
| `make compress` | P1dB sweeps at slow and fast with the peak collector voltage (`--at sweep=1`), recorded in `doc/records/compress.rst` |
| `make plots` | the datasheet's PNG plots from the runs of `make corners` and `make compress` |
| `make corners` | every bench at every locked corner on the nominal die, recorded in `doc/records/corners.rst` |
| `make mc` | sp at tt, slow, fast and skew_under, the trim at tt, slow, fast and skew_under, dc at slow_cold and codestep at tt on 20 fixed-seed dies, recorded in `doc/records/mc.rst` |
| `make trim DIE=7` | the product's four-step trim search on mismatch die 7 at 27 C and 1.1 V, then the trimmed current at both supply ends, recorded in `doc/records/trim_die7.rst` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI, recorded in `doc/records/crossings.rst` |
| `make logic` | the trim sequencer's self-checking bench and reset test in Icarus |
| `make flow` | the trim sequencer through the kit's stock OpenROAD flow, routed, timed at slow and fast and checked |
| `make model` | compiles the Verilog-A model `model/bayneut.va` to `build/model/bayneut.osdi` with OpenVAF |
| `make yield` | 200 dies a trim corner on the model's bias, each with its current, bit weights and supply slope drawn from `doc/records/mc.rst`, trimmed by the product's search, recorded in `doc/records/yield.rst` |
| `make netlist` | the xschem leaf cells to `build/netlist/` |
| `make core` | draws the core (output stage and bias) to `build/gds/core.gds`, then matches and extracts it to `build/extracted/core.spice`; every target that simulates runs it first |
| `make core-png` | redraws `doc/core.png`, the picture of the core's layout |
| `make wiring` | estimates the core's RF wiring inductance and DC current density from `build/gds/core.gds` and writes `spice/wiring.spice` |
| `make wiring-check` | the same figures (`lwire_max_ph`, `em_ratio`, `f_self_vbo_ghz`, `f_self_vbd_ghz`) without writing, on the GDS that `make core` drew; fails, naming each value, where `spice/wiring.spice` differs by more than 0.05 pH |

`.ci/run` installs the Python packages into `.venv` and calls `make check`. Every target
that runs signoff takes `JOBS=N`, the cores to use (all of them by default). The crossings
are eight separate runs, so `make -j 2 crossings JOBS=1` runs two of them at once.

## Records

Each record target reruns its simulations and rewrites its file under `doc/records/`
through `scripts/records.py` (the yield record through `python -m bayneut.trimyield`), with
the command, corners, netlist kind and date of the run. Rerun the target after a change to
the circuit rather than edit a record. Every record below is from the circuit described
here, with the drawn core's extraction, except `crossings.rst`. That record was made
before IREF came from a PMOS mirror and before the bias was redrawn for it, and has not
been run again on this circuit.

On that earlier circuit, at the crossings every binding row held, and every bench ran.
The only rows missed there were the stretch row s21_band_13, which the specification sets at tt alone, at slow with
the passives at Q = 13.5 and 16.5 (11.92 and 12.64 dB). The detector bench has a sixth
drive level, 6 dB above the 2 dBm point in small signal, because at slow with the
passives at Q = 13.5 its top level once gave only 1.98 dBm out.

| record | what it shows |
|---|---|
| `corners.rst` | every figure of every bench at each locked corner, and signoff's verdict on each row there |
| `mc.rst` | min, max, mean and sigma of every figure over the 20 dies, for sp at tt, slow, fast and skew_under at each wiring scale, for the trim at each trim corner and supply end, for dc at slow_cold and for codestep at tt |
| `trim_die7.rst` | each search step's code, I(VCCO) and compare bit on die 7, the final code, and iq_err_pct at 1.045, 1.1 and 1.155 V |
| `yield.rst` | the share of 200 model dies within 4 % of 18 mA after trim at tt, slow, fast and skew_under at 1.045 and 1.155 V, each die with its own bit weights and supply slope, and their trimmed codes |
| `crossings.rst` | which block missed which row or stopped at each crossing, with every figure |
| `compress.rst` | the P1dB sweeps at slow and fast: each drive level's output power, compression and peak collector voltage |

## Layout

The core is drawn by `scripts/core_gds.py` from the sizes in the xschem netlist, so a new
Cneu, base resistor or ballast value needs no edit of the script. `scripts/core_pair.py` draws
its RF block: the 16 pair units and the 4 reference units are the kit's npn13G2 cell in one
row between two dummy units (`D r r a b b a b a a b a b b a b a a b r r D`, with a for the p
side, b for the n side, r for the reference and D for a unit whose base, emitter and
collector are all on gnd, which LVS drops). The right half is the left half seen in a mirror
with a and b swapped, so a, b and r share the row's centre. The bases face a channel below
the row and the collectors one above. Each channel holds two 3 um Metal5 bars, an inner one
over the units' terminals and an outer one beyond, over a gnd plane on Metal3 alone, and
both bars are fed from the centre, where they swap inner and outer through a Manhattan
crossing: one net on Metal5, the other on a Metal4 dip under it, each as a piece along its
left bar's level, a 3 um vertical across both levels and a piece along its right bar's level
(qbn dips in the base channel and cp in the collector channel, so each side dips once). A
unit's stack rises from its terminal into the inner bar, or a 1.85 um Metal2 strap under the
plane takes it to the outer bar. The two sides' bars are 2 um apart. Each emitter rises to the plane through 12 cuts a level
(its Metal4 pad stays, on Via3), and the plane takes the emitter current to the two ground
straps described below. The plane stops flush with the bars' far edges and is notched at
each base port up to the outer leads' pads. The ports are TopMetal1 pins
at the middle of the block's edges, inp, bp, bn, inn at the bottom and outp, cp, cn, outn at
the top, so that each Lg and Ld joins two neighbouring pins. Each base resistor straddles the
outer base bar's edge under its pin. Each Cneu lies under its Lg pin, and the two
neutralization branches, 2 um wide, run up on TopMetal2 from their capacitors 12 um off the
centre, across on TopMetal1 2 um below (neutp) or above (neutn) the row's centre line, and up
on TopMetal2 8 um off the centre to their rsil under the Ld pins, so that each crosses the
other's TopMetal2 run on TopMetal1 and both use each layer over equal lengths. The
reference units' bias lines leave the row's ends on Metal2 and go down below the block. The bias below the pair block is drawn for this floorplan from the bottom up. Five rows
hold the mirror, MN1 and MN2 interleaved in one order (`d1212121212121d` in each row, a
palindrome, so both centroids fall on one point) with a dummy unit on gnd at each row end.
The two compensation MIMs CZ come next, then three rows of MPD, 13 units each with MPC at the
centre of the middle row and a two-finger dummy on vcc at each end, each row with a piece of
MS2 beside it between dummy PCells on gnd. RZ, RPU and MLS (in an n-well of its own on ng,
its dummies on ng) share the lowest of these rows, and RBO, RR, MB (dummies on vcc) and RBD
the highest. The top row of the bias is the damped decoupling: each pair of CDO or CDD MIMs
shares one Metal5 sheet, strapped 4.6 um to a 6 um TopMetal1 ground bus along the top of the
bias, under the pair block, and one TopMetal1 sheet, strapped 2.2 um down to a via stack on
the upper head of its rppd (RDO, RDD), whose lower head reaches down to vbo or vbd. Every
bias net leaves its row on a Metal3 bar, and bars of one net meet on a Metal4 trunk at the
left. Straps, bars, trunks and via arrays are drawn for at most half the DC limit of the
kit's technology LEF (layer definitions), from each branch's current; the script prints
each net's narrowest conductor and its worst ratio. The pair block's emitter current leaves its
plane through a ground column at each row end, between the two reference units (150 Via3,
150 Via4 and 68 TopVia1 cuts, and a 4.4 um TopMetal1 strap down to the bus), and through
two stacks beside the base ports (36 Via3, 36 Via4 and 12 TopVia1 cuts each) and two
4.4 um TopMetal1 straps straight down onto the bus below the block; gnd is labelled on the
bus at the block's centre. The reference lines leave the row's ends on Metal2 (the collector
line 2.2 um wide for its 2.2 mA a side) and hand off through Via2 and Via3 arrays to Metal4
drops to bars under the bus.

| figure | value |
|---|---|
| area | 54,804 um2 (195 by 281 um) |
| DRC (kit deck) | no errors |
| LVS | matched (43 devices, 15 ports) |
| qbp, qbn | 44.9 / 48.4 fF |
| cp, cn | 47.7 / 44.2 fF |
| bp, bn / inp, inn / outp, outn | 1.9 / 1.0 / 1.5 fF each |
| neutp, neutn | 12.7 / 12.9 fF |
| pair current (corebias) | 16.67 mA at slow |

Each net's figure includes all its coupling. About 34 to 38 fF of each bus is to gnd,
mostly to the plane under its bars, and 5.4 to 5.5 fF to the other side's bus. The wiring
estimate (`make wiring-check`) gives the equal-share figure first and the farthest path
after it. It gives 7.25 / 23.9 pH for wire_bp, 6.92 / 23.9 for wire_bn, 5.43 / 23.4 for
wire_cp and 5.77 / 23.4 for wire_cn. Each output is 2.36 pH. Each input is 33.9 or 34.0 pH
through its neutralization run, which sets lwire_max_ph against the row's 5 pH. The worst
current density is 0.833 of the kit's limit, on cp's Metal5 bar. The failures list holds the
four drawings of the pair block that were measured, with their capacitance, inductance and
S21.

The figures above came from `make core` and `signoff run signoff/core.toml`, with the
capacitance read from `build/extracted/core.spice`. The whole-circuit benches take that
extraction with each bias mirror's fingers merged into one device with m copies
(`scripts/merge_mos.py`, as the schematic has them), because 440 separate fingers made
every transient about ten times slower. The dummies come through as five more devices, each
with every terminal on one net (gnd, vcc or ng). `signoff/core.toml` holds the
pair's current with IREF at 100 uA and a fixed 20 uA trim sink, the rows lwire_max (at most
5 pH) and em_ratio (at most 1) on `make wiring-check`, and a planted layout fault that LVS
catches.

![core layout](doc/core.png)

## Wiring and stability window

Magic extracts capacitance only, so the series inductance of the core's RF wiring is in
every bench as inductors at the core's eight RF ports (`spice/wiring.spice`, subcircuit
`core_wiring`). Each is `make wiring`'s estimate from the drawn core's GDS (below), the
equal-share inductance from the lumped element's terminal to the units, against the plan's
budget of 5 pH a net. The global parameter `wire_scale` (default 1) scales all of them, and
`signoff sim ... --at wire_scale=2` reaches it. The top level places the wiring between
its nodes (inp, bp, cp, outp) and the core's ports (cinp, cbp, ccp, coutp). wire_bp and
wire_cp lie between each Cneu node and the pair, in series with the lumped Lg and Ld, which
are 2.8 and 1.6 pH so that those paths stay 10 and 7 pH at `wire_scale` 1. wire_inp and
wire_outp lie in the neutralization branch, in series with Cneu. `core_wiring` also takes vbo and vbd to the core (cvbo, cvbd) through the
inductance of the bias cell's decoupling loops, wire_vbo and wire_vbd: 68 and 42 pH on the
drawn core, which put the loops' self-resonance with their 4.8 pF of MIM at 8.8 and 11.2 GHz. Each strap stands at the
port, in series with everything the core hangs on that node, which overstates it for the
DC path and is the conservative side for decoupling. The common-mode damping (xrcmo,
xrcmd) and the benches' probes stay on the top level's vbo and vbd.

`make wiring` (`scripts/wiring_estimate.py`) makes that estimate. It traces each RF net of
the GDS from its port label through the metal and via stack to every unit pin, resistor
head and MIM plate, and sums each chain in its table: wire_bp is bp's port to the base
resistor and qbp from the resistor to every base, for example. Each wire's inductance per
length is its loop with the gnd metal beneath it (Grover, Inductance Calculations: the
rectangular bar and parallel bars at their geometric mean distance), or, where no gnd
metal lies beneath, the wire's own inductance, which is pessimistic. `spice/wiring.spice`
takes each chain's equal-share inductance (every unit an equal share of the current), and
the script prints the path to the farthest unit as `lwire_max_ph`. Mutual coupling between
wires, a return in gnd metal on the wire's own layer and the kit npn13G2 cell's own metal
are left out. The script also solves each net's DC currents (a pair unit's collector at
1.25 mA, the other nets' totals from a table of the bias's branch currents rounded up) and
prints `em_ratio`, the worst current density over the limits in the kit's technology LEF,
layer definitions. The process specification's electromigration section could not be read
on this machine (its PDF text is font-encoded and no PDF reader is installed), and the LEF
names no temperature for its limits. The decoupling chains run from vbo's port to RDO's
head (only the resistor whose other head is on do), from RDO's far head to the CDO top
plates, and from the CDO bottom plates back to the gnd label (vbd the same through RDD and
CDD); the script prints each with its self-resonance (`f_self_vbo_ghz`, from the MIM area
at 1.5 fF/um2), and `lwire_max_ph` stays the RF chains' farthest path. The gnd step ends
at gnd's label, on the ground bus at the pair block's centre. Internal nets
without a port label (qbp, qbn, neutp, neutn, do, dd) need a text on layer 63/0 with the
net's name on the net's highest metal; `make wiring` stops at a net without one, naming
every net that lacks one. `make wiring-check`
compares its figures with `spice/wiring.spice` and fails while any differs by more than
0.05 pH.

The output stage holds K > 1 at fast only inside a window of base and collector
inductance. Below it the chain regenerates near 87 GHz through the interstage, and above
it the inductive base termination gives the collectors a negative resistance near 58 GHz.
450 ohm of rsil across the output stage's base ports (`xrbt`) damps that mode, and rsil's
+3100 ppm/K makes it about 300 ohm at fast and 650 ohm at slow, so it costs least where
the gain is lowest. With Cn1 and Cneu 0.75 and 1.25 fF under the half circuits' picks and
the output stage's base resistor at 7.7 ohm, the window holds the wiring's range on every
die.

`make window` (`python -m bayneut.embed --band 76e9 81e9 --q 15 --window`) shows it.
It runs the whole circuit in ngspice at fast and skew_under, on the nominal die and 20
dies at code 1000, cut at Lg, Ld and the wiring into an 18-port (`bayneut/window.py`).
Each port is driven in turn in an AC sweep from 1 to 200 GHz, and Python puts Lg, Ld and
the wiring back at any value. The run takes about 40 s on 8 cores.

| corner | stable wire_scale, every die | Lg network there | Ld network there | lumped Lg, wiring at 1x | lumped Ld, wiring at 1x | least K, 0.5x to 2x | worst S11, 0.5x to 2x |
|---|---|---|---|---|---|---|---|
| fast | 0 to 3.25 | 5.0 to 37.5 pH | 2.0 to 34.5 pH | 2.5 to 20 pH | 0 to 40 pH (the whole sweep) | 1.92 | -8.95 dB |
| skew_under | 0 to 4 (the whole sweep) | 5.0 to 45 pH | 2.0 to 42 pH | 0 to 32.5 pH | 0 to 40 pH (the whole sweep) | 5.58 | -10.02 dB |

The window at fast is 32.5 pH of wiring wide on each side, against the 15 pH that
`wire_scale` 0.5 to 2 spans (1.5 times the 10 pH estimate), and the 20 dies are inside
it. Its upper edge is the 58 GHz mode, at 3.5 on the nominal die. These figures are from
`make window` at code 1000 with the earlier drawing of the core and its plan's 5 pH a net,
and K is judged at 1.05, the plan's margin. On the redrawn core `make window` was run once,
on 2 cores beside the records, and stopped at its 15-minute limit for one ngspice run (fast,
die 14), so the window has not been measured on it. The sp rows below judge the redrawn
core directly.

The sp rows at `wire_scale` 0.5, 1 and 2 (`k_1_200_edges_mc`, `k_1_200_wire` and the
others in the table of results) judge the trimmed dies in the sp bench itself.

## Benches

| bench | what it measures | figures |
|---|---|---|
| sp | .sp from 1 to 200 GHz in 0.5 GHz steps, 50 ohm ports | s21_min_db, s11_max_db, ripple_db, s21_79_db in the band; k_min, b1_min from 1 to 200 GHz |
| dc | idle currents from a transient | pdc_mw (both supplies and IREF), iq_ma (VCCO), idrv_ma, icc_ma, v_iref, iq_dvdd_pct (trimmed I(VCCO) from 1.045 to 1.155 V), iq_vccdrop_pct (its change with VCC alone 30 mV low), sat_margin_mv (least Vds - Vdsat of the bias's mirrors, sources and sinks at codes 0000 and 1111), pass_margin_mv (the same for the loop's pass device MB), sw_drop_mv (largest on steering switch drop at 1111), iq_open_err_pct (D[3:0] open against code 0000) |
| compress | one 79 GHz transient holding the drive at levels 1 dB apart from the small-signal 2 dBm point, the first 45 ns and each step after it 30 ns, read over each level's last 40 cycles; a level read for a figure fails if its output moved over 0.002 dB in its last ns | gss_db, comp_db at 2 dBm out, vce_2dbm_v there; with `sweep=1` (`make compress`, seven levels from 2 dB below, 2 dB apart above 2 dB over, each step held 60 ns) also op1db_dbm and vce_peak_v at the first level past 1 dB |
| codestep | D[3:0] from 0111 to 1000 at 400 ns, then codes 0000, 0001, 0010, 0100 and 1111 each from its own operating point | overshoot (beyond the final current, as a share of the step), settle_ns (to within 10 % of the step), step_ma; bit0_lsb to bit3_lsb and carry_lsb in end-point LSB, lsb_pct, dnl_lsb (their worst deviation from 1, 2, 4, 8 and 1) |
| cmkick | a 20 ps, 200 uA kick into each stage's bases, in common mode and differentially | cm_decay, the worst late (2.0 to 2.5 ns after) over early peak-to-peak of the kicked stage's collectors |
| det | six 79 GHz drive levels | vdet_m10dbm_mv, vdet_0dbm_mv, vdet_2dbm_mv (VDET - VDREF at the output power named), vdref_mv |
| trim | `trimseq` trims one die through d_cosim against the whole circuit, then its current is measured at the run's supply | iq_err_pct (a magnitude), iq_pre_err_pct (at code 1000), iq_drift_pct, code, iq_ma, iq_pre_ma, settle_1000_ns, seq_errors |
| model | the trim on the transistors, then each stage and the bias fitted from their own runs, then the Verilog-A model and the transistors at the trimmed code | s21_model_db, s21_tr_db, s21_err_db at 79 GHz; trim_code |
| corebias (core.toml) | the core alone: IREF 100 uA, a fixed 20 uA trim sink, collectors at the supply | ipair_ma, iref_v |

Every whole-circuit deck first runs the product's trim at 27 C and 1.1 V and prints
trim_code, then measures at its own corner. The supplies come from `{vdd}` through
0.1 ohm, and every source sits at its full level from time 0. IREF comes from the
system's reference as the macro would see it, a 1:1 PMOS mirror of kit devices on VCC
(`spice/iref_source.spice`, 80u/2u a side) with 100 uA in its diode (`iref_scale` scales
it). D[3:0] are driven through 1 kohm (`rdrive`) with 100 ps edges; `vcc_drop` lowers VCC
alone below VCCO.

## Trim sequencer

`rtl/trimseq.sv` runs the trim's four-step search, MSB first from 0000, and drives
D[3:0]. A tester, or the system's controller, measures I(VCCO) and answers each step
through a four-phase handshake. trimseq puts the trial code on `d`, waits until
`cmp_valid` is low and raises `req`. The tester waits for the current to settle from the
largest step (0000 to 1000) and measures it, sets `cmp`, raises `cmp_valid` and holds both
until `req` falls, then drops `cmp_valid`. trimseq keeps the trial bit when `cmp` is 1 and
moves to the next bit. After the fourth answer `d` holds the code and `done` is 1.

| port | direction | function |
|---|---|---|
| clk | in | 50 MHz clock |
| rst_n | in | asynchronous reset, low active: d = 0000, req = 0, done = 0 |
| start | in | one clock cycle high, synchronous to clk, starts a search from 0000 while idle or done |
| cmp | in | 1 when I(VCCO) <= 18.24 mA at the trial code, asynchronous |
| cmp_valid | in | the tester's answer is on cmp, asynchronous |
| req | out | the trial code on d awaits an answer |
| d[3:0] | out | trial code during the search, then the result (d[3] is D3, the MSB) |
| done | out | the search has ended and d holds the code |

trimseq passes `cmp_valid` and `cmp` through two flops each, and takes a `cmp_valid`
only after its synchroniser has shown it low in a sample taken after the request rose.
An early answer, or one left high from the step before, has to fall and rise again. Your
tester must therefore keep `cmp` steady from at least one clock period before it raises
`cmp_valid` until `req` falls, so that both synchronisers agree, and must not raise
`cmp_valid` within two clock periods of the request. Both hold easily, since the settling
and the measurement take microseconds.

The clock is 50 MHz. Each step waits microseconds for the current to settle and be
measured, so the clock sets no figure of the trim, and 20 ns gives the synchronisers
nearly a whole period to resolve. Any system reference near that rate will do.

### Bench and reset test

`benches/logic/run.sh` builds and runs both with Icarus (`iverilog -g2012`), prints each
failure, and ends with `failures = N`, their sum. A build or run error ends it non-zero
with no count. The bench (`trimseq_tb.sv`) puts trimseq in front of a behavioural macro
whose I(VCCO) follows the DAC's law, rising with code from 0.8x to 1.2x of the die's
scale in 15 equal steps (1.013x at 1000), with a DNL of up to 0.1 LSB drawn for each die
and settling with a 25 ns time constant. Its dies put the current at each of the 16 codes
0.4 and 0.05 nominal LSB (0.48 mA) either side of 18.24 mA, and two more lie beyond the
DAC's reach at both ends. Each die is searched by four testers:

| tester | what it does |
|---|---|
| normal | answers 1.0 to 1.2 us after the request and withdraws within 40 ns |
| late | answers 5 to 40 us after the request and withdraws up to 3 us after req falls |
| early | pulses `cmp_valid` with the wrong compare 0 to 60 ns after the last answer is withdrawn, only while `req` is low, so that many requests rise under the pulse |
| stale | leaves `cmp_valid` high for up to 5 us after req falls, with the compare of the next code inverted, also across the next start |

Every result is checked against the best code found by trying all 16 (the largest code
whose current is at most 18.24 mA, else 0). The bench also checks each trial code, that
`d` holds still while `req` is high, that `req` falls only after the tester's own answer,
that every code was a result at least once and that some early pulses straddled a
request. The reset test (`trimseq_reset_tb.sv`) powers up with every input unknown and
the clock stopped, runs searches with `cmp` unknown whenever `cmp_valid` is low, and
resets during an answer and once done. It fails on any unknown output after the first
reset and on any output other than 0000, 0, 0 under reset. Both run the RTL, with no
gate delays.

### Flow

`scripts/flow.sh` runs the kit's stock OpenROAD-flow-scripts from `$FLOW_HOME` on
platform ihp-sg13g2, with `flow/config.mk` and `flow/constraint.sdc`. Yosys reads the RTL
through read_slang. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with a hold margin of 0.1 ns. The script then times the routed,
extracted block at each corner in its own OpenROAD session with `flow/report.tcl`, with
5 % early and late derates on cells and nets and 0.2 ns clock uncertainty. Inputs and
outputs are budgeted 20 % of the period. Everything it writes goes to `build/flow`.

It prints `setup_slack_ns` and `hold_slack_ns`, each the worst of the two corners, and
`violations`, the sum of the detailed router's violations, KLayout's minimal deck and the
antenna check. The deck's density rules are left out of that count, because they hold
over a whole chip (global densities and 800 um windows) and are met by the chip's fill,
not by a block of 0.0135 mm2. The script prints their count too.

| figure | value |
|---|---|
| setup slack (routed, OpenRCX extraction) | 13.97 ns at slow, 15.05 ns at fast |
| hold slack (routed, OpenRCX extraction) | 0.52 ns at slow, 0.0995 ns at fast |
| routing, DRC and antenna violations | 0, 0 and 0 |
| density rules (not counted) | 15, every one a density rule, on Activ, GatPoly and each metal |
| cells | 21 flops and 119 other cells (46 from timing repair), 2,350 um2 |
| block | 116 by 116 um, 37 % of the core area used |
| run time | 93 to 146 s on 2 cores, four runs on a shared machine |

### Fault

`tests/faults/trimseq_early_arm.patch` (fault-logic-early-arm) arms the answer without
waiting out the synchroniser's two cycles, so an early pulse that rose in the clock cycle
before a request is taken as its answer. The logic bench reports 180 failures with it.

## Model

`model/bayneut.va` is a behavioural model of the macro for runs that are too long on
transistors. Each stage is a differential two-port whose Y-parameters are a conductance
plus a capacitance, fitted at 79 GHz, with the forward transfer acting on
vlim tanh(v / vlim). The output stage is split into its pair, between the core's base and
collector ports, and a bridge between its Cneu ports, which holds the crossed Cneu
branches and the detector's tap. The bias gives I(VCCO) against code, temperature and
supply. The baluns, tuning capacitors, Lg, Ld, the base damping, the core's wiring and
the centre-tap resistors are the SPICE ones: the
bench copies the `bayneut` subcircuit of `spice/bayneut.spice` and replaces only the
driver, core, detector and DAC, so its wrapper `bayneut_model` has the same ports and
parameters as `bayneut`.

| module | ports | parameters |
|---|---|---|
| bayneut_stage | bp bn cp cn gnd | g11 c11 g12 c12 g21 c21 g22 c22, vlim, idc (quiescent current) |
| bayneut_bridge | ip in op on | g11 c11 g12 c12 g21 c21 g22 c22 |
| bayneut_bias | d3 d2 d1 d0 iref vcc cp cn vbo vbd gnd | i0 i1 i2 i4 i8, tc1 tc2 about tnom, kv1 kv2 about vnom, vbo_dc vbd_dc, viref |

The model bench (`python -m bayneut.model`, run by signoff once a corner) works at the
run's corner. It trims the die at 27 C and 1.1 V on the transistors with the product's
search (`bayneut.trim`) and then runs these, all at the trimmed code:

1. the driver alone as a four-port and the core with the detector as an eight-port, for
   their differential Y at 79 GHz;
2. each stage driven at four levels at 79 GHz into 50 ohm a side, for vlim;
3. the top level without its driver and detector at codes 0, 1, 2, 4, 8 and 15, and at
   code 8 at -40 and 125 C and at 1.045 and 1.155 V, for the bias;
4. the model and the whole transistor circuit from 77 to 81 GHz.

The fitted parameters, the stages' compression, the bias points against the model and
S21 of both across the band are written to `model_report.txt` in the run's folder.
One corner takes about 40 s on one thread.

| corner | trim code | model S21 | transistors S21 | error at 79 GHz | largest error, 77 to 81 GHz |
|---|---|---|---|---|---|
| tt | 7 | 20.02 dB | 20.26 dB | 0.24 dB | 0.93 dB |
| slow | 9 | 10.86 dB | 10.98 dB | 0.12 dB | 0.96 dB |
| fast | 6 | 30.76 dB | 31.25 dB | 0.49 dB | 1.14 dB |
| slow_cold | 9 | 19.17 dB | 19.40 dB | 0.23 dB | 0.88 dB |
| skew_under | 8 | 18.78 dB | 19.01 dB | 0.23 dB | 0.83 dB |

These come from the model bench in `make corners` (`doc/records/corners.rst`, and the
largest error across the band from each run's `model_report.txt`), on the nominal die with
the extracted core.

Each stage is fitted at 79 GHz, so the error there is what the split of the output stage
into pair and bridge and the common mode leave out (at tt the coupling between the pair
and the bridge that the split drops is 0.7 % of the pair's y21). Away from 79 GHz a
constant conductance and capacitance can't follow the stages' phase. At tt the
transistors' S21 falls 1.4 dB from 77 to 81 GHz and the model's only 0.1 dB, so the model
reads 0.93 dB low at 77 GHz and 0.39 dB high at 81 GHz. The model does not drive VDET and
VDREF, which are held by 1 Mohm, and its IREF pin is a resistor.

`make yield` fits the model's bias at tt, slow, fast and skew_under on the nominal die,
tabulates the compiled model's I(VCCO) against code at 1.1, 1.045 and 1.155 V, and
draws 200 dies a corner from `doc/records/mc.rst` (numpy seed fixed). Each die's current
at code 1000 follows a normal spread with the mean and sigma of iq_pre_err_pct at the
corner, each bit's current is off by a normal error with the sigma of that bit's weight
on 20 dies at tt (codestep), and its current moves with supply by the model's slope plus
a normal error with the sigma of iq_dvdd_pct on 20 dies at slow_cold (dc). Each die is
trimmed by `bayneut.trim.search`. At tt and fast every die ends within 4 % at both supply
ends (worst 2.79 % at fast). At slow and skew_under 99.0 % do at 1.045 V and 99.5 % at
1.155 V (worst 8.97 % and 11.11 %): the current at code 1000 now spreads with a sigma of
6.9 to 7.8 % (it was 5.1 to 5.7 % with the ideal IREF source), and the dies that miss sit
at code 1111, below the DAC's reach of -16.5 % (`doc/records/yield.rst`). The 20
transistor dies of iq_trimmed end within 2.44 % in `make mc` (die 8 at fast stopped there, and ended within 2.15 % once the co-simulated run could ramp its rails).

The planted fault `fault-model-differential-current` takes each pair's differential
current as Ip - In in the fits, which doubles every admittance handed to the model. It
moves the model's S21 at 79 GHz by 4.4 to 6.5 dB over the five corners, so the row fails.
The planted fault `fault-model-output-capacitance` is a slip in the Verilog-A itself: the
stages leave out the capacitive part of their output admittance (c22). On a patched copy
the model's S21 at 79 GHz falls 6.4 to 12.2 dB away from the transistors' over the five
corners.

The planted fault `fault-dac-msb-half` is a slip in a circuit that the model follows: the
DAC's MSB sink is drawn with 4 units in place of 8 (`tests/faults/dac_msb_half.patch`). On
a patched copy at tt the model bench's bias fit takes the MSB's current i8 from 4.145 to
2.071 mA, while i0 to i4 move by at most 0.002 mA. The search over the fitted currents
then ends at 1011 with 17.85 mA, the current the correct DAC gives at 0111, so the trim
alone hides the slip. The row dac_steps catches it on the nominal die at every corner
(dnl_lsb 5.09 LSB, `make check`).

## Trim bench

The trim bench (`python -m bayneut.trim`, run by signoff once a corner, die and supply)
runs the product's sequencer against the transistors. It compiles `rtl/trimseq.sv` and the
bench tester `benches/trim_tester.v` with Icarus into the run's folder, and one ngspice
deck loads them through d_cosim beside the whole circuit at 27 C and 1.1 V with RF idle.
`trimseq` drives D[3:0] through a dac_bridge at the rail's level and 1 kohm with 100 ps
edges. A behavioural source compares I(VCCO) with 18.24 mA, and an adc_bridge hands the
result to the tester, which answers the four-phase handshake after its wait. Every bridge
and the co-simulation's outputs have a 1 ps delay.

| item | value |
|---|---|
| clock | 50 MHz, made in the Verilog top `trim_cosim` |
| reset | released at 10 ns |
| start | one clock wide, from 210 ns, once code 0000 has settled from power-up |
| tester's wait | 240 ns from each request to its sample of the compare, about 260 ns from the code's edge |
| compare to valid | one clock |
| done | at 1630 ns |

The tester's wait covers the 0000 to 1000 step, the largest of the search, with a margin
of about 2.4 over its worst settling to 0.25 % (107.6 ns over 20 dies at tt, slow, fast and
skew_under, `make check`). The bias loop's filter makes the step slower than the bias with
an ideal IREF source had, so the wait grew from 160 ns. The search ends 400 ns before the
trimmed current is averaged, so that its last code change has settled within 0.02 %.
After the search the same transient averages the trimmed current at 1.1 V
and, for a run at 27 C, steps both rails to the run's supply and averages it there. This
transient takes steps of up to 2 ns. d_cosim runs its Verilog once a process, so a second
ngspice run with the code on static sources measures the points at -40 and 125 C (and at
the run's own temperature, if that is not 27 C), as the former Python search did. Both
decks draw the same mismatch, and the second measures 27 C and 1.1 V again as a check.
Now and then d_cosim's Icarus thread deadlocks (4 runs of 164 in a first version that ran
a second transient in the co-simulated process, one of them as it started), and ngspice
itself now and then crashes (a bus error or a failed heap check, twice in about 450 runs).
The bench therefore starts a run again, up to three times in all, once it has used no CPU
for 20 s or when ngspice is killed by a signal or logs such a crash, and keeps the crashed
run's log beside it. The model bench does the same for its own runs. A deck's own errors
are never retried. Every source starts at its level, so each transient starts from an
operating point at full supply. Where the static deck's run fails (on die 6 at tt the
operating point at 125 C after the other points does), each point is measured again in a
run of its own, and with its sources ramped from 0 over a 1 us transient if that fails too.

d_cosim's Icarus shim prints `Error: time reversal (a->b) in Icarus Shim VPI!` and goes on
when ngspice rejects a time step after the Verilog side has run to its end, which leaves
the logic ahead of the analog time by a - b. The bench counts these lines and voids the run
only if the lead exceeds one co-simulated step (2 ns); `trim_report.txt` gives the count and
the longest lead. In `make check`, 72 of 249 runs held one or two, with leads up to 1.2 ns.

The bench checks itself and exits 1, after printing its figures, when any check fails:

- each compare that the tester gave equals (I(VCCO) <= 18.24 mA) at its sample,
- `search()` in `bayneut/trim.py`, replayed over the step currents, tries the codes that the
  pins held and ends on the code that they hold at the end,
- each step settles within half of its time from edge to answer,
- the two decks agree at 27 C and 1.1 V within 0.02 %.

`trim_report.txt` in the run's folder lists each step's code, current, compare and
settling, and every point's currents. `tests/faults/d_reversed.patch` reverses D[3:0]
between `trimseq` and the pins, as a wrapper that reorders ports would. On the nominal die
at tt the pins then end at 0111 where `search()` gives 1110. The bench prints the number
of codes on the pins that differ from the replayed search as `seq_errors` (4 there), and
the project's own row trim_sequence holds it at 0 at every trim corner, supply end and
die. The planted fault fault-d-reversed is aimed at trim_sequence_nominal, the same row on
the nominal die alone, whose eight runs a fault can rerun in CI's time. Over the whole row under the
patch, 88 of 160 runs also end more than 4 % off.

## Documents

`doc/design_review.rst` holds the review findings with the test or run that covers each,
and `doc/failures.rst` the design failures met so far.
