* core RF wiring
* Series inductance of each net of the drawn core between the top level's node and the
* core's port. The RF values are the plan's budget of 5 pH a net, not yet an estimate from
* the drawn geometry: today's core has no 63/0 marks on its internal nets, so make wiring
* stops before it writes. wire_vbo and wire_vbd are the bias cell's decoupling loops (vbo
* through RDO to the CDO top plates and from their bottom plates to the gnd port, vbd the
* same through RDD and CDD), the equal-share figures of scripts/wiring_estimate.py on a copy
* of today's core with do and dd marked by hand. The decoupling strap's inductance stands at
* the port, in series with everything the core hangs on that node, which overstates it for
* the DC path and is the conservative side for decoupling. The next drawing's make wiring
* replaces every value, and make wiring-check fails while this file differs from it. The
* inductors are lossless, which leaves out the little damping that the wiring's resistance
* adds. wire_scale scales every one of them (signoff's --at wire_scale=0.5, for example),
* because an estimate from the drawing leaves out mutual coupling and the return path.
.param wire_scale=1
.param wire_inp=5p wire_inn=5p wire_bp=5p wire_bn=5p wire_cp=5p wire_cn=5p wire_outp=5p wire_outn=5p wire_vbo=419.88p wire_vbd=583.02p

* Each side runs from the top level's node (inp) to the core's port (cinp).
.subckt core_wiring inp inn bp bn cp cn outp outn vbo vbd cinp cinn cbp cbn ccp ccn coutp coutn cvbo cvbd
lwinp  inp  cinp  {wire_scale*wire_inp}
lwinn  inn  cinn  {wire_scale*wire_inn}
lwbp   bp   cbp   {wire_scale*wire_bp}
lwbn   bn   cbn   {wire_scale*wire_bn}
lwcp   cp   ccp   {wire_scale*wire_cp}
lwcn   cn   ccn   {wire_scale*wire_cn}
lwoutp outp coutp {wire_scale*wire_outp}
lwoutn outn coutn {wire_scale*wire_outn}
lwvbo  vbo  cvbo  {wire_scale*wire_vbo}
lwvbd  vbd  cvbd  {wire_scale*wire_vbd}
.ends core_wiring
