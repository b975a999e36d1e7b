v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WLEN dir=in}
T {WLEN} -75 -25 0 0 0.15 0.15 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DWL dir=out}
T {DWL} 75 -25 0 1 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 15 0 0 0.15 0.15 {}
T {@symname} 0 -65 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
