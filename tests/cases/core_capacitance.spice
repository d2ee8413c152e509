* Capacitors on the core's RF nets, in the extraction's naming, for the wiring estimate's tests
Cw0 inp gnd 1e-15
Cw1 inn gnd 1e-15
Cw2 bp gnd 2e-15
Cw3 bn gnd 2e-15
Cw4 cp gnd 40e-15
Cw5 cn gnd 40e-15
Cw6 cp cn 5e-15
Cw7 outp gnd 1.5e-15
Cw8 outn gnd 1.5e-15
Cw9 xout_qbp gnd 40e-15
Cw10 xout_qbn gnd 40e-15
Cw11 xout_neutp gnd 12e-15
Cw12 xout_neutn gnd 12e-15
