v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=0.3u wp=0.45u l=0.13u"
}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 19 0 4 0 360 {}
L 4 -40 0 -20 0 {}
L 4 23 0 40 0 {}
L 4 0 -40 0 -12 {}
L 4 0 12 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 5 -35 0 0 0.2 0.2 {}
T {@wn/@wp/@l} -20 25 0 0 0.15 0.15 {}
