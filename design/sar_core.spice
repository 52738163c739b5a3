* rutwake-sar analog core
.subckt sar_core vinp vinn vrefin smp cmp_clk swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 en cmp_p cmp_n vdd vss

* sampling
xswitch_p vinp topp smp vdd vss sar_bootstrap
xswitch_n vinn topn smp vdd vss sar_bootstrap

* capacitive DACs
xdac_p topp vinp smp swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0 vref vdd vss sar_cdac
xdac_n topn vinn smp swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 vref vdd vss sar_cdac

* comparator
xcomparator topp topn cmp_clk cmp_p cmp_n vdd vss sar_comparator

* reference
xbias en ibias vdd vss sar_bias
xrefbuf vrefin vref ibias en vdd vss sar_refbuf

* wire loads
* Top plates run from the switch across the array to the comparator, about 150 um of Metal3 each.
xwire_topp topp vss cparasitic c=8f
xwire_topn topn vss cparasitic c=8f
xwire_vref vref vss cparasitic c=60f
xwire_smp smp vss cparasitic c=10f
xwire_clock cmp_clk vss cparasitic c=6f
xwire_cmp_p cmp_p vss cparasitic c=4f
xwire_cmp_n cmp_n vss cparasitic c=4f
.ends sar_core
