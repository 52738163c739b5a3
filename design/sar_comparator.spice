* Double-tail dynamic comparator, PMOS input pair and an NMOS-fired latch

.subckt sar_comparator inp inn clk outp outn vdd vss

* clock inverter
* pull-up sets the reset edge of MT1, MR1 and MR2
XMCKP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Pull-down sets the fire edge. It also drives MT2 and the neutralising capacitors, and 1.5 um
* brings the ss_cold capture at 0.45 V back to 2.58 ns on the schematic (2.61 ns at 1 um).
XMCKN clkb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* pre-amplifier
* Near 0 V common mode the tail saturates and sets the pair current; near 0.45 V it is in triode
* with about 0.1 V across it and its resistance sets the current. 1.5 um and the larger current
* at 0 V are paid for by the integration capacitors below. 1.8 um cut the ss_cold capture to
* 2.44 ns but raised the offset step's sigma on the schematic from 0.63 to 0.79 mV, since the
* pair then runs at a higher overdrive at 0 V than at 0.4 V.
XMT1 tail clkb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Holds the tail at vss in reset. Left floating, the tail leaked down towards the inputs by an
* amount that depended on temperature and on how long the comparator had rested, so each fire
* started from another level and the first fire after a rest moved both plates by 1 to 3 mV.
* Held at vss the pair is off in reset and draws nothing: its gates sit at or above its source.
XMT2 tail clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The rising tail kicks both top plates through these gates, so their area is kept to what the
* offset needs: 2.1 um2 for about 2.1 mV sigma of threshold difference. Over 30 samples the
* drawn cell gives an offset sigma of 2.3 mV and a step sigma of 0.39 mV (3.2 and 0.63 mV on
* the schematic, which has one device a side where the drawn cell has four). Short for gm/Id
* at low current density.
* Bulk at vdd: the body effect raises |Vt| at low common mode, so at 0 V the pair stays
* saturated while dip and din climb to the NMOS threshold where the second stage fires.
* Four fingers, so each side splits into two 7 um halves for the common-centroid quad.
XM1 dip inp tail vdd sg13_lv_pmos w=14u l=0.15u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XM2 din inn tail vdd sg13_lv_pmos w=14u l=0.15u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
* Neutralising capacitors, 4.6 fF from each input to clkb. clkb falls as the tail rises, so they
* take back the charge that the tail couples into the plates through the pair. Over the
* integration window the common-mode kick on two 1.15 pF plates falls from 4 to 5 mV to within
* 0.4 mV at every corner and common mode. Input capacitance with them is 17 to 18 fF in reset
* and 19 to 20 fF while evaluating, under the 25 fF budget.
XCNP inp clkb cap_cmim w=1.7u l=1.7u
XCNN inn clkb cap_cmim w=1.7u l=1.7u
* Empty about 50 fF from near vdd within the 0.5 ns reset at ss_cold, and turn M7 and M8 off
* early so the precharge of lp and ln is not fought; outputs reset in 0.35 ns at ss_cold.
XMR1 dip clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMR2 din clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 24 fF integration capacitors, which with the 20 fF of M7 and M8 gates and the pair drains
* set the integration window; sized for the noise at ff_hot and 0 V common mode
XCP dip vss cap_cmim w=4u l=4u
XCN din vss cap_cmim w=4u l=4u

* second stage
* NMOS inputs of the second stage. The faster-rising drain (din for inp > inn) discharges sp
* and then lp. Their threshold difference reaches the input divided by the pre-amplifier gain,
* about 4 at 0 V and 5 at 0.4 V common mode, so it is the main source of the offset step
* between those common modes: 2.4 um2 gives about 2.5 mV sigma each (3.5 mV for the pair) and
* a step sigma near 0.35 mV. Their gates are part of the integration capacitance.
XM7 sp din vss vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM8 sn dip vss vss sg13_lv_nmos w=8u l=0.3u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* cross-coupled NMOS, stacked on M7 and M8 so that all their current is steered by dip and din;
* a 5 mV step on one gate moves the input offset by about 0.2 mV at every common mode
XM3 lp ln sp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 ln lp sn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Equalises sp and sn in reset. Both float while dip and din are low, and they kept the last
* decision's imbalance into the next fire, so bit 8 leaned towards the MSB's decision by about
* 2.5 mV at tt and ss_cold and skipped codes 767 and 256 once the kick was common-mode.
XMEQ sp clk sn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cross-coupled pull-up, restores the losing side to vdd; small, since it only acts after lp and
* ln have fallen by |Vtp| and the decision is made
XM5 lp ln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 ln lp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* precharge of lp and ln in reset, which takes the outputs low
XMP1 lp clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP2 ln clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output inverters
* Weak PMOS keeps the trip point low, below the common-mode dip of lp and ln before the latch
* restores the losing side (the losing output peaks at 0.2 V at ff_hot and 0 V common mode).
XMOP1 outp lp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON1 outp lp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP2 outn ln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON2 outn ln vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sar_comparator
