* core: the drawn core of bayneut, the output stage and the bias (architecture, Ports).
* Hand-written SPICE above the xschem leaf cells outstage and bias.
*   inp inn   Lg outer nodes (interstage balun secondary ends; Cneu's input taps)
*   bp bn     output pair's bases (Lg's inner ends)
*   cp cn     output pair's collectors (Ld's inner ends)
*   outp outn Ld outer nodes (output balun primary ends; Cneu's output taps)
*   iref      100 uA bias reference in;  itrim: the trim DAC's summing node
*   vbo vbd   base bias of the output pair (interstage secondary centre tap) and of the driver
*             (input balun secondary centre tap)
.subckt core inp inn bp bn cp cn outp outn iref itrim vbo vbd vcc gnd
xout  inp inn bp bn cp cn outp outn gnd outstage
xbias iref itrim vbo vbd vcc gnd bias
.ends core
