* pin drivers on a bench supply of their own, so their power stays out of the macro's figures

.subckt pin_driver IN OUT VBENCH VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp1 mid IN VBENCH VBENCH sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xn2 OUT mid VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xp2 OUT mid VBENCH VBENCH sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ends

.subckt macro_pins clk_in ce_in we_in a3_in a2_in a1_in a0_in d15_in d14_in d13_in d12_in d11_in d10_in
+ d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in sleep_in
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SLEEP VBENCH VSS
xclk clk_in CLK VBENCH VSS pin_driver
xce ce_in CE VBENCH VSS pin_driver
xwe we_in WE VBENCH VSS pin_driver
xa3 a3_in A3 VBENCH VSS pin_driver
xa2 a2_in A2 VBENCH VSS pin_driver
xa1 a1_in A1 VBENCH VSS pin_driver
xa0 a0_in A0 VBENCH VSS pin_driver
xd15 d15_in D15 VBENCH VSS pin_driver
xd14 d14_in D14 VBENCH VSS pin_driver
xd13 d13_in D13 VBENCH VSS pin_driver
xd12 d12_in D12 VBENCH VSS pin_driver
xd11 d11_in D11 VBENCH VSS pin_driver
xd10 d10_in D10 VBENCH VSS pin_driver
xd9 d9_in D9 VBENCH VSS pin_driver
xd8 d8_in D8 VBENCH VSS pin_driver
xd7 d7_in D7 VBENCH VSS pin_driver
xd6 d6_in D6 VBENCH VSS pin_driver
xd5 d5_in D5 VBENCH VSS pin_driver
xd4 d4_in D4 VBENCH VSS pin_driver
xd3 d3_in D3 VBENCH VSS pin_driver
xd2 d2_in D2 VBENCH VSS pin_driver
xd1 d1_in D1 VBENCH VSS pin_driver
xd0 d0_in D0 VBENCH VSS pin_driver
xsleep sleep_in SLEEP VBENCH VSS pin_driver
.ends
