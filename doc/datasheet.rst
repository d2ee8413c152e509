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

FIGURES_TABLE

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

TRIM_TIMING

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

DETECTOR_TABLE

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

MODEL_TABLE

The fit is exact at 79 GHz only. Across 77 to 81 GHz the model's S21 rises about 1.5 dB
more than the transistors', so use it at the band's centre, not for ripple. It models
differential signals only, and VDET and VDREF are plain resistive loads in it.

.. figure:: iq_code.png

   I(VCCO) against code at 27 C and 1.1 V on the nominal die at each corner: dots are the
   transistor circuit with the extracted core, lines the model's bias fit (model bench in
   ``make corners``).

The 200-die trim-yield record (``make yield``) trims 200 model dies at each trim corner,
with the spread of the current at code 1000 taken from the 20 transistor dies of
``make mc``. YIELD_SENTENCE

Layout
------

.. figure:: core.png

   The drawn core: 16 output-pair units and 4 reference units of the kit's npn13G2 cell in
   four rows of five, common-centroid, with Cneu beyond the array (``make core-png``).

The core is 196 by 251 um (49,320 um2). The kit's DRC deck finds no error in it and LVS
matches its schematic (``signoff run signoff/core.toml``).

Open items
----------

PENDING
