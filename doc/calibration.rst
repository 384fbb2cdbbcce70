Calibration
===========

The replicas, the comparators and the calibration logic are not built yet, and they stand on
the pending list. This page holds the rules they must follow.

Each comparator swaps its inputs on alternate decisions. The straight and the swapped decisions
feed two trackers, each tracker finds its own trip code, and the mean of the two trip codes is
applied. With a comparator offset of almost two steps the two trip codes lie two steps either
side of the correct code.

Each replica therefore has its own trial code, driven by the trackers, and only the mean code
is loaded into the live driver and termination. If the replicas shared the live code, finding
the two trip codes would move the live termination by 5 % and the modulation tail by 3.2 %
(0.38 mA of 12 mA). Half of the termination step shows in the swing, so the swing error
reaches 2.5 + 3.2 = 5.7 %, over the 5 % that the specification allows. Training must run with the comparators' 3-sigma offsets in both
signs, because the corners alone have no mismatch and show almost no offset.
