.subckt sar_refbuf vrefin vref ibias en vdd vss

* enable inverter
XMPI enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNI enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMT tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMBL vref ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* soft start
XMSS vrefin enb start vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSS start soft vss rppd w=0.5u l=192u
XCSS soft vss cap_cmim w=24.5u l=24.5u
XMNS soft enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair
XM1 d1 soft tail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 d2 fb tail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRFB vref fb vss rppd w=0.5u l=38u

* current mirrors
XM3 d1 d1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4 d2 d2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM5 dtop d1 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM6 gate d2 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM7 dm dm vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM8 casc dm vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM7C dtop dtop dm vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM8C gate dtop casc vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* pass device and its replica
XM9 gate gate r9 vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XR9 vdd r9 vss rppd w=0.5u l=30u
XMP vref gate vdd vdd sg13_lv_pmos w=64u l=0.2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XCG gate vss cparasitic c=10f


* power-down
XMPU gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD1 d1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2 d2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND1 dtop enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND2 dm enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND ibias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDIS vref enb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* decoupling bank
XCBANK vref vss cap_cmim w=25.8u l=25.8u m=1000

.ends sar_refbuf
