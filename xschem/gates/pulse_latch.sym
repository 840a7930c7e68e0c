v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.3u wp=0.45u"
}
B 4 -30 -30 30 40 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 10 -30 10 {}
L 4 -50 30 -30 30 {}
L 4 30 -20 50 -20 {}
L 4 30 10 50 10 {}
L 4 0 -50 0 -30 {}
L 4 0 40 0 60 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=D dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=G dir=in}
B 5 -52.5 27.5 -47.5 32.5 {name=GB dir=in}
B 5 47.5 -22.5 52.5 -17.5 {name=Q dir=out}
B 5 47.5 7.5 52.5 12.5 {name=QB dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {D} -25 -27 0 0 0.15 0.15 {}
T {G} -25 3 0 0 0.15 0.15 {}
T {GB} -25 23 0 0 0.15 0.15 {}
T {Q} 15 -27 0 0 0.15 0.15 {}
T {QB} 10 3 0 0 0.15 0.15 {}
T {@name} 5 -45 0 0 0.2 0.2 {}
