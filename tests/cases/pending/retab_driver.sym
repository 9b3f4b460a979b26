v {xschem version=3.4.6 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IN dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=IBIAS dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=TRACK dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -30 -6 0 0 0.3 0.3 {}
