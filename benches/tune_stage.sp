* one stage as a four-port at its bias
vsupcc vccs 0 dc {vdd}
rfeedcc vccs vcc 0.1
iiref irefd 0 dc 100u
xsrc iref irefd vcc iref_source
vd3 d3 0 {dbit0*vdd}
vd2 d2 0 {dbit1*vdd}
vd1 d1 0 {dbit2*vdd}
vd0 d0 0 {dbit3*vdd}
xdac d3 d2 d1 d0 ng itrim vcc 0 trimdac

* ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50
cb1 p1 ip 1n
cb2 p2 in 1n
cb3 p3 op 1n
cb4 p4 on 1n
.options reltol=1e-4 method=gear
.control
set num_threads=1
op
let ic = i(lcp) * 1000
echo "stage_ic_ma = $&ic"
sp lin 399 1e9 200e9
set wr_singlescale
set wr_vecnames
wrdata stage_s.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
