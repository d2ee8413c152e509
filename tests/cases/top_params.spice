* top level with continued parameters
.subckt other a b lg=1p
.ends other
.subckt bayneut rfin rfout gnd
+ lpi=31p lsi=79.7p
+ LG=12p ld=8.5p
xr rfin rfout gnd other
.ends bayneut
