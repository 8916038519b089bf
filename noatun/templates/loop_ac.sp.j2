linearised loop of the clock multiplier
* ==============================================================================
* loop_ac.sp  Open loop gain broken at the divider output
* ==============================================================================
* {{ note }}
* point {{ point }}

.lib cornerRES.lib res_{{ res }}
.lib cornerCAP.lib cap_{{ cap }}
.temp {{ temp }}

* Phase at the feedback input, in radians
vin    in   0    dc 0 ac 1

* PFD and pump, Icp / 2 pi amperes per radian of reference minus feedback
gpump  0    filt 0 in {{ transconductance }}

* Filter
xr     filt mid  0 rppd w={{ resistor.width_um }}u l={{ resistor.length_um }}u b=0 m=1
{% for unit in range(c1.units) %}
xc1_{{ unit }} mid  0    cap_cmim w={{ c1.side_um }}u l={{ c1.side_um }}u
{% endfor %}
{% for unit in range(c2.units) %}
xc2_{{ unit }} filt 0    cap_cmim w={{ c2.side_um }}u l={{ c2.side_um }}u
{% endfor %}

* VCO, 2 pi Kvco / s
bvco   0    vco  i = {{ vco_slope }}*v(filt)
cvco   vco  0    1

* Divider
ediv   div  0    vco 0 {{ divider_gain }}

* The filter and VCO nodes have no DC path of their own. The leaks put the
* extra poles below 1 mHz.
rfilt  filt 0    1e15
rvco   vco  0    1e15

.ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
.end
