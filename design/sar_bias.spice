.subckt sar_bias en ibias vdd vss

* enable inverter
XMPI enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives three switch gates
XMNI enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum

* beta multiplier
XMN1 na na vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, near weak inversion at 4.6 uA
XMN2 nb na nr vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ eight units
XR1 nr nf vss rppd w=1u l=80u $ 20 kohm sets 4.6 uA at tt
XMP1 na nb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, long for matching
XMP2 nb nb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, long for matching

* output
XMPO ibias nb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ two units, 9.2 uA at tt

* start-up
* MSP keeps ns high while the core carries no current, and MS then pulls the
* PMOS gates down and the NMOS gates up. Once the core runs, MSN holds ns low.
XMSP ns enb vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.2 to 0.5 uA, weak against MSN
XMSN ns na vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, sinks 8 times MSP at ff_cold
XMS nb ns na vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start-up within 70 ns, short for leakage

* power-down
* Held at vdd with its gate at vss, the 1 um long MN2 would leak about 1 uA at
* ff_hot, so the resistor's foot opens in power-down.
XMNF nf en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ under 1 mV drop, short for leakage
XMPD nb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XMND1 na enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XMND2 ns enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum

.ends sar_bias
