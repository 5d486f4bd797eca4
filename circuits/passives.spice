* lumped passives with q = 15 at 79 ghz
* each winding carries a series resistance of omega0 l / 15, so q is exact at 79 ghz only

.param q_passive = 15
.param f_passive = 79e9

* inductor
.subckt ind a b l=100p
l1 a mid {l}
r1 mid b {6.283185307179586*f_passive*l/q_passive}
.ends ind

* centre-tapped transformer
* each winding is two halves; kw couples the halves of one winding, k couples the windings.
* the 4x4 coupling matrix is the kronecker product of the two, so it stays positive definite.
.subckt balun p1 p2 pct s1 s2 sct lp=100p ls=100p k=0.75 kw=0.5
.param lph = {lp/(2*(1+kw))}
.param lsh = {ls/(2*(1+kw))}
lp1 p1 np1 {lph}
rp1 np1 pct {6.283185307179586*f_passive*lph*(1+kw)/q_passive}
lp2 pct np2 {lph}
rp2 np2 p2 {6.283185307179586*f_passive*lph*(1+kw)/q_passive}
ls1 s1 ns1 {lsh}
rs1 ns1 sct {6.283185307179586*f_passive*lsh*(1+kw)/q_passive}
ls2 sct ns2 {lsh}
rs2 ns2 s2 {6.283185307179586*f_passive*lsh*(1+kw)/q_passive}
kpp lp1 lp2 {kw}
kss ls1 ls2 {kw}
kps1 lp1 ls1 {k}
kps2 lp2 ls2 {k}
kps3 lp1 ls2 {k*kw}
kps4 lp2 ls1 {k*kw}
.ends balun

* quadrature coupler
* p1 drives, p2 is the through port, p3 the coupled port and p4 the isolated port.
* winding p1-p2 and winding p3-p4 carry dc, and cm bridges the windings crosswise (p1 to p4, p2 to p3).
* the capacitors are cap_cmim squares whose side is solved from 1.5 fF/um2 and 0.04 fF/um of edge.
.subckt coupler p1 p2 p3 p4 gnd l=67p k=0.85 cm=18.2f cg=5.2f
.param cm_side = {1e-6*(sqrt(0.0256 + 6e15*cm) - 0.16)/3}
.param cg_side = {1e-6*(sqrt(0.0256 + 6e15*cg) - 0.16)/3}
l1 p1 n1 {l}
r1 n1 p2 {6.283185307*f_passive*l/q_passive}
l2 p3 n2 {l}
r2 n2 p4 {6.283185307*f_passive*l/q_passive}
k1 l1 l2 {k}
xcm1 p1 p4 cap_cmim w={cm_side} l={cm_side}
xcm2 p2 p3 cap_cmim w={cm_side} l={cm_side}
xcg1 p1 gnd cap_cmim w={cg_side} l={cg_side}
xcg2 p2 gnd cap_cmim w={cg_side} l={cg_side}
xcg3 p3 gnd cap_cmim w={cg_side} l={cg_side}
xcg4 p4 gnd cap_cmim w={cg_side} l={cg_side}
.ends coupler
