loop gain of the bias reference
* ==============================================================================
* bias_loop.sp  Reference loop broken at the gates of the diode mirror
* ==============================================================================
* {{ note }}
* point {{ point }}

.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.lib cornerCAP.lib cap_{{ cap }}
.temp {{ temp }}
.include {{ netlist }}

* Supply, reset low, outputs into diodes like those of the pump and the VCO
vsup   vdd   0    {{ vdd }}
vreset reset 0    0
xpump  iref  iref vdd vdd sg13_lv_pmos w=24u l=1.5u ng=4
xvco   ivco  ivco vdd vdd sg13_lv_pmos w=36u l=1.5u ng=6

* The inductor closes the loop at DC and the capacitor injects above it
xdut   reset iref ivco preset vdd 0 y ya bias_broken
lbreak y     ya   1e9
cbreak inj   ya   1
vinj   inj   0    dc 0 ac 1

* The zero-current state is a DC solution too
.nodeset v(xdut.x)=0.46 v(xdut.y)=0.46 v(ya)=0.46 v(xdut.vbp)={{ vbp }} v(xdut.vc)=0.6
+ v(xdut.st)=0 v(xdut.t)={{ vdd }}

.ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}

.end
