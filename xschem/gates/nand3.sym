v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.5u wp=0.45u"
}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 0 -30 {}
L 4 -20 30 0 30 {}
A 4 0 0 30 270 180 {}
A 4 34 0 4 0 360 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 38 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 5 -35 0 0 0.2 0.2 {}
T {@wn/@wp} -20 32 0 0 0.15 0.15 {}
