* core RF wiring
* Series inductance of each RF net of the drawn core, from the lumped element's terminal to
* the farthest unit. These are the plan's budget of 5 pH a net, not yet an estimate from the
* drawn geometry; the next drawing of the core replaces them with its own. The inductors are
* lossless, which leaves out the little damping that the wiring's resistance adds.
* wire_scale scales every one of them (signoff's --at wire_scale=0.5, for example), because
* an estimate from the drawing leaves out mutual coupling and the return path.
.param wire_scale=1
.param wire_inp=5p wire_bp=5p wire_cp=5p wire_outp=5p

* Each side runs from the top level's node (inp) to the core's port (cinp).
.subckt core_wiring inp inn bp bn cp cn outp outn cinp cinn cbp cbn ccp ccn coutp coutn
lwinp  inp  cinp  {wire_scale*wire_inp}
lwinn  inn  cinn  {wire_scale*wire_inp}
lwbp   bp   cbp   {wire_scale*wire_bp}
lwbn   bn   cbn   {wire_scale*wire_bp}
lwcp   cp   ccp   {wire_scale*wire_cp}
lwcn   cn   ccn   {wire_scale*wire_cp}
lwoutp outp coutp {wire_scale*wire_outp}
lwoutn outn coutn {wire_scale*wire_outp}
.ends core_wiring
