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
B 5 -102.5 -52.5 -97.5 -47.5 {name=PCH_N dir=in}
T {PCH_N} -75 -55 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DWL dir=in}
T {DWL} -75 -35 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SAE dir=in}
T {SAE} -75 -15 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=WDEN dir=in}
T {WDEN} -75 5 0 0 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=PCHB dir=out}
T {PCHB} 75 -55 0 1 0.15 0.15 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=WDE dir=out}
T {WDE} 75 -35 0 1 0.15 0.15 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=WLCUTB dir=out}
T {WLCUTB} 75 -15 0 1 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VDD dir=inout}
T {VDD} -75 25 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
T {VSS} -75 45 0 0 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
