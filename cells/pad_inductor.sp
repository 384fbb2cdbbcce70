* Pad inductor: an octagonal TopMetal2 spiral between the pad (a) and the output stage (b)

* The kit has the layout cell (inductor2) but no model for it, so L, R and C below come from the
* drawn geometry by closed-form expressions. They are estimates until a field solver checks them.
*
* Kit figures
*   $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf: TopMetal2 3.0 um thick,
*     11 mohm/sq, on 11.23 um of oxide (er 4.1) down to the substrate
*   $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech: TopMetal2 to substrate
*     3.233 aF/um2 and 31.175 aF/um of edge, 7 and 15 mohm/sq in the low and high variants
*   SG13G2 Process Specification, sections 2.13 to 2.17: TopMetal2 7.5/11/14.5 mohm/sq with
*     3800 ppm/K, TopMetal1 18 mohm/sq with 3700 ppm/K, TopVia2 1.1 ohm, 16 mA/um at 105 C,
*     13 aF/um2 from TopMetal2 to TopMetal1

.subckt pad_inductor a b vss lscale=1 cscale=1 q=0 turns=2 dout=153u width=15u space=2.1u

* constants
.param ind_pi=3.14159265 ind_mu0=1.25663706u

* geometry, as the inductor2 cell takes it: 2 turns of 15 um at 2.1 um, 153 um across
* The width keeps the spiral and its underpass at 0.89 ohm at 105 C. The 6 mA of signal current
* alone would need 0.4 um at 16 mA/um, and any more width only adds capacitance.
.param ind_din={dout-2*turns*width-2*(turns-1)*space}        $ 88.8 um inside
.param ind_davg={(dout+ind_din)/2}                            $ 120.9 um
.param ind_fill={(dout-ind_din)/(dout+ind_din)}               $ fill ratio 0.266
.param ind_wire={turns*8/(1+sqrt(2))*ind_davg}                $ 801 um, octagon perimeter 3.314 d_avg a turn

* modified Wheeler, octagon: L = 2.25 mu0 n^2 d_avg / (1 + 3.55 fill)
.param ind_l={2.25*ind_mu0*turns*turns*ind_davg/(1+3.55*ind_fill)}   $ 0.704 nH

* resistance at 27 C; the resistors carry the metals' temperature coefficients
.param ind_rspiral={11m*ind_wire/width}                       $ 0.588 ohm, 53 squares
.param ind_vias={floor((width/1u+0.06)/1.96)}                 $ 7 x 7 TopVia2 at each end of the underpass
.param ind_rcross={18m*sqrt(2)*(2*width+space)/width+2*1.1/(ind_vias*ind_vias)}   $ 0.099 ohm

* skin effect
* Three parallel R-L sections, 4 times apart in frequency from twice f_delta, follow
* R = R_dc (1 + (f/f_delta)^2)^(1/4) within 1.3 % to 20 GHz: flat below f_delta, where the skin
* depth equals the thickness, and rising with sqrt(f) above it. That is current on one face,
* which stands for the crowding towards the substrate and the inner edges; at 8 GHz R is 2.9 R_dc.
* The section resistors carry the metal's temperature coefficient too, which gives the sqrt(rho)
* of a skin-limited conductor at high frequency.
.param ind_fdelta={11m/(ind_pi*ind_mu0*3u)}                   $ 0.929 GHz, rho / (pi mu0 t^2)
.param ind_rs1={0.81*ind_rspiral} ind_ls1={ind_rs1/(2*ind_pi*2*ind_fdelta)}
.param ind_rs2={1.53*ind_rspiral} ind_ls2={ind_rs2/(2*ind_pi*8*ind_fdelta)}
.param ind_rs3={4.87*ind_rspiral} ind_ls3={ind_rs3/(2*ind_pi*32*ind_fdelta)}

* Q setting, q = 5 to 20 for the spread, 0 for the geometry's own (20.2 at 27 C)
* q scales the skin sections' impedance, so DC resistance stays the metal's. The scale solves
* (w L + k X_skin) / (R_dc + k R_skin) = q at 8 GHz and 27 C, and q above w L / R_dc (about 50)
* has no solution. At 105 C the same setting gives up to 12 % less.
.param ind_w8={2*ind_pi*8g}
.param ind_u1={ind_w8*ind_ls1/ind_rs1} ind_u2={ind_w8*ind_ls2/ind_rs2} ind_u3={ind_w8*ind_ls3/ind_rs3}
.param ind_rskin={ind_rs1*ind_u1*ind_u1/(1+ind_u1*ind_u1)+ind_rs2*ind_u2*ind_u2/(1+ind_u2*ind_u2)
+ +ind_rs3*ind_u3*ind_u3/(1+ind_u3*ind_u3)}
.param ind_xskin={ind_rs1*ind_u1/(1+ind_u1*ind_u1)+ind_rs2*ind_u2/(1+ind_u2*ind_u2)
+ +ind_rs3*ind_u3/(1+ind_u3*ind_u3)}
.param ind_k={q > 0 ? (ind_w8*lscale*ind_l-q*(ind_rspiral+ind_rcross))/(q*ind_rskin-ind_xskin) : 1}

* oxide capacitance under the spiral, split between both ends, cscale 0.7 to 1.3 for its spread
* The underpass overlap (n w^2 at 13 aF/um2, about 6 fF from end to end) is left out. At 8 GHz
* it would carry 1 % of the series current.
.param ind_cox={ind_wire*width*3.233u+2*ind_wire*31.175p}     $ 88.8 fF: 38.8 fF of area, 49.9 fF of edge

* pad end
cpad a vss {cscale*ind_cox/2}                $ 44.4 fF, half the oxide capacitance

* series branch
rcross a n1 {ind_rcross} tc1=3.7m            $ 0.099 ohm at 27 C, TopMetal1 underpass and vias
rdc n1 n2 {ind_rspiral} tc1=3.8m             $ 0.588 ohm at 27 C, 0.762 ohm at 105 C
rskin1 n2 n3 {ind_k*ind_rs1} tc1=3.8m        $ 0.476 ohm and 40.8 pH, corner at 1.86 GHz
lskin1 n2 n3 {ind_k*ind_ls1}
rskin2 n3 n4 {ind_k*ind_rs2} tc1=3.8m        $ 0.899 ohm and 19.3 pH, corner at 7.43 GHz
lskin2 n3 n4 {ind_k*ind_ls2}
rskin3 n4 n5 {ind_k*ind_rs3} tc1=3.8m        $ 2.86 ohm and 15.3 pH, corner at 29.7 GHz
lskin3 n4 n5 {ind_k*ind_ls3}
* lmain alone carries the whole series current into b, and the benches read it there. The
* skin sections add 25 pH at 8 GHz.
lmain n5 b {lscale*ind_l}                    $ 0.704 nH, lscale 0.85 to 1.15 for its spread

* output-stage end
cstage b vss {cscale*ind_cox/2}              $ 44.4 fF, half the oxide capacitance

.ends pad_inductor
