* core bias: the output pair's current from IREF and a fixed trim sink
* The sink stands for the DAC at code 7 (7 units of IREF/35). Lg and Ld are DC shorts,
* and the interstage balun's centre tap reaches VBO through the top level's 30 ohm. IREF
* comes from the benches' PMOS mirror on VCC.
.include spice/iref_source.spice
.param isink=20u
vsup   vs   0 dc {vdd}
rsup   vs   vcc 0.1
vcp    vs   cp  dc 0
vcn    vs   cn  dc 0
rldp   cp   outp 0.05
rldn   cn   outn 0.05
rlgp   bp   inp 0.05
rlgn   bn   inn 0.05
rctp   bp   vbot 0.1
rctn   bn   vbot 0.1
rcmo   vbot vbo 30
iiref  irefd 0 dc 100u
xsrc   iref irefd vcc iref_source
itrim  itrim 0 dc {isink}
xcore  inp inn bp bn cp cn outp outn iref ng itrim vbo vbd vcc 0 core
.control
save i(vcp) i(vcn) v(iref)
tran 0.2n 300n
meas tran m_icp avg i(vcp) from=200n to=300n
meas tran m_icn avg i(vcn) from=200n to=300n
meas tran m_vir avg v(iref) from=200n to=300n
let ipair_ma = (m_icp + m_icn) * 1e3
let iref_v = m_vir
echo "ipair_ma = $&ipair_ma"
echo "iref_v = $&iref_v"
.endc
.end
