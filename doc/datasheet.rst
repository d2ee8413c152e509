bayneut datasheet
=================

bayneut is a hard macro for the transmitter of a 77 GHz automotive radar on IHP SG13G2.
It is a two-stage differential npn13G2 amplifier that drives 50 ohm single-ended from 76
to 81 GHz with at least 10 dB of gain at every corner. The output stage uses complex
neutralization: a crossed Cneu with series base and collector inductances Lg and Ld of
finite Q, so that the stage's gain nears Gmax while K stays above 1 (Complex Device
Neutralization thesis, sections 2.1.4 to 2.2.2). The driver uses plain crossed MIM
neutralization. The output stage's bias is trimmed once at 27 C by a 4-bit code, and a
detector gives a DC voltage that follows the output power.

.. code-block:: text

    RFIN 50R  input balun  driver          interstage balun   output stage              output balun  RFOUT 50R
    -------- )||( ------- Q1a/Q1b + Cn1 -- )||( -- Lg -- Q2a/Q2b + Cneu -- Ld ------- )||( --------
                                                                                          +-- detector: VDET, VDREF
    IREF 100 uA --> bias (HBT reference, rppd ballast) --> VBO, VBD
    D[3:0] -------> trim DAC (binary-weighted sinks) --> output-stage current

The drawn core holds the output pair, Cneu and the bias. The baluns, Lg and Ld are lumped
models with a Q of 15 outside it, and you draw them with the rest of the transmitter.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - function
   * - RFIN
     - RF input
     - 50 ohm single-ended, AC-coupled through the input balun
   * - RFOUT
     - RF output
     - 50 ohm single-ended, through the output balun
   * - VCC
     - supply
     - driver (interstage centre tap), bias, trim DAC and detector
   * - VCCO
     - supply
     - output stage alone (output balun centre tap); the trim measures its current
   * - GND
     - ground
     - common ground
   * - IREF
     - bias input
     - 100 uA from the system's bias generator; the pin sits near 0.86 V
   * - D3 to D0
     - static CMOS inputs
     - trim code, D3 the MSB; the output-stage current rises with code
   * - VDET, VDREF
     - DC outputs
     - detector output and its reference; read VDET - VDREF into at least 100 kohm

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - VCC and VCCO
     - 1.045 to 1.155 V, from one 1.1 V rail
   * - temperature
     - -40 to 125 C
   * - IREF
     - 100 uA, pin voltage 0.2 to 2.0 V
   * - D[3:0]
     - 0 or the supply, static after trim
   * - band
     - 76 to 81 GHz
   * - trim
     - once, at 27 C and 1.1 V with RF idle

Feed VCC and VCCO from the same rail through separate paths, so that the tester can
measure I(VCCO) alone.

Performance
-----------

Every figure below is of the whole macro with the drawn core's extraction (the driver,
detector and trim DAC on their schematics with estimated wire loads), each die at the code
that its own trim gives at 27 C and 1.1 V. The corner figures come from ``make corners``,
the 20-die figures from ``make mc`` (signoff's fixed-seed mismatch samples 1 to 20), the
logic figures from ``make check``, and all of them are limits of the specification unless
marked as printed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 24 12

   * - figure
     - limit
     - tt
     - worst (where)
     - margin
   * - S21, 76 to 81 GHz
     - at least 10 dB
     - 24.08 dB
     - 13.97 dB (slow)
     - 3.97 dB
   * - S21, 76 to 81 GHz, 20 dies at tt
     - at least 10 dB
     - 24.08 dB
     - 23.47 dB (die 5)
     - 13.47 dB
   * - Rollett K, 1 to 200 GHz
     - above 1
     - 26.4
     - 1.42 (fast)
     - 0.42
   * - Rollett K at tt, -40 and 125 C
     - above 1
     - 26.4
     - 14.9 (-40 C)
     - 13.9
   * - B1, 1 to 200 GHz
     - above 0
     - 0.052
     - 0.052 (every corner)
     - 0.052
   * - S11, 76 to 81 GHz
     - at most -7 dB
     - -13.83 dB
     - -10.77 dB (slow_cold)
     - 3.77 dB
   * - gain compression at 79 GHz and 2 dBm out
     - under 1 dB at tt
     - 0.32 dB
     - 0.96 dB at slow (printed)
     - 0.68 dB at tt
   * - I(VCCO) after trim, 4 corners, 1.045 and 1.155 V, 20 dies
     - within 4 % of 18 mA
     - 1.95 %
     - 2.47 % (fast, 1.155 V, die 6)
     - 1.53 %
   * - DC power
     - at most 62 mW at tt
     - 37.97 mW
     - 40.02 mW at fast (printed)
     - 24.0 mW at tt
   * - overshoot after code 0111 to 1000
     - at most 0.3 of the step
     - 0.028
     - 0.126 (fast)
     - 0.174
   * - common-mode kick decay
     - at most 0.1
     - 2.4e-10
     - 5.2e-5 (slow)
     - 0.1
   * - model S21 against the transistors at 79 GHz
     - within 1 dB
     - 0.005 dB
     - 0.017 dB (slow)
     - 0.98 dB
   * - trimseq bench and reset test
     - no failure
     - 0
     - 0
     - met
   * - trimseq setup slack, routed, slow and fast, 5 % derate
     - at least 0 ns
     -
     - 13.97 ns (slow)
     - 13.97 ns
   * - trimseq hold slack, routed, slow and fast, 5 % derate
     - at least 0 ns
     -
     - 0.0995 ns (fast)
     - 0.0995 ns
   * - trimseq routing and DRC violations
     - none
     -
     - 0
     - met
   * - S21 stretch, 76 to 81 GHz
     - at least 13 dB at tt
     - 24.08 dB
     -
     - 11.08 dB
   * - gain ripple stretch, 76 to 81 GHz
     - at most 2 dB
     - 0.65 dB
     - 2.99 dB (fast)
     - missed by 0.99 dB

Printed figures: S21 at 79 GHz is 24.5 dB at tt. The output stage draws 18.21 mA and the
driver 11.46 mA at tt, and the trimmed current moves 0.94 % from 1.045 to 1.155 V. Before
trim, the current at code 1000 spans -7.9 % to +14.1 % of 18 mA over tt, slow, fast and
skew_under and 20 dies, inside the DAC's reach of -17 % to +23 %. The nominal die's trimmed
current drifts by 0.67 % from 27 C to either end of the temperature range at tt (2.1 % at
slow). The IREF pin sits at 0.864 V at tt.

The gain ripple at fast misses its stretch limit, because the chain's gain peaks at 37 dB
near 84 GHz there, above the band.

The corners are the process, resistor, capacitor and HBT model sections of the kit with
their own supply and temperature.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - res, cap, hbt
     - supply
     - temperature
   * - tt
     - tt
     - typ, typ, typ
     - 1.1 V
     - 27 C
   * - slow
     - ss
     - wcs, wcs, wcs
     - 1.045 V
     - 125 C
   * - fast
     - ff
     - bcs, wcs, bcs
     - 1.155 V
     - -40 C
   * - slow_cold
     - ss
     - wcs, wcs, wcs
     - 1.045 V
     - -40 C
   * - skew_under
     - tt
     - typ, bcs, wcs
     - 1.155 V
     - -40 C

.. figure:: sp.png

   S21, S11 and Rollett K of the nominal die at its trimmed code at each corner, with the
   drawn core's extraction (``make corners``). The band is shaded, and the dashed lines
   are the limits.

.. figure:: compress.png

   Output power and gain against input power at 79 GHz, with the drawn core's extraction.
   The slow and fast sweeps run to 1 dB compression (``make compress``). The other corners
   stop once 2 dBm out is passed (``make corners``).

Trim
----

The trim sets the output stage's quiescent current, I(VCCO), to 18 mA within 4 % at every
process corner and supply end. Run it once at 27 C and 1.1 V with RF idle, and keep the
code in the system's non-volatile memory.

The search is binary, four steps, MSB first from 0000. Each step sets the next bit, waits
for the current to settle and reads a compare bit, which is 1 when I(VCCO) <= 18.24 mA
(18 mA plus half a nominal LSB). The bit stays set when the compare is 1. Because the
current rises with code, the result is the largest code whose current is at most 18.24 mA.
A nominal LSB is 0.48 mA (2.67 % of 18 mA), and the DAC spans 0.79x to 1.18x of the
current at code 1000, so the search reaches a die whose current at code 1000 lies from
-17 % to +23 % of 18 mA.

.. list-table::
   :header-rows: 1

   * - timing
     - value
   * - settling of the largest step (0000 to 1000) to 0.25 %
     - 66.8 to 72.8 ns over 20 dies at tt, slow, fast and skew_under
   * - wait before each compare in the whole-circuit trim bench
     - 160 ns from the request, about 180 ns from the code's edge
   * - search in the whole-circuit trim bench
     - 1.1 us from start to done at 50 MHz
   * - compare threshold
     - 18.24 mA, to be measured to 0.25 %

The settling figures come from the trim bench (``settle_1000_ns``), which runs the
product's sequencer against the transistors with the extracted core. Wait at least the
settling of the 0000 to 1000 step before you take each compare, and add your
instrument's own measurement time.

The sequencer ``rtl/trimseq.sv`` runs the search and drives D[3:0]. Your tester, or the
system's controller, measures I(VCCO) and answers each step through a four-phase handshake.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - 50 MHz clock
   * - rst_n
     - in
     - asynchronous reset, low active: d = 0000, req = 0, done = 0
   * - start
     - in
     - one clock cycle high starts a search from 0000 while idle or done
   * - cmp
     - in
     - 1 when I(VCCO) <= 18.24 mA at the trial code
   * - cmp_valid
     - in
     - the tester's answer is on cmp
   * - req
     - out
     - the trial code on d awaits an answer
   * - d[3:0]
     - out
     - trial code, then the result (d[3] drives D3)
   * - done
     - out
     - the search has ended and d holds the code

For each step trimseq puts the trial code on d, waits until cmp_valid is low and raises
req. Your tester then waits for the settling given above, measures I(VCCO) to 0.25 %, sets
cmp and raises cmp_valid. Keep cmp steady from one clock period before cmp_valid rises
until req falls, and drop cmp_valid once req has fallen. trimseq synchronises both inputs
and takes cmp_valid only after it has seen it low following its own request, so an early
answer or one left high from the step before is ignored until it falls and rises again.
Do not raise cmp_valid within two clock periods of the request.

Detector
--------

VDET - VDREF rises with the output power at 79 GHz. Read it into at least 100 kohm.

.. list-table::
   :header-rows: 1

   * - corner
     - -10 dBm out
     - 0 dBm out
     - 2 dBm out
     - VDREF
   * - tt
     - 13.8 mV
     - 79.0 mV
     - 109.3 mV
     - 98.9 mV
   * - slow
     - 9.9 mV
     - 65.3 mV
     - 91.6 mV
     - 110.9 mV
   * - fast
     - 19.4 mV
     - 98.1 mV
     - 133.0 mV
     - 95.5 mV
   * - slow_cold
     - 15.4 mV
     - 82.5 mV
     - 112.6 mV
     - 64.3 mV
   * - skew_under
     - 14.7 mV
     - 78.7 mV
     - 107.2 mV
     - 92.5 mV

The table gives VDET - VDREF at each output power on the nominal die (det bench in
``make corners``). The spread over the corners is about +-25 % at 0 dBm, so calibrate the
detector in the system if you need its reading as an absolute power.

.. figure:: det.png

   VDET - VDREF against output power at 79 GHz at each corner, nominal die, drawn core's
   extraction (``make corners``).

Model
-----

``model/bayneut.va`` is a behavioural model of the macro for system runs that are too long
on transistors. Compile it with OpenVAF (``make model``) and load the OSDI file in
ngspice. Its wrapper ``bayneut_model`` has the same ports and parameters as ``bayneut``.
Each stage is a differential two-port whose Y-parameters are a conductance plus a
capacitance fitted at 79 GHz, with the forward transfer compressed by a tanh. The baluns,
tuning capacitors, Lg and Ld are the SPICE ones, and the bias gives I(VCCO) against code,
temperature and supply. The model bench fits it afresh at each corner on the die's trimmed
code.

.. list-table::
   :header-rows: 1

   * - corner
     - trim code
     - model S21
     - transistors S21
     - error at 79 GHz
     - largest error, 77 to 81 GHz
   * - tt
     - 8
     - 24.51 dB
     - 24.50 dB
     - 0.005 dB
     - 0.72 dB
   * - slow
     - 9
     - 14.50 dB
     - 14.49 dB
     - 0.017 dB
     - 0.83 dB
   * - fast
     - 7
     - 35.50 dB
     - 35.51 dB
     - 0.010 dB
     - 0.76 dB
   * - slow_cold
     - 9
     - 24.07 dB
     - 24.06 dB
     - 0.008 dB
     - 0.70 dB
   * - skew_under
     - 8
     - 23.12 dB
     - 23.11 dB
     - 0.007 dB
     - 0.66 dB

The figures come from the model bench in ``make corners`` (nominal die, extracted core on
the transistor side).

The fit is exact at 79 GHz only. Across 77 to 81 GHz the model's S21 rises about 1.5 dB
more than the transistors', so use it at the band's centre, not for ripple. It models
differential signals only, and VDET and VDREF are plain resistive loads in it.

.. figure:: iq_code.png

   I(VCCO) against code at 27 C and 1.1 V on the nominal die at each corner: dots are the
   transistor circuit with the extracted core, lines the model's bias fit (model bench in
   ``make corners``).

The 200-die trim-yield record (``make yield``) trims 200 model dies at each trim corner,
with the spread of the current at code 1000 taken from the 20 transistor dies of
``make mc``. Every one of the 200 dies ends within 4 % of 18 mA at both supply ends at each of tt, slow, fast and skew_under. The worst is 2.47 % at fast.

Layout
------

.. figure:: core.png

   The drawn core: 16 output-pair units and 4 reference units of the kit's npn13G2 cell in
   four rows of five, common-centroid, with Cneu beyond the array (``make core-png``).

The core is 196 by 251 um (49,320 um2). The kit's DRC deck finds no error in it and LVS
matches its schematic (``signoff run signoff/core.toml``).

Open items
----------

Every binding limit of the specification is met. These items are open or limited, and
``signoff/pending`` lists whatever is not yet met:

- The gain ripple at fast is 2.99 dB against the stretch limit of 2 dB (2.84 and 3.12 dB
  with the passives at Q = 13.5 and 16.5). The chain peaks at 37 dB near 84 GHz there.
- At fast the peak collector-emitter voltage reaches 1.6 V, the model card's vce_max, near
  4 dBm out, and 1.84 V at P1dB (6.2 dBm). Keep the output below 4 dBm at fast-process,
  high-supply conditions.
- At slow the output reaches 1 dB compression at 2.1 dBm (0.96 dB at 2 dBm out). The
  specification binds compression at tt only, where it is 0.32 dB at 2 dBm out.
- The trim sequencer's violation count leaves out the kit's chip-level density rules, which
  the chip's fill meets. KLayout's deck reports 15 density violations on the block alone.
- The model is fitted at 79 GHz and is for the band's centre, as described above.
