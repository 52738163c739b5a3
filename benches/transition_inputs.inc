* Inputs 0.05 mV above the 512 and 768 transitions, between the two ends of the DC set,
* then both ends of full scale less 20 mV
* The ends of the DC set give the two-point fit, so the middle codes and the
* full-scale codes are judged against the converter's own gain.
.param in0=-0.72 in1=0.00005 in2=0.40005 in3=0.72 in4=0.78 in5=-0.78
.param first_change=1.47u frame=100n edge=1n

vinput_p source_p 0 pwl(0 {vcm+in0/2}
+ {first_change+1*frame} {vcm+in0/2} {first_change+1*frame+edge} {vcm+in1/2}
+ {first_change+2*frame} {vcm+in1/2} {first_change+2*frame+edge} {vcm+in2/2}
+ {first_change+3*frame} {vcm+in2/2} {first_change+3*frame+edge} {vcm+in3/2}
+ {first_change+4*frame} {vcm+in3/2} {first_change+4*frame+edge} {vcm+in4/2}
+ {first_change+5*frame} {vcm+in4/2} {first_change+5*frame+edge} {vcm+in5/2})
vinput_n source_n 0 pwl(0 {vcm-in0/2}
+ {first_change+1*frame} {vcm-in0/2} {first_change+1*frame+edge} {vcm-in1/2}
+ {first_change+2*frame} {vcm-in1/2} {first_change+2*frame+edge} {vcm-in2/2}
+ {first_change+3*frame} {vcm-in2/2} {first_change+3*frame+edge} {vcm-in3/2}
+ {first_change+4*frame} {vcm-in3/2} {first_change+4*frame+edge} {vcm-in4/2}
+ {first_change+5*frame} {vcm-in4/2} {first_change+5*frame+edge} {vcm-in5/2})
rinput_p source_p vinp 50
rinput_n source_n vinn 50
