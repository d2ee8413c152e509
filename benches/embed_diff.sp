* Both sides of a pair with the picked network, as a four-port

* pass the sweep to the control section
.csparam sp_n={sp_n}
.csparam sp_f1={sp_f1}
.csparam sp_f2={sp_f2}

* Feed each side's base and collector straight from the bias tees (1 H, 1 nF), as the half
* deck does, so that Lg and Ld carry no DC current and both sides sit at its Vbe and Vce = vdd.
vbias vb 0 {vbe0}
vcolp vcp 0 {vdd}
vcoln vcn 0 {vdd}
lbtp vb bp 1
lbtn vb bn 1
lctp vcp cp 1
lctn vcn cn 1

* place both sides
xsidep cp bp side
xsiden cn bn side

* add series Lg and Ld
xlgp gp bp lg
xlgn gn bn lg
xldp cp dp ld
xldn cn dn ld

* cross Cneu and its series resistor, top plate on the Lg outer node as in outstage
xcneup gp np cap_cmim w={wneu} l={wneu} m=1
xcneun gn nn cap_cmim w={wneu} l={wneu} m=1
rneup np dn {rneu_s}
rneun nn dp {rneu_s}

* add ports 1 = Lg outer p, 2 = Ld outer p, 3 = Lg outer n, 4 = Ld outer n
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50
cbt1 p1 gp 1n
cbt2 p2 dp 1n
cbt3 p3 gn 1n
cbt4 p4 dn 1n

.control
set num_threads=1

* report the bias and the capacitor's model values
op
let icp = -i(vcolp) * 1000
let icn = -i(vcoln) * 1000
let cneu = @c.xcneup.c1[capacitance] * 1e15
let rneu = @r.xcneup.r1[resistance]
echo "diff_ic_p_ma = $&icp"
echo "diff_ic_n_ma = $&icn"
echo "diff_cneu_ff = $&cneu"
echo "diff_rneu_ohm = $&rneu"

* sweep the band and write all sixteen S vectors
sp lin $&sp_n $&sp_f1 $&sp_f2
set wr_singlescale
set wr_vecnames
wrdata diff_s.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
