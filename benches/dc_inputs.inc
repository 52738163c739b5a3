* DC set, eight levels over +-90 % of full scale, one a frame from the first conversion
* Each level is applied 22 ns after the previous sampling instant and settles
* long before the next tracking phase starts. adc_tt starts at ready and samples first
* at 23 ns, so first_change, 78 ns before that instant, is negative.
.param in0=-0.72 in1=-0.5143 in2=-0.3086 in3=-0.1029 in4=0.1029 in5=0.3086 in6=0.5143 in7=0.72
.param first_change=-55n frame=100n edge=1n

vinput_p source_p 0 pwl(0 {vcm+in0/2}
+ {first_change+1*frame} {vcm+in0/2} {first_change+1*frame+edge} {vcm+in1/2}
+ {first_change+2*frame} {vcm+in1/2} {first_change+2*frame+edge} {vcm+in2/2}
+ {first_change+3*frame} {vcm+in2/2} {first_change+3*frame+edge} {vcm+in3/2}
+ {first_change+4*frame} {vcm+in3/2} {first_change+4*frame+edge} {vcm+in4/2}
+ {first_change+5*frame} {vcm+in4/2} {first_change+5*frame+edge} {vcm+in5/2}
+ {first_change+6*frame} {vcm+in5/2} {first_change+6*frame+edge} {vcm+in6/2}
+ {first_change+7*frame} {vcm+in6/2} {first_change+7*frame+edge} {vcm+in7/2})
vinput_n source_n 0 pwl(0 {vcm-in0/2}
+ {first_change+1*frame} {vcm-in0/2} {first_change+1*frame+edge} {vcm-in1/2}
+ {first_change+2*frame} {vcm-in1/2} {first_change+2*frame+edge} {vcm-in2/2}
+ {first_change+3*frame} {vcm-in2/2} {first_change+3*frame+edge} {vcm-in3/2}
+ {first_change+4*frame} {vcm-in3/2} {first_change+4*frame+edge} {vcm-in4/2}
+ {first_change+5*frame} {vcm-in4/2} {first_change+5*frame+edge} {vcm-in5/2}
+ {first_change+6*frame} {vcm-in5/2} {first_change+6*frame+edge} {vcm-in6/2}
+ {first_change+7*frame} {vcm-in6/2} {first_change+7*frame+edge} {vcm-in7/2})
rinput_p source_p vinp 50
rinput_n source_n vinn 50
