two pole return ratio
* ==============================================================================
* replica_two_pole.sp  Known replica-style loop for the margin measurement
* ==============================================================================
* -v(rep)/v(repa) = 100/((1 + s/p1)(1 + s/p2)) with p1 = 2 pi 10 kHz and
* p2 = 2 pi 1.5 MHz, whose 0 dB point is at 866.0 kHz with a margin of 60.66 deg.

vinj   inj  0    dc 0 ac 1
cbreak inj  repa 1
lbreak rep  repa 1e9

* First stage, gm 1 mS into 10 kOhm and 1.59155 nF
g1     0    a    repa 0 1m
r1     a    0    10k
c1     a    0    1.59155n

* Second stage, inverting, gm 1 mS into 10 kOhm and 10.6103 pF
g2     rep  0    a    0 1m
r2     rep  0    10k
c2     rep  0    10.6103p

.ac dec 40 1e2 1e10
.end
