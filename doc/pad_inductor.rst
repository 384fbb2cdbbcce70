Pad inductor
============

Each pad reaches the output stage through a spiral inductor of about 0.7 nH. The pad's own
capacitance sits on one side of it and the driver and termination sit behind it, so the three
form a pi-section that looks close to 50 ohm well past 8 GHz, where the bare capacitance of the
output stage would not. The inductor carries only the signal current (about 3 mA steady and 6 mA
peak a side). The tail current stays in the termination and the ESD current stays in the pad's
diodes, which are on the pad side.

The PDK has the layout cell (inductor2) but no model, so ``cells/pad_inductor.sp`` is a
hand-written subcircuit whose inductance, series resistance and capacitance to substrate follow
from the drawn geometry by closed-form expressions. Its values are estimates until a field solver
checks them. Every circuit figure on this page comes from the schematic, with the PDK's default
junction areas and the wire loads written into the cells.

Geometry
--------

The spiral is the symmetric octagon of the inductor2 cell, in TopMetal2 (3 um thick) with one
TopMetal1 underpass where the turns cross.

=====================  ========  ==========================================
Quantity               Value     Origin
=====================  ========  ==========================================
turns n                2
outer diameter         153 um
width w                15 um     0.89 ohm at 105 C with the underpass
spacing s              2.1 um    minimum of the inductor2 cell
inner diameter         88.8 um   d_out - 2 n w - 2 (n - 1) s
average diameter       120.9 um  (d_out + d_in) / 2
fill ratio             0.266     (d_out - d_in) / (d_out + d_in)
length                 801 um    n x 3.314 d_avg, the octagon's perimeter
=====================  ========  ==========================================

The width is set by resistance. At the 16 mA/um that TopMetal2 carries at 105 C, 6 mA would need
only 0.4 um, and every extra micron adds capacitance at both ends.

Model
-----

The expressions are written beside the values in the cell, and the PDK figures are cited there
by file.

* Inductance, modified Wheeler for an octagon: L = 2.25 mu0 n^2 d_avg / (1 + 3.55 fill), which
  gives 0.704 nH.
* DC resistance: 11 mohm/sq over 53 squares (0.588 ohm), plus the underpass, 18 mohm/sq over
  sqrt(2) (2 w + s) / w squares and two 7 x 7 arrays of 1.1 ohm TopVia2 (0.099 ohm). The
  resistors carry 3800 ppm/K (TopMetal2) and 3700 ppm/K (TopMetal1).
* Skin effect: three parallel R-L sections in series with the DC resistance follow
  R(f) = R_dc (1 + (f/f_delta)^2)^(1/4) within 1.3 % up to 20 GHz, where
  f_delta = R_sheet / (pi mu0 t) = 0.929 GHz is the frequency at which the skin depth equals the
  thickness. Above it R rises with sqrt(f), as for current on one face of the strip, which stands
  for the crowding towards the substrate and the inner edges. At 8 GHz R is 2.9 times R_dc.
* Capacitance to substrate: 3.233 aF/um^2 of area and 31.175 aF/um of edge through the 11.2 um
  of oxide under TopMetal2, 88.8 fF in all, half at each end. The underpass overlap (about 6 fF
  from end to end) is left out, because at 8 GHz it would carry 1 % of the series current.
* The substrate's own loss is not modelled. The Q parameter below covers it.

The series inductor ``lmain`` is the last element before ``b`` and carries the whole series
current, and the return-loss deck saves that current to find the admittance behind the inductor.

======  =========  ======================================================================
Port    Side       Connects to
======  =========  ======================================================================
a       pad        the pad cell and the board
b       stage      the driver's collectors and the termination
vss     substrate  ground
======  =========  ======================================================================

==========  =======  ==========  =============================================================
Parameter   Default  Range       Effect
==========  =======  ==========  =============================================================
lscale      1        0.85..1.15  scales the inductance
cscale      1        0.7..1.3    scales the capacitance at both ends
q           0        5..20       sets the series branch's Q at 8 GHz and 27 C by scaling the
                                 skin sections; 0 keeps the geometry's own
turns       2                    drawn geometry
dout        153u                 drawn geometry
width       15u                  drawn geometry
space       2.1u                 drawn geometry
==========  =======  ==========  =============================================================

The q setting holds its Q exactly at 27 C. At 105 C the metal's resistance rises and the same
setting gives 4.8 instead of 5 and 17.5 instead of 20.

The model at the three corners, from the inductor deck (``benches/blocks/inductor.sp``, b
shorted to ground) as the spread sweep runs it:

=====================  ======  =======  =======
Figure                 fast    tt       slow
=====================  ======  =======  =======
temperature, C         -40     27       105
R at DC, ohm           0.513   0.687    0.890
R at 8 GHz, ohm        1.556   1.815    2.085
L at 8 GHz, nH         0.725   0.729    0.733
Q at 8 GHz             23.4    20.2     17.7
C at each end, fF      44.4    44.4     44.4
=====================  ======  =======  =======

L at 8 GHz includes 25 pH of the skin sections. These resistances use the typical sheet
resistance. At the PDK's highest sheet resistance (14.5 mohm/sq) and via resistance (2.2 ohm) the
DC resistance at 105 C would be 1.2 ohm.

Return loss
-----------

The return-loss deck, ``benches/blocks/return_loss.sp``, builds the output stage as the lane does
(``output_stage.inc``, see the blocks bench page): the bias cell from 100 uA, codes through
code_shift cells, the predriver with its data inputs held through 50 ohm at vcc (``dp``) and
vcc - 0.3 V (``dn``), the driver at modulation code 32, and the termination. The inductor and the
pad cell follow on each side, and a differential port drives the pads through 50 ohm a side. The
port's centre tap is grounded through 1 uF, so at DC the pads see 100 ohm across them and no
common-mode load, as they do from the far end. The AC sweep runs from 100 MHz to 8 GHz in 50 MHz
steps.

Sdd11 comes from the port voltages through ``wachtel/return_loss.py``, and the deck prints its
own worst return loss, which must agree with the measurement within 0.001 dB. The capacitance
behind the inductor and the driver's real part are read at 8 GHz, a side. The first includes the
inductor's own end capacitance at ``b``.

Two scripts run the deck at emphasis codes 0 and 7 and termination codes 26 (the lane's), 6 (the
50 ohm code of the fast corner at -40 C) and 53 (that of the slow corner at 105 C):

* ``benches/blocks.py`` is the sign-off's blocks bench. It adds the code that calibration would
  find at the corner, the one nearest 50 ohm a side in the termination deck, and runs every case
  with the inductor at its low end (lscale 0.85). Its ``return_loss_db``, the worst over
  frequency and both emphasis codes at that code, is the return_loss row.
* ``benches/return_loss.py`` (``make return_loss``) is the spread sweep. It runs the nominal
  inductor, the inductor shorted (unless ``--no-short``) and the points of the spread that
  ``--spread`` names (all of them when it names none). It takes as calibrated the one of its
  three codes nearest 100 ohm across the pads at 100 MHz, and its ``return_loss_db`` is the worst
  at that code, nominal and over the spread.

With the redesigned output stage the return loss at the calibrated codes is 11.79 to 12.19 dB
with the inductor at its low end, above the 8 dB row and the 10 dB goal at every corner. The
driver page gives these figures with the capacitance behind the inductor and the driver's real
part (``benches/return_loss.py --spread l_low --no-short``).

We chose the inductor with the output stage as it stood before its redesign. The figures below
are from ``CORNER=NAME python3 benches/return_loss.py --spread`` on that stage, with the 0.7 nH
spiral.

=========================================  =======  =======  =======
Figure                                     tt       slow     fast
=========================================  =======  =======  =======
calibrated termination code                26       53       6
return loss there, dB                      10.88    10.06    11.61
same without the inductor, dB              4.74     4.23     5.25
worst over the spread there, dB            9.52     8.82     10.22
return_loss_db (the row's figure), dB      9.52     8.82     10.22
return_loss_db_all_codes, dB               6.30     5.90     9.21
return_loss_db_no_inductor, dB             2.80     2.48     5.25
return_loss_db_spread, every code, dB      5.55     5.23     8.42
behind the inductor at the code, fF        419.5    453.1    398.4
behind_ff, every code, fF                  467.1    868.9    398.4
driver's real part at the code, mS         -4.09    -4.09    -3.26
driver_real_ms, every code, mS             -4.53    -4.54    -3.26
inductor_ohm_dc                            0.687    0.890    0.513
cpu_s                                      149      203      154
=========================================  =======  =======  =======

At the calibrated code every corner held 8 dB over the inductor's whole spread, and the nominal
inductor reached 10 dB. The worst case was emphasis code 7 at 8 GHz, and the low end of the
inductance (lscale 0.85) was the worst point of the spread at every corner, which is why the
blocks bench runs that point alone. A low Q helps, because the loss damps the pi-section.

The figures over every code were lower because codes 6 and 26 at the slow corner and codes 26
and 53 at the fast corner leave the pads far from 50 ohm (48 to 222 ohm across them at 100 MHz).
At the slow corner with code 6 and emphasis code 7 the pads sat low enough to saturate the
output cells, which showed as a positive real part (+37.6 mS) and 869 fF behind the inductor.

Choice of inductance
~~~~~~~~~~~~~~~~~~~~

``--inductance 0.85`` and ``--inductance 1.0`` (with ``--spread``) run spirals of the same two
turns, each widened to keep 0.89 ohm at 105 C (183 um across and 18 um wide, 210 um across and
20 um wide), so the larger ones also bring more capacitance. These runs, too, were made on the
output stage before its redesign.

===========================================  ======  ======  ======
Figure, worst of tt, slow and fast           0.7 nH  0.85    1.0
===========================================  ======  ======  ======
capacitance at each end, fF                  44.4    57.9    70.7
return loss at the calibrated code, dB       10.06   11.24   11.49
same over the spread, dB                     8.82    9.98    10.18
return loss over every code, dB              5.90    5.74    5.12
same over the spread, dB                     5.23    5.18    4.32
behind the inductor at the code, fF          453.1   466.6   479.4
===========================================  ======  ======  ======

At the calibrated codes 1.0 nH gave the best worst case, 0.2 dB ahead of 0.85 nH, and 0.85 nH
was 1.2 dB ahead of 0.7 nH. The collectors overshoot more with each step up in inductance, and
the capacitance behind the inductor grew by 13 fF a step. We keep 0.7 nH in the cell, because
it holds 8 dB over its spread at the calibrated code at every corner, and the larger spirals buy
margin only at the cost of overshoot and of the budget behind the inductor.

Open points
-----------

* The capacitance behind the inductor is 357 to 367 fF at the calibrated codes, over the 330 fF
  budget. The driver's real part at 8 GHz is -1.4 to -1.9 mS over the codes run (the saturated
  slow code 6 aside), above its -2 mS floor (see the driver page).
* The return loss over codes 6, 26 and 53 falls to 6.7 dB with the inductor at its low end, at
  codes that calibration would not pick at those corners. The termination's end codes 0 and 63
  have not been run.
* L, R and C of the spiral are estimates from closed-form expressions. No field solver has been
  run on it.
* The return-loss deck runs only the AC sweep. The collectors' excursion with the inductor in
  place comes from the driver bench and the blocks bench's stress runs (see their pages).
