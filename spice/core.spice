* bayneut drawn core: output stage and bias
.subckt core inp inn bp bn cp cn outp outn iref itrim vbo vbd vcc gnd
xout  inp inn bp bn cp cn outp outn gnd outstage
xbias iref itrim vbo vbd vcc gnd bias
.ends core
