* plain_whole: plain capacitors in place of a load cell, for the pin measurement's tests
* p1 is expected to measure 1 fF and p2 2 fF by both methods.

.subckt plain_whole p1 p2 vdd gnd
C1 p1 gnd 1f
C2 p2 gnd 2f
.ends plain_whole
