v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A0 dir=in}
T {A0} -75 -45 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A1 dir=in}
T {A1} -75 -25 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
T {EN} -75 -5 0 0 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=Y0 dir=out}
T {Y0} 75 -45 0 1 0.15 0.15 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y1 dir=out}
T {Y1} 75 -25 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y2 dir=out}
T {Y2} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=Y3 dir=out}
T {Y3} 75 15 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ENA dir=out}
T {ENA} 75 35 0 1 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
T {VDD} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VSS} -75 35 0 0 0.15 0.15 {}
T {@symname} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
