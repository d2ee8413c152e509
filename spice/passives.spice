* lumped Q = 15 passives
* Every winding is an R-L ladder fitted to constant Q in series with its DC resistance.
* Normalised to L = 1 H the coefficients are fixed (q15_l* are shares of L, q15_r* ohm per
* henry), so one set serves every L, and L is the inductance at 79 GHz. The ladder alone holds
* Q = 15.09 to 15.11 from 10 to 200 GHz and rises outside that band, so it adds no damping
* below the band as a fixed series R would. RDC lowers Q by about RDC/(2 pi f L) x 15, so give
* each winding its drawn DC resistance.
* The ladder's coefficients below were made by `python -m bayneut.passives --fit`
* (least squares on log(Q/15.1) from 9 to 220 GHz, 4 sections, then scaled to L(79 GHz) = 1).
* bayneut/passives.py reads them back from this file: keep the lines in this form.
.param q15_l0=8.893049e-01
* section 1: corner r/(2 pi l) = 5.32 GHz
.param q15_l1=1.073765e-01
.param q15_r1=3.589928e+09
* section 2: corner r/(2 pi l) = 24.01 GHz
.param q15_l2=5.364745e-02
.param q15_r2=8.093633e+09
* section 3: corner r/(2 pi l) = 78.37 GHz
.param q15_l3=5.076114e-02
.param q15_r3=2.499505e+10
* section 4: corner r/(2 pi l) = 339.05 GHz
.param q15_l4=8.486653e-02
.param q15_r4=1.807938e+11

* Q of every winding
* passive_q scales the ladder's loss by 15/passive_q and moves the share that the sections
* lose at 79 GHz into the main inductance, so L at 79 GHz stays put while Q follows passive_q
* (13.6 and 16.6 at 79 GHz for 13.5 and 16.5). At 15 every element keeps its value exactly.
* Set it after this file (the last .param wins), as `signoff sim ... --at passive_q=13.5` does.
.param passive_q=15

* ---------------------------------------------------------------------------------------
* ind_q15: one inductor. L (H) at 79 GHz, RDC (ohm) the winding's DC resistance (SPICE has
* no zero resistor: RDC below 1 uohm is taken as 1 uohm, as bayneut.passives.z_ind does).
.subckt ind_q15 a b L=100p RDC=0.05
.param loss_scale={15/passive_q}
lm  a  n1 {L*(q15_l0+(1-loss_scale)*(1-q15_l0))}
r1  n1 n2 {L*q15_r1*loss_scale}
l1  n1 n2 {L*q15_l1*loss_scale}
r2  n2 n3 {L*q15_r2*loss_scale}
l2  n2 n3 {L*q15_l2*loss_scale}
r3  n3 n4 {L*q15_r3*loss_scale}
l3  n3 n4 {L*q15_l3*loss_scale}
r4  n4 n5 {L*q15_r4*loss_scale}
l4  n4 n5 {L*q15_l4*loss_scale}
rw  n5 b  {max(RDC,1e-6)}
.ends ind_q15

* ---------------------------------------------------------------------------------------
* balun_q15: two centre-tapped windings. Primary p1-pct-p2, secondary s1-sct-s2.
*   LP, LS     each winding's total inductance end to end (at 79 GHz, centre tap open)
*   KM         coupling of the equivalent transformer: M = KM sqrt(LP LS) between the whole
*              windings; each primary half couples to the secondary half on its own side
*              (p1-pct with s1-sct, pct-p2 with sct-s2) by KM, to the other side's by KH KM
*   KH         coupling between the two halves of one winding (0: halves apart)
*   RDCP, RDCS each winding's DC resistance end to end; each half carries half of it
* Each half is the ind_q15 ladder written inline (K elements reach only inductors in their
* own scope): its sections are those of ind_q15 with L = LP/2, so each half has the same
* ladder loss and the whole winding end to end, with the secondary open, is exactly
* ind_q15 with L = LP and RDC = RDCP (Q = 15 from 10 to 200 GHz whatever KH). Each half's
* self-inductance at 79 GHz is
*   LPH = LP / (2 (1 + KH)),  LSH = LS / (2 (1 + KH)),
* of which its main inductance is the share bg = 1 - (1 - q15_l0)(1 + KH) (q15_l0 = 0.889 for
* KH = 0) and its sections the rest, so that two halves in series with their mutual KH LPH
* give LP. A half alone (other half open) has Q = 15/(1 + KH).
* The K elements couple the main inductances only; the sections stay uncoupled. Their values
* are divided by bg so that the mutual inductances are KH LPH, KH LSH, KM sqrt(LPH LSH) and
* KH KM sqrt(LPH LSH) exactly; then between the whole windings
*   M = 2 KM (1 + KH) sqrt(LPH LSH) = KM sqrt(LP LS)
* and at 79 GHz the equivalent transformer is LP, LS, k = KM (turns ratio sqrt(LS/LP)), each
* winding with the series loss of ind_q15. k falls to about KM/1.09 at 10 GHz and rises to
* about KM/0.96 at 200 GHz as the windings' inductance does. Every K value must stay below 1:
* KM < bg, i.e. KM < 0.889 at KH = 0, KM < 0.867 at KH = 0.2. At passive_q = 13.5 the
* sections' share grows by 15/13.5, and bg falls to 0.877 at KH = 0.
* Dots: p1 and s1 (the first node of lp1 and ls1), pct and sct (of lp2 and ls2):
* V(s1,s2) is in phase with V(p1,p2) with the secondary open.
.subckt balun_q15 p1 p2 pct s1 s2 sct LP=200p LS=200p KM=0.75 KH=0 RDCP=0.5 RDCS=0.5
.param loss_scale={15/passive_q}
.param bg={1-(1-q15_l0)*(1+KH)*loss_scale}
.param lpm={LP/(2*(1+KH))*bg}
.param lsm={LS/(2*(1+KH))*bg}
.param lpx={LP/2*loss_scale}
.param lsx={LS/2*loss_scale}
* primary, side 1: p1 -> pct
lp1  p1   pa1 {lpm}
rpa1 pa1  pa2 {lpx*q15_r1}
lpa1 pa1  pa2 {lpx*q15_l1}
rpa2 pa2  pa3 {lpx*q15_r2}
lpa2 pa2  pa3 {lpx*q15_l2}
rpa3 pa3  pa4 {lpx*q15_r3}
lpa3 pa3  pa4 {lpx*q15_l3}
rpa4 pa4  pa5 {lpx*q15_r4}
lpa4 pa4  pa5 {lpx*q15_l4}
rpa  pa5  pct {max(RDCP/2,1e-6)}
* primary, side 2: pct -> p2
lp2  pct  pb1 {lpm}
rpb1 pb1  pb2 {lpx*q15_r1}
lpb1 pb1  pb2 {lpx*q15_l1}
rpb2 pb2  pb3 {lpx*q15_r2}
lpb2 pb2  pb3 {lpx*q15_l2}
rpb3 pb3  pb4 {lpx*q15_r3}
lpb3 pb3  pb4 {lpx*q15_l3}
rpb4 pb4  pb5 {lpx*q15_r4}
lpb4 pb4  pb5 {lpx*q15_l4}
rpb  pb5  p2  {max(RDCP/2,1e-6)}
* secondary, side 1: s1 -> sct
ls1  s1   sa1 {lsm}
rsa1 sa1  sa2 {lsx*q15_r1}
lsa1 sa1  sa2 {lsx*q15_l1}
rsa2 sa2  sa3 {lsx*q15_r2}
lsa2 sa2  sa3 {lsx*q15_l2}
rsa3 sa3  sa4 {lsx*q15_r3}
lsa3 sa3  sa4 {lsx*q15_l3}
rsa4 sa4  sa5 {lsx*q15_r4}
lsa4 sa4  sa5 {lsx*q15_l4}
rsa  sa5  sct {max(RDCS/2,1e-6)}
* secondary, side 2: sct -> s2
ls2  sct  sb1 {lsm}
rsb1 sb1  sb2 {lsx*q15_r1}
lsb1 sb1  sb2 {lsx*q15_l1}
rsb2 sb2  sb3 {lsx*q15_r2}
lsb2 sb2  sb3 {lsx*q15_l2}
rsb3 sb3  sb4 {lsx*q15_r3}
lsb3 sb3  sb4 {lsx*q15_l3}
rsb4 sb4  sb5 {lsx*q15_r4}
lsb4 sb4  sb5 {lsx*q15_l4}
rsb  sb5  s2  {max(RDCS/2,1e-6)}
* couplings on the main inductances (divided by bg, see above)
kp   lp1 lp2 {KH/bg}
ks   ls1 ls2 {KH/bg}
km1  lp1 ls1 {KM/bg}
km2  lp2 ls2 {KM/bg}
kx1  lp1 ls2 {KH*KM/bg}
kx2  lp2 ls1 {KH*KM/bg}
.ends balun_q15
