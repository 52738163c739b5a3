* Double-tail dynamic comparator with a PMOS input pair

.subckt sar_comparator inp inn clk outp outn vdd vss

* clock inverter
* pull-up sets the reset edge of MT1, MR1 and MR2
XMCKP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pull-down sets the fire edge
XMCKN clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pre-amplifier
* Narrow on purpose. Near 0 V common mode the tail saturates and sets the pair current, which keeps
* the pair out of strong inversion at ff_hot, where the integration window is shortest.
XMT1 tail clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Wide and short for gm/Id at low current density, 2.4 um2 for about 2 mV of threshold mismatch.
* The bulk stays at vdd, so the body effect raises |Vt| at low common mode and widens the range
* over which the pair stays saturated while dip and din rise.
XM1 dip inp tail vdd sg13_lv_pmos w=16u l=0.15u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM2 din inn tail vdd sg13_lv_pmos w=16u l=0.15u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* empties about 60 fF within the 0.5 ns reset at ss_cold
XMR1 dip clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 din clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 20 fF integration capacitors, sized for the noise at ff_hot and 0 V common mode
XCP dip vss cap_cmim w=3.6u l=3.6u
XCN din vss cap_cmim w=3.6u l=3.6u

* latch
* Weak tail. Until dip and din rise, M7 and M8 hold the latch high and this current only
* flows from vdd to vss, so it sets most of the energy of a decision.
XMT2 tail2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long channel for matching, since their offset reaches the input divided only by the pre-amplifier gain
XM3 lp ln tail2 vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 ln lp tail2 vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* regenerative pull-up
XM5 lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Strong against MT2, so the latch regenerates only when dip and din approach vdd - |Vtp| and the
* pre-amplifier has built its gain. They also reset lp and ln, and their gates add to the 20 fF.
XM7 lp din vdd vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM8 ln dip vdd vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* output inverters
* weak PMOS keeps the trip point low, away from the common-mode dip of lp and ln before regeneration
XMOP1 outp lp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON1 outp lp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP2 outn ln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON2 outn ln vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XWINP inp vss cparasitic c=0.5f
XWINN inn vss cparasitic c=0.5f
XWCLKB clkb vss cparasitic c=1f
XWTAIL tail vss cparasitic c=1f
XWDIP dip vss cparasitic c=1f
XWDIN din vss cparasitic c=1f
XWLP lp vss cparasitic c=0.5f
XWLN ln vss cparasitic c=0.5f

.ends sar_comparator
