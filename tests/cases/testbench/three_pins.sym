v {xschem version=3.4.7 file_version=1.2
* three_pins.sym    Symbol with three pins out of name order
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=OUT dir=out}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=IN dir=in}
L 4 60 0 40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
