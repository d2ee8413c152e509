* IREF source: the system's bias generator as the macro sees it, a 1:1 PMOS mirror on VCC
* The benches push 100 uA (IREF 20 % high: 120 uA) into the diode MPI from an ideal source;
* MPO hands the copy to the IREF pin. Each side is 80u/2u in 8 fingers: L = 2u for an output
* resistance that a real generator would have, and W/L 40 for Vdsat near 0.2 V at 120 uA at
* ss and -40 C, so that the copy leaves saturation below 0.3 V across it.
.subckt iref_source out in vcc
xmpi in  in vcc vcc sg13_lv_pmos w=80u l=2u ng=8 m=1
xmpo out in vcc vcc sg13_lv_pmos w=80u l=2u ng=8 m=1
.ends iref_source
