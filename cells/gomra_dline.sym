v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=in}
T {IREF} -75 -85 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=DWL dir=in}
T {DWL} -75 -65 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SEN dir=in}
T {SEN} -75 -45 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM0 dir=in}
T {TRIM0} -75 -25 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM1 dir=in}
T {TRIM1} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM2 dir=in}
T {TRIM2} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RST_N dir=in}
T {RST_N} -75 35 0 0 0.15 0.15 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=SAE dir=out}
T {SAE} 75 -85 0 1 0.15 0.15 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=CUT dir=out}
T {CUT} 75 -65 0 1 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ISO dir=out}
T {ISO} 75 -45 0 1 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
T {VDD} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
T {VSS} -75 75 0 0 0.15 0.15 {}
T {@symname} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
