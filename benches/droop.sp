* sar_refbuf droop over one conversion, both DACs switched through the worst code
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/sar_bias.spice
.include ../design/sar_refbuf.spice
.include ../design/sar_cdac.spice
.param vdd=1.2 vref=0.8 vcm=0.4
.param lsb={2*vref/1024}

* Code 512 (1000000000) draws the most charge: the MSB pulls the 256-unit
* plate on the P side, then every later decision pulls a plate on the N side,
* whose top plate is still high, so each step recharges the most capacitance.

* supplies and reference
vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}
vboard vrefin_board 0 {vref}
rboard vrefin_board vrefin 50
ven en_in 0 {vdd}
xen en en_in bench_vdd 0 sg13g2_buf_1
xbias en ibias vdd 0 sar_bias
xref vrefin vref ibias en vdd 0 sar_refbuf

* inputs half an LSB above the 511/512 transition
vinput_p source_p 0 {vcm+lsb/4}
vinput_n source_n 0 {vcm-lsb/4}
rinput_p source_p vinp 50
rinput_n source_n vinn 50

* Plain NMOS switches stand in for sar_bootstrap, and the comparator's input
* and the top-plate wire are a lumped load.
vsample sample_in 0 pwl(0 {vdd} 15.625n {vdd} 15.675n 0 96.875n 0 96.925n {vdd})
xsample smp sample_in bench_vdd 0 sg13g2_buf_2
xswitch_p topp smp vinp 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xswitch_n topn smp vinn 0 sg13_lv_nmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_p topp 0 cparasitic c=33f
xload_n topn 0 cparasitic c=33f

* decisions 3 ns after each fire at the rising edges of cycles 3 to 11
vbit_p8 bit_p8 0 pwl(0 0 21.75n 0 21.8n {vdd} 87.5n {vdd} 87.55n 0)
vbit_n7 bit_n7 0 pwl(0 0 28n 0 28.05n {vdd} 87.5n {vdd} 87.55n 0)
vbit_n6 bit_n6 0 pwl(0 0 34.25n 0 34.3n {vdd} 87.5n {vdd} 87.55n 0)
vbit_n5 bit_n5 0 pwl(0 0 40.5n 0 40.55n {vdd} 87.5n {vdd} 87.55n 0)
vbit_n4 bit_n4 0 pwl(0 0 46.75n 0 46.8n {vdd} 87.5n {vdd} 87.55n 0)
vbit_n3 bit_n3 0 pwl(0 0 53n 0 53.05n {vdd} 87.5n {vdd} 87.55n 0)
vbit_n2 bit_n2 0 pwl(0 0 59.25n 0 59.3n {vdd} 87.5n {vdd} 87.55n 0)
vbit_n1 bit_n1 0 pwl(0 0 65.5n 0 65.55n {vdd} 87.5n {vdd} 87.55n 0)
vbit_n0 bit_n0 0 pwl(0 0 71.75n 0 71.8n {vdd} 87.5n {vdd} 87.55n 0)

* bit drivers
xdrive_p8 swp8 bit_p8 bench_vdd 0 sg13g2_buf_1
xdrive_p7 swp7 0 bench_vdd 0 sg13g2_buf_1
xdrive_p6 swp6 0 bench_vdd 0 sg13g2_buf_1
xdrive_p5 swp5 0 bench_vdd 0 sg13g2_buf_1
xdrive_p4 swp4 0 bench_vdd 0 sg13g2_buf_1
xdrive_p3 swp3 0 bench_vdd 0 sg13g2_buf_1
xdrive_p2 swp2 0 bench_vdd 0 sg13g2_buf_1
xdrive_p1 swp1 0 bench_vdd 0 sg13g2_buf_1
xdrive_p0 swp0 0 bench_vdd 0 sg13g2_buf_1
xdrive_n8 swn8 0 bench_vdd 0 sg13g2_buf_1
xdrive_n7 swn7 bit_n7 bench_vdd 0 sg13g2_buf_1
xdrive_n6 swn6 bit_n6 bench_vdd 0 sg13g2_buf_1
xdrive_n5 swn5 bit_n5 bench_vdd 0 sg13g2_buf_1
xdrive_n4 swn4 bit_n4 bench_vdd 0 sg13g2_buf_1
xdrive_n3 swn3 bit_n3 bench_vdd 0 sg13g2_buf_1
xdrive_n2 swn2 bit_n2 bench_vdd 0 sg13g2_buf_1
xdrive_n1 swn1 bit_n1 bench_vdd 0 sg13g2_buf_1
xdrive_n0 swn0 bit_n0 bench_vdd 0 sg13g2_buf_1

* DACs
xdac_p topp vinp smp swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 vref vdd 0 sar_cdac
xdac_n topn vinn smp swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 vref vdd 0 sar_cdac

.control
set num_threads=1
save vref topp topn
tran 10p 110n 0 20p
meas tran settled find v(vref) at=0
meas tran lowest min v(vref) from=0 to=110n
let droop = (settled - lowest)*1e3
echo "droop_mv = $&droop"
.endc

.end
