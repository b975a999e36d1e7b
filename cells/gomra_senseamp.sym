v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=BL dir=inout}
T {BL} -75 -55 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=BLB dir=inout}
T {BLB} -75 -35 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SAE dir=in}
T {SAE} -75 -15 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ISO dir=in}
T {ISO} -75 5 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=PCHB dir=in}
T {PCHB} -75 25 0 0 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=SO dir=out}
T {SO} 75 -55 0 1 0.15 0.15 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=SOB dir=out}
T {SOB} 75 -35 0 1 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VDD dir=inout}
T {VDD} -75 45 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VSS dir=inout}
T {VSS} -75 65 0 0 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
