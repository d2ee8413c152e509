* top level with Lg and Ld
.subckt bayneut rfin rfout gnd
+ lpi=31p LG=7.5p ld=3p
xlgp  rfin bp ind_q15 L={lg} RDC=0.2
xlgn  rfin bn ind_q15 L={lg} RDC=0.2
xldp  cp rfout ind_q15 L={ld} RDC=0.2
xldn  cn rfout ind_q15 L={ld} RDC=0.2
.ends bayneut
