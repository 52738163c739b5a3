.subckt sar_refbuf vrefin vref ibias en vdd vss

* enable inverter
XMPI enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives six switch gates
XMNI enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* bias mirrors
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 10 uA from sar_bias, long for matching
XMT tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 10 uA tail
XMBL vref ibias vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ 20 uA bleeder, the least pass current

* soft start
* The reference input follows vrefin through a 90 ns RC, so vref approaches
* 0.8 V from below and never overshoots. vrefin supplies about 0.7 pC per wake-up.
XMSS vrefin enb start vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a few kohm beside RSS
XRSS start soft vss rppd w=0.5u l=192u $ 100 kohm
XCSS soft vss cap_cmim w=24.5u l=24.5u $ 0.9 pF, 90 ns with RSS
XMNS soft enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties CSS within 1 us

* input pair
XM1 d1 soft tail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, 8 um2 for offset
XM2 d2 fb tail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, 8 um2 for offset
* The feedback gate sits behind RFB so that a testbench can break the loop at fb.
XRFB vref fb vss rppd w=0.5u l=9.6u $ 5 kohm, pole with the M2 gate near 500 MHz

* current mirrors
XM3 d1 d1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 5 uA, low overdrive
XM4 d2 d2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 5 uA, low overdrive
XM5 dtop d1 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ gain 2
XM6 gate d2 vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ gain 2, saturated at 0.26 V
* The lv NMOS gains about 20 % of current from 0.35 V to 0.8 V of drain voltage even
* at 2 um length, so M8 is cascoded from the stacked diode M7C and sees the drain
* voltage of M7. Without it vref sat up to 30 mV high.
XM7 dm dm vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 10 uA in weak inversion
XM8 casc dm vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matches M7
XM7C dtop dtop dm vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ cascode bias, short for leakage
XM8C gate dtop casc vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matches M7C

* pass device and its replica
* The OTA's load is a diode-connected copy of the pass device, so the gate node's
* resistance is 1/gm of the pass device over 80. The unity-gain frequency then
* stays near 2 to 7 MHz from idle to 1.6 mA while the gate pole rises with the load.
* R9 stretches the mirror above about 5 uA so the OTA's 20 uA reaches 1.6 mA at ss_cold.
XM9 gate gate r9 vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 1/80 of MP
XR9 vdd r9 vss rppd w=0.5u l=30u $ 16 kohm
XMP vref gate vdd vdd sg13_lv_pmos w=64u l=0.2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ 1.6 mA with 0.28 V across at ss_cold, 0.2 um for leakage
XCG gate vss cparasitic c=10f $ gate wire across MP

* power-down
XMPU gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the pass gate at vdd
XMPD1 d1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XMPD2 d2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XMND1 dtop enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMND2 dm enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMND ibias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
* The pass device leaks about 200 nA at ff_hot, which would charge an undriven bank
* toward vdd during a long sleep. MDIS holds vref at vss until en rises.
XMDIS vref enb vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ empties the bank from vdd within 1 us

* decoupling bank
XCBANK vref vss cap_cmim w=25.8u l=25.8u m=1000 $ 1.0 nF

.ends sar_refbuf
