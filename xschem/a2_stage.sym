v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=x1 dir=in}
L 4 -60 -40 -40 -40 {}
T {x1} -35 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=x2 dir=inout}
L 4 -60 -20 -40 -20 {}
T {x2} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=z dir=inout}
L 4 -60 0 -40 0 {}
T {z} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vb2 dir=in}
L 4 -60 20 -40 20 {}
T {vb2} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vss dir=inout}
L 4 -60 40 -40 40 {}
T {vss} -35 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=fs dir=in}
L 4 -60 60 -40 60 {}
T {fs} -35 54 0 0 0.15 0.15 {}
T {@symname} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
