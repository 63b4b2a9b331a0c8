v {xschem version=3.4.7 file_version=1.2
* no_pins.sym    Symbol drawn without pins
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
T {NOPINS} -30 -4 0 0 0.2 0.2 {}
