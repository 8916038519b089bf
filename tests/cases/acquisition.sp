averaged acquisition model of the loop
* ==============================================================================
* acquisition.sp  Second simulation of the averaged acquisition model
* ==============================================================================
* The test puts the loop parameters and the start error in the header.

* Phase error in radians, reference minus feedback
bphase 0     theta i = -2*pi*kvco*v(filt)/divide
ctheta theta 0     1

* PFD and pump, held at the pump current beyond one cycle of phase error
bpump  0     filt  i = icp*min(1, max(-1, v(theta)/(2*pi)))

* Filter
rfilt  filt  mid   {r}
cone   mid   0     {c1}
ctwo   filt  0     {c2}

.ic v(filt)={start} v(mid)={start} v(theta)=0
.tran 0.1n {span} 0 0.1n uic
.end
