v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TOP dir=inout}
T {TOP} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=OUT dir=out}
T {OUT} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=BOT dir=inout}
T {BOT} -55 74 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=D4 dir=in}
T {D4} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=D3 dir=in}
T {D3} 55 14 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=D2 dir=in}
T {D2} 55 34 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=D1 dir=in}
T {D1} 55 54 0 1 0.15 0.15 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=D0 dir=in}
T {D0} 55 74 0 1 0.15 0.15 {}
