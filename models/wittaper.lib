* wittaper spiral inductor models for IHP SG13G2

* Octagonal TopMetal2 spiral with the kit LVS deck's parameters w, s, d and nr_r, in metres.
* d is the innermost ring's inner width across flats. At one turn the LVS deck reads s as the
* gap between the two ring ends at the leads, and the model reads it the same way.
* L is the current-sheet value of the rings plus the partial inductance of the two TopMetal1
* leads, which run to the IND marking's edge 10 um outside the outer ring. R is the DC value of
* rings, bridges, leads and TopVia2 cuts. cp is the total capacitance to SUB, split half to each end.
* lj is the partial inductance of the drawn joint at LB, in series with L, which the amplifier's
* netlists give from the layout's joint lengths.
.subckt inductor2 LA LB SUB w=5u s=2.1u d=60u nr_r=2 cp={cestimate} lj=0

* Rebuild the generator's grid sizes in 5 nm units. 328 units are the 1.64 um TopMetal1 space,
* 392 the TopVia2 cut pitch, and 12 the cut space less both enclosures.
.param grid = 5e-9
.param root2 = {sqrt(2)}
.param gw = {floor(w/grid + 0.5)}
.param gs = {floor(s/grid + 0.5)}
.param gi = {floor(d/(2*grid) + 0.5)}
.param gp = {gw + gs}
.param gend = {max(ceil(1.5*gs*root2 - gp/2 + gw*(0.5 + 1/root2)), ceil(gp/2 + 328))}
.param ggap = {nr_r == 1 ? gs/2 : (nr_r == 2 ? max(ceil(0.75*gs), 328) : gend + gw + 328 + gs)}

* Sum the centre-line lengths by layer. The leads end 10 um outside the outer ring.
.param pitch = {gp*grid}
.param centre = {gi*grid + w/2}
.param lead = {ggap*grid + w/2}
.param ltm1 = {2*((nr_r - 1)*pitch + w/2 + 10e-6) + (nr_r - 1)*(2*gend*grid - pitch + pitch*root2)}
.param ltm2 = {16*(root2 - 1)*(nr_r*centre + pitch*nr_r*(nr_r - 1)/2) - 2*lead
+ - (nr_r - 1)*(pitch + 2*gend*grid - pitch*root2)}

* Count the TopVia2 cuts of one square pad and the pads in series
.param cuts = {pwr(floor((gw + 12)/392), 2)}
.param rdc = {0.011*ltm2/w + 0.018*ltm1/w + 2*nr_r*1.1/cuts}

* Apply the current-sheet expression of the octagon
.param din = {2*gi*grid}
.param dout = {din + 2*nr_r*w + 2*(nr_r - 1)*s}
.param fill = {(dout - din)/(dout + din)}
.param lsheet = {4e-7*3.141592653589793*nr_r*nr_r*(dout + din)/2*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}

* Add the two leads: Grover's self inductance of a 2 um thick bar each, less twice their mutual
* inductance as antiparallel filaments at the geometric mean distance of the two strips
.param llen = {(nr_r - 1)*pitch + w/2 + 10e-6}
.param lwt = {w + 2e-6}
.param lself = {2e-7*llen*(ln(2*llen/lwt) + 0.50049 + lwt/(3*llen))}
.param lsep = {2*lead}
.param lq = {pwr(w/lsep, 2)}
.param lgmd = {lsep*exp(-(lq/12 + lq*lq/60 + lq*lq*lq/168 + lq*lq*lq*lq/360 + lq*lq*lq*lq*lq/660))}
.param lmut = {2e-7*llen*(ln(llen/lgmd + sqrt(1 + pwr(llen/lgmd, 2))) - sqrt(1 + pwr(lgmd/llen, 2)) + lgmd/llen)}
.param lmodel = {lsheet + 2*lself - 2*lmut}

* Estimate the capacitance to substrate from the plate area and both edges of every segment
.param cestimate = {3.233e-6*w*ltm2 + 5.649e-6*w*ltm1 + 2*(31.175e-12*ltm2 + 37.383e-12*ltm1)}

R1 LA mid {rdc}
L1 mid LB {lmodel + lj}
C1 LA SUB {cp/2}
C2 LB SUB {cp/2}
.ends inductor2
