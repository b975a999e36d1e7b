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
L 4 -80 100 80 100 {}
L 4 -80 -80 -80 100 {}
L 4 80 -80 80 100 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PCH_N dir=in}
T {PCH_N} -75 -65 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DWL dir=in}
T {DWL} -75 -45 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SAE dir=in}
T {SAE} -75 -25 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CUT dir=in}
T {CUT} -75 35 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WDEN dir=in}
T {WDEN} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RST_N dir=in}
T {RST_N} -75 15 0 0 0.15 0.15 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=PCHB dir=out}
T {PCHB} 75 -65 0 1 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=WDE dir=out}
T {WDE} 75 -45 0 1 0.15 0.15 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=WLCUT dir=out}
T {WLCUT} 75 -25 0 1 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
T {VDD} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
T {VSS} -75 75 0 0 0.15 0.15 {}
T {@symname} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
