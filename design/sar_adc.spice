* rutwake-sar macro
.subckt sar_adc vinp vinn vrefin clk pd dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid ready vdd vss

xcore vinp vinn vrefin smp cmp_clk swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 en cmp_p cmp_n vdd vss sar_core

xctrl clk ctrl_reset cmp_p cmp_n smp cmp_clk swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 en dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid ready vctrl vss sar_ctrl

xpower pd ctrl_reset vctrl en smp cmp_clk swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swp0
+ swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid ready vdd vss sar_power

* control wires
xwire_en en vss cparasitic c=10f
.ends sar_adc
