* pin drivers on a bench supply of their own, so their power stays out of the macro's figures

.subckt pin_driver IN OUT VBENCH VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp1 mid IN VBENCH VBENCH sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
xn2 OUT mid VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xp2 OUT mid VBENCH VBENCH sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
.ends

.model pin_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.subckt macro_pins clk_d ce_d we_d a3_d a2_d a1_d a0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d sleep_d
+ CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SLEEP VBENCH VSS
abridge [clk_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d sleep_d]
+ [clk_s ce_s we_s a3_s a2_s a1_s a0_s d15_s d14_s d13_s d12_s d11_s d10_s d9_s d8_s
+ d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s sleep_s] pin_bridge
xclk clk_s CLK VBENCH VSS pin_driver
xce ce_s CE VBENCH VSS pin_driver
xwe we_s WE VBENCH VSS pin_driver
xa3 a3_s A3 VBENCH VSS pin_driver
xa2 a2_s A2 VBENCH VSS pin_driver
xa1 a1_s A1 VBENCH VSS pin_driver
xa0 a0_s A0 VBENCH VSS pin_driver
xd15 d15_s D15 VBENCH VSS pin_driver
xd14 d14_s D14 VBENCH VSS pin_driver
xd13 d13_s D13 VBENCH VSS pin_driver
xd12 d12_s D12 VBENCH VSS pin_driver
xd11 d11_s D11 VBENCH VSS pin_driver
xd10 d10_s D10 VBENCH VSS pin_driver
xd9 d9_s D9 VBENCH VSS pin_driver
xd8 d8_s D8 VBENCH VSS pin_driver
xd7 d7_s D7 VBENCH VSS pin_driver
xd6 d6_s D6 VBENCH VSS pin_driver
xd5 d5_s D5 VBENCH VSS pin_driver
xd4 d4_s D4 VBENCH VSS pin_driver
xd3 d3_s D3 VBENCH VSS pin_driver
xd2 d2_s D2 VBENCH VSS pin_driver
xd1 d1_s D1 VBENCH VSS pin_driver
xd0 d0_s D0 VBENCH VSS pin_driver
xsleep sleep_s SLEEP VBENCH VSS pin_driver
.ends
