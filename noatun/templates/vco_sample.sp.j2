VCO mismatch sample
* ==============================================================================
* vco_sample.sp  Frequency of one band code under mismatch
* ==============================================================================
* {{ note }}
* {{ point }}

.param band0={{ band0 }} band1={{ band1 }} band2={{ band2 }} control={{ control }}

* A ring has no stable DC solution near its balance point, and the DC
* solution of a drawn ring with the bias cell was found to fail at 1.32 V and
* -40 C in the ss process. 1 TOhm from every node to ground lets it converge.
.option rshunt=1e12

* Supplies, the VCO on a source of its own. That source dips to half for
* 100 ps at the start, so that the ring leaves its balance point. A start
* from 0 V was found to pull the bias cell off its running point for tens of
* ns through the ivco pin.
vsup   vdd   0 {vdd}
vsupv  vddv  0 pwl(0 {vdd} 10p {0.5*vdd} 100p {0.5*vdd} 200p {vdd})
vreset reset 0 0
viref  iref  vdd 0

* The bias cell has a zero-current state as well, which a DC solution can
* find, so its loop is started near the running point
.nodeset v(xbias.x)=0.46 v(xbias.y)=0.46 v(xbias.vbp)={vdd - 0.6} v(xbias.vc)=0.6
+ v(xbias.st)=0 v(xbias.t)={vdd}

* Band code and control voltage
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vctrl  ctrl  0 {control}

* Devices
xbias  reset iref ivco preset vdd 0 bias
xdut   band0 band1 band2 ctrl ivco out vddv 0 vco

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 14n 0 10p
wrdata sample.txt v(out) v(vddv) v(ctrl) i(vsupv)
quit
.endc

.end
