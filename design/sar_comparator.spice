* Double-tail dynamic comparator, PMOS input pair and an NMOS-fired latch

.subckt sar_comparator inp inn clk outp outn vdd vss

* clock inverter
* pull-up sets the reset edge of MT1, MR1 and MR2
XMCKP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pull-down sets the fire edge
XMCKN clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pre-amplifier
* Near 0 V common mode the tail saturates and sets the pair current; near 0.45 V it is in triode
* with about 0.1 V across it and its resistance sets the current. 1.5 um brings the ss_cold
* decision at 0.45 V to 2.55 ns of capture (2.74 ns at 1 um), and the larger current at 0 V is
* paid for by the wider pair and the 24 fF integration capacitors below.
XMT1 tail clkb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Wide and short for gm/Id at low current density, 3 um2 for about 1.8 mV sigma of threshold
* difference. Bulk at vdd: the body effect raises |Vt| at low common mode, so at 0 V the pair
* stays saturated while dip and din climb to the NMOS threshold where the second stage fires.
* Input capacitance 17 fF in reset and 21 to 22 fF while evaluating, under the 25 fF budget.
* Four fingers, so each side splits into two 10 um halves for the common-centroid quad.
XM1 dip inp tail vdd sg13_lv_pmos w=20u l=0.15u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM2 din inn tail vdd sg13_lv_pmos w=20u l=0.15u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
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
