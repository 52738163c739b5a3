.subckt sar_power pd reset vctrl en smp cmp_clk swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready vdd vss

* pd input
xpd_buffer pd_on pd vdd vss sg13g2_buf_2

* switched supply
XMH vctrl pd_on vdd vdd sg13_lv_pmos w=90u l=0.2u ng=18 as=18.6p ad=17.1p ps=107.44u pd=96.84u $ 36 ohm, 11 mV at 0.3 mA, 0.29 uA off at ff_hot
* The bank is a PMOS in inversion with its gate on vss. An NMOS gate would leak ten
* times more while the controller runs (5.4 against 0.5 nA/um2 at ff_hot).
XMB vctrl vss vctrl vctrl sg13_lv_pmos w=10u l=2u ng=1 m=400 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 100 pF, 1.6 pC a period within 16 mV

* held reset
* The ramp charges through RR only once pd falls, so the delay draws no current in
* power-down, and MRN empties it at once when pd rises.
XMRP feed pd_on vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum width, long for leakage
XRR feed ramp vss rppd w=0.5u l=192u $ 100 kohm
XCR ramp vss cap_cmim w=18u l=18u $ 0.49 pF, reset falls 37 to 54 ns after pd, vctrl settles in 19 to 22 ns
XMRN ramp pd_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset rises within 3 ns of pd
xramp_inverter ramp_n ramp vdd vss sg13g2_inv_1
xreset_drive reset ramp_n vdd vss sg13g2_buf_2

* output clamps
* Held on by the delayed reset, the clamps also cover the supply's ramp after pd falls.
XMC_en en reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_smp smp reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_cmp_clk cmp_clk reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp8 swp8 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp7 swp7 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp6 swp6 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp5 swp5 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp4 swp4 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp3 swp3 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp2 swp2 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp1 swp1 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swp0 swp0 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn8 swn8 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn7 swn7 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn6 swn6 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn5 swn5 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn4 swn4 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn3 swn3 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn2 swn2 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn1 swn1 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_swn0 swn0 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout9 dout9 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout8 dout8 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout7 dout7 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout6 dout6 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout5 dout5 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout4 dout4 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout3 dout3 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout2 dout2 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout1 dout1 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dout0 dout0 reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_dvalid dvalid reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC_ready ready reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
.ends sar_power
