Registers
=========

The register block sits on the 250 MHz clock. A write takes one cycle with ``reg_wr`` high, and
a read returns the register at ``reg_addr`` on ``reg_rdata`` one cycle after the address is
set. Addresses are 4 bits and data 16 bits. The reset synchronizer holds the block for two clock
edges after ``rst_n`` rises, so a write in those two cycles is lost.

==========  ===========  ======  ===========================================================
Address     Name         Access  Contents
==========  ===========  ======  ===========================================================
0x0         CONTROL      rw      control bits, below
0x1         STATUS       ro      bring-up stage and loop state, below
0x2         FAULT        w1c     bit 0 termination fault, bit 1 swing fault
0x3         LIVE         ro      live codes, below
0x4         TERM_TRIPS   ro      termination trackers, below
0x5         SWING_TRIPS  ro      swing trackers, same layout as TERM_TRIPS
0x6         EMPHASIS     rw      [2:0] emphasis code, reset 7
0x7         THRESHOLD    rw      [5:0] threshold code (swing target), reset 30
0x8         TIMEOUT      rw      [7:0] time-out of a bring-up step in decision pairs, reset 64
0x9         PRBS_ERRORS  ro      [15:0] PRBS7 checker count, saturating; any write clears it
==========  ===========  ======  ===========================================================

Unused bits read 0, and the addresses 0xa to 0xf read 0.

CONTROL
-------

===  ==========  =====  ===============================================================
Bit  Name        Reset  Meaning
===  ==========  =====  ===============================================================
0    start       0      writing 1 restarts bring-up from the termination step (reads 0)
1    background  1      background loop runs after bring-up
2    prbs_gen    0      the PRBS7 generator replaces the core's word on the lines
3    prbs_check  0      the checker counts PRBS7 errors in the core's word
===  ==========  =====  ===============================================================

Every write to CONTROL sets bits 1 to 3, so a start request must carry the bits that should stay
on (for example 0x3 to restart with the background loop enabled).

STATUS
------

=====  =============  ==============================================================
Bits   Name           Meaning
=====  =============  ==============================================================
1:0    stage          0 termination search, 1 swing search, 2 running
2      data_en        the lines carry data
3      term_valid     the termination loop holds a code found by a tracker
4      swing_valid    the swing loop holds a code found by a tracker
5      term_search    a termination search is running
6      swing_search   a swing search is running
=====  =============  ==============================================================

LIVE
----

======  ==========  =================================
Bits    Name        Meaning
======  ==========  =================================
5:0     term_code   live termination code
11:6    mod_code    live modulation DAC code
14:12   emph_code   live emphasis code (0 when forced)
======  ==========  =================================

TERM_TRIPS and SWING_TRIPS
--------------------------

======  ===============  ===============================================
Bits    Name             Meaning
======  ===============  ===============================================
5:0     straight_trip    trip code of the tracker on straight decisions
6       straight_found   that tracker has found a trip code
13:8    swapped_trip     trip code of the tracker on swapped decisions
14      swapped_found    that tracker has found a trip code
======  ===============  ===============================================

A trip code is only meaningful while its found bit is set. A new search clears both found bits.
