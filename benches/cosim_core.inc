* sar_core on transistors, sar_ctrl co-simulated in Icarus behind kit cells

.include ../design/sar_core.spice
.include ../design/sar_bootstrap.spice
.include ../design/sar_cdac.spice
.include ../design/sar_comparator.spice
.include ../design/sar_refbuf.spice
.include ../design/sar_bias.spice
.include ../design/sar_power.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vrefin_source 0 {vref}
rreference vrefin_source vrefin 50

* clock and power-down from the bench
vclock clock_source 0 pulse(0 {vdd} 0 30p 30p 3.095n 6.25n)
rclock clock_source clock_line 50
xclock_pin clk clock_line vdd vss sg13g2_buf_2
xpd_pin pd pd_line vdd vss sg13g2_buf_2
rpd pd_source pd_line 50

* converter
xcore vinp vinn vrefin smp cmp_clk swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 en cmp_p cmp_n vdd vss sar_core

* capture buffers, as at the controller's inputs
xcapture_p decision_p cmp_p vdd vss sg13g2_buf_4
xcapture_n decision_n cmp_n vdd vss sg13g2_buf_4

* Bridge and co-simulation delays are set to 1 ps, since the kit cells around them carry the
* real delays. d_cosim delays every output by 1 ns unless its own delay is given.
* The controller's reset is controller_pd, which each deck drives.
ato_digital [clk controller_pd decision_p decision_n] [digital_clk digital_pd digital_p digital_n] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

actrl [digital_clk digital_pd digital_p digital_n]
+ [digital_smp digital_fire sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ digital_en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 digital_dvalid digital_ready] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/sar_ctrl.vvp"] delay=1p

ato_analog [digital_smp digital_fire digital_en sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0]
+ [smp_line fire_line en_line p8 p7 p6 p5 p4 p3 p2 p1 p0 n8 n7 n6 n5 n4 n3 n2 n1 n0] to_analog
ato_outputs [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 digital_dvalid digital_ready]
+ [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* output cells, as in the controller
xsmp_drive smp smp_line vdd vss sg13g2_buf_4
xfire_drive cmp_clk fire_line vdd vss sg13g2_buf_4
xen_drive en en_line vdd vss sg13g2_buf_2
xdrive_p8 swp8 p8 vdd vss sg13g2_buf_2
xdrive_p7 swp7 p7 vdd vss sg13g2_buf_2
xdrive_p6 swp6 p6 vdd vss sg13g2_buf_2
xdrive_p5 swp5 p5 vdd vss sg13g2_buf_2
xdrive_p4 swp4 p4 vdd vss sg13g2_buf_2
xdrive_p3 swp3 p3 vdd vss sg13g2_buf_2
xdrive_p2 swp2 p2 vdd vss sg13g2_buf_2
xdrive_p1 swp1 p1 vdd vss sg13g2_buf_2
xdrive_p0 swp0 p0 vdd vss sg13g2_buf_2
xdrive_n8 swn8 n8 vdd vss sg13g2_buf_2
xdrive_n7 swn7 n7 vdd vss sg13g2_buf_2
xdrive_n6 swn6 n6 vdd vss sg13g2_buf_2
xdrive_n5 swn5 n5 vdd vss sg13g2_buf_2
xdrive_n4 swn4 n4 vdd vss sg13g2_buf_2
xdrive_n3 swn3 n3 vdd vss sg13g2_buf_2
xdrive_n2 swn2 n2 vdd vss sg13g2_buf_2
xdrive_n1 swn1 n1 vdd vss sg13g2_buf_2
xdrive_n0 swn0 n0 vdd vss sg13g2_buf_2

* The kit's isolation well has a second operating point with the well below vss, so
* both switch wells start at vss.
.ic v(xcore.xswitch_p.bottom)=0 v(xcore.xswitch_n.bottom)=0

* With smp low at power-up the top plates and both bootstrap capacitors float on
* capacitors and off devices, and the operating point fails. A 1 Tohm shunt on
* every node stands in for junction leakage and moves a held plate by under 1 uV.
.option rshunt=1e12
