* one pair side as a two-port
* The 1 H and 1 nF bias tees are a characterisation fixture around the device, not part of
* the IP. Keep the blocks at 1 nF, because at 1 F (5e11 S at 79 GHz) ngspice loses digits
* and S21 moves by about 1 %.
.param vbe0=0.88
.csparam iside_v={iside}
vbias vb 0 {vbe0}
vcol vc 0 {vdd}
lbt vb b 1
lct vc c 1
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
cbt p1 b 1n
cct p2 c 1n
xside c b side
.control
set num_threads=1
* secant search of Vbe for {iside} in the side (self-heating makes the slope shallower
* than 26 mV/decade). Control variables (set) carry values across the op plots.
set vba = 0.86
set vbb = 0.90
alterparam vbe0 = $vba
reset
op
let ic = -i(vcol)
set ica = "$&ic"
set nit = 0
repeat 12
  alterparam vbe0 = $vbb
  reset
  op
  let ic = -i(vcol)
  let dl = abs(ln(ic) - ln($ica))
  if dl < 1e-7
    break
  end
  let vnew = $vbb + (ln(iside_v) - ln(ic)) * ($vbb - $vba) / (ln(ic) - ln($ica))
  set ica = "$&ic"
  set vba = $vbb
  set vbb = "$&vnew"
end
let icma = ic * 1000
echo "half_ic_ma = $&icma"
echo "half_vbe_v = $vba"
sp lin 400 0.5e9 200e9
let Rbase = 50
wrs2p half.s2p
.endc
.end
