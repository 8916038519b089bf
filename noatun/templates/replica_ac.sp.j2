replica loop gain of the charge pump
* ==============================================================================
* replica_ac.sp  Replica loop broken at the amplifier's replica inputs
* ==============================================================================
* {{ note }}
* point {{ point }}

.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.lib cornerCAP.lib cap_{{ cap }}
.temp {{ temp }}
.include {{ netlist }}

* Supply, reference, control voltage, code and switch state
vsup   vdd   0    {{ vdd }}
iref   iref  0    {{ reference }}
vout   out   0    {{ control }}
vup    up    0    {{ up }}
vdn    dn    0    {{ dn }}
vp0    pump0 0    {{ pump0 }}
vp1    pump1 0    {{ pump1 }}

* The inductor closes the loop at DC and the capacitor injects above it
xdut   up dn pump0 pump1 iref out vdd 0 rep repa charge_pump_broken
lbreak rep   repa 1e9
cbreak inj   repa 1
vinj   inj   0    dc 0 ac 1

.ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}

.end
