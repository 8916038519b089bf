linearised loop on the extracted loop filter
* ==============================================================================
* filter_loop_ac.sp  Open loop gain with the extracted filter cell
* ==============================================================================
* {{ note }}
* point {{ point }}

.lib cornerMOSlv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.lib cornerCAP.lib cap_{{ cap }}
.temp {{ temp }}
.include {{ netlist }}

* Supply, reset low and the pin at the middle of the control range
vsup   vdd  0    {{ vdd }}
vreset low  0    0
vpin   pin  0    0.6

* Phase at the feedback input, in radians
vin    in   0    dc 0 ac 1

* PFD and pump, Icp / 2 pi amperes per radian of reference minus feedback
gpump  0    filt 0 in {{ transconductance }}

* Filter cell
xfilt  low filt pin vdd 0 loop_filter

* VCO, 2 pi Kvco / s
bvco   0    vco  i = {{ vco_slope }}*v(filt)
cvco   vco  0    1

* Divider
ediv   div  0    vco 0 {{ divider_gain }}

* The gate leaks a few nA into filt, so filt is held near 0.6 V through
* 100 MOhm, which puts its pole near 200 Hz. The VCO leak puts that pole
* below 1 mHz.
rfilt  filt pin  1e8
rvco   vco  0    1e15

.ac dec {{ points_per_decade }} {{ start_hz }} {{ stop_hz }}
.end
