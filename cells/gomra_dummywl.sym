v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ENA dir=in}
T {ENA} -75 -35 0 0 0.15 0.15 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=DWL dir=out}
T {DWL} 75 -35 0 1 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
T {VDD} -75 5 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
T {VSS} -75 25 0 0 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
