v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 57.5 -32.5 62.5 -27.5 {name=vb2 dir=out}
L 4 40 -30 60 -30 {}
T {vb2} 35 -36 0 1 0.15 0.15 {}
B 5 57.5 -12.5 62.5 -7.5 {name=vbp dir=out}
L 4 40 -10 60 -10 {}
B 5 57.5 7.5 62.5 12.5 {name=fs dir=out}
L 4 40 10 60 10 {}
T {fs} 35 4 0 1 0.15 0.15 {}
T {vbp} 35 -16 0 1 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd dir=inout}
L 4 -60 10 -40 10 {}
T {vdd} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -40 30 {}
T {vss} -35 24 0 0 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
