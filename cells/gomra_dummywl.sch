v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=ENA}
C {opin.sym} -600 -670 0 0 {name=p2 lab=DWL}
C {iopin.sym} -600 -640 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -610 0 0 {name=p4 lab=VSS}
T {Every stage copies the path from the low predecoder's enable ENA to a selected wordline: one predecoder gate and line, one wordline driver behind the supply switch, and a wordline's load. ENA is taken from the low predecoder itself, so the enable delay is shared rather than copied and DWL sees the same enable edge as the wordlines} -600 -560 0 0 0.25 0.25 {}
T {PREDECODER LINE} -400 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MPPBE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -420 200 0 0 {name=l82 lab=ENA}
C {lab_pin.sym} -380 230 0 1 {name=l83 lab=PB}
C {lab_pin.sym} -380 200 0 1 {name=l84 lab=VDD}
T {predecoder NAND3 with its address inputs selected, its two PMOS off} -400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=MPPBH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -320 200 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} -280 230 0 1 {name=l87 lab=PB}
C {lab_pin.sym} -280 200 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 200 0 0 {name=MPPBL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -220 200 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} -180 230 0 1 {name=l91 lab=PB}
C {lab_pin.sym} -180 200 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MNPBE l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l93 lab=PB}
C {lab_pin.sym} -420 300 0 0 {name=l94 lab=ENA}
C {lab_pin.sym} -380 330 0 1 {name=l95 lab=PBN1}
C {lab_pin.sym} -380 300 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 390 0 0 {name=MNPBH l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 360 0 1 {name=l97 lab=PBN1}
C {lab_pin.sym} -420 390 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} -380 420 0 1 {name=l99 lab=PBN2}
C {lab_pin.sym} -380 390 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 480 0 0 {name=MNPBL l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 1 {name=l101 lab=PBN2}
C {lab_pin.sym} -420 480 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} -380 510 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} -380 480 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=MPP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -120 200 0 0 {name=l106 lab=PB}
C {lab_pin.sym} -80 230 0 1 {name=l107 lab=P}
C {lab_pin.sym} -80 200 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l109 lab=P}
C {lab_pin.sym} -120 300 0 0 {name=l110 lab=PB}
C {lab_pin.sym} -80 330 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l112 lab=VSS}
T {as the predecoder line driver} -80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPPL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l114 lab=P}
C {lab_pin.sym} 120 230 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 120 200 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNPL1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 80 300 0 0 {name=l118 lab=P}
C {lab_pin.sym} 120 330 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l120 lab=VSS}
T {gates of the other three wordline NAND2 inputs on a predecoder line} 100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MPPL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 230 200 0 0 {name=l122 lab=P}
C {lab_pin.sym} 270 230 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 270 200 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MNPL2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 230 300 0 0 {name=l126 lab=P}
C {lab_pin.sym} 270 330 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 270 300 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPPL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l130 lab=P}
C {lab_pin.sym} 420 230 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNPL3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l134 lab=P}
C {lab_pin.sym} 420 330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l136 lab=VSS}
C {capa.sym} 550 250 0 0 {name=CP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 550 220 0 0 {name=l137 lab=P}
C {lab_pin.sym} 550 280 0 0 {name=l138 lab=VSS}
T {estimated predecoder line wire, as the decoder's} 570 250 0 0 0.2 0.2 {}
T {WORDLINE DRIVER} -400 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 700 0 0 {name=MPDA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} -420 700 0 0 {name=l140 lab=P}
C {lab_pin.sym} -380 730 0 1 {name=l141 lab=DWLB}
C {lab_pin.sym} -380 700 0 1 {name=l142 lab=VDD}
T {wordline NAND2 with its high predecoder input selected; nothing cuts DWL} -400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 700 0 0 {name=MPDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} -320 700 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} -280 730 0 1 {name=l145 lab=DWLB}
C {lab_pin.sym} -280 700 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=MNDA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 770 0 1 {name=l147 lab=DWLB}
C {lab_pin.sym} -420 800 0 0 {name=l148 lab=P}
C {lab_pin.sym} -380 830 0 1 {name=l149 lab=DWLN}
C {lab_pin.sym} -380 800 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 890 0 0 {name=MNDB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 860 0 1 {name=l151 lab=DWLN}
C {lab_pin.sym} -420 890 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} -380 920 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} -380 890 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=MPDSW l=0.13u w=6.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} -220 700 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} -180 730 0 1 {name=l157 lab=DVWL}
C {lab_pin.sym} -180 700 0 1 {name=l158 lab=VDD}
T {as the wordline supply switch, held on} -180 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPDWL l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l159 lab=DVWL}
C {lab_pin.sym} -20 700 0 0 {name=l160 lab=DWLB}
C {lab_pin.sym} 20 730 0 1 {name=l161 lab=DWL}
C {lab_pin.sym} 20 700 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNDWL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l163 lab=DWL}
C {lab_pin.sym} -20 800 0 0 {name=l164 lab=DWLB}
C {lab_pin.sym} 20 830 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l166 lab=VSS}
T {as the wordline driver} 20 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNDCUT l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l167 lab=DWL}
C {lab_pin.sym} 180 800 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 220 830 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l170 lab=VSS}
T {drain of the wordline cut device, held off} 220 840 0 0 0.2 0.2 {}
T {WORDLINE LOAD} 400 600 0 0 0.3 0.3 {}
T {32 access gates of 0.15/0.5, as on every wordline} 400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNLOAD l=0.5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 380 750 0 0 {name=l172 lab=DWL}
C {lab_pin.sym} 420 780 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l174 lab=VSS}
T {16 fingers of 0.15 um for the access gates on a stored 0, whose channel forms as the wordline rises} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNLOADH l=0.5u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l181 lab=DWL}
C {lab_pin.sym} 420 930 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l183 lab=VSS}
T {16 fingers for the access gates between a precharged bitline and a stored 1, which stay off and load the wordline with their overlap only} 440 940 0 0 0.2 0.2 {}
C {capa.sym} 700 750 0 0 {name=CWL m=1 value=11f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 720 0 0 {name=l175 lab=DWL}
C {lab_pin.sym} 700 780 0 0 {name=l176 lab=VSS}
T {a drawn wordline carries 1.0 (edge row) to 1.8 fF of wire in each of the 16 extracted columns. The dummy takes the light end, less about 5 fF of phase control and delay line inputs, because its start from ENA already trails a wordline by about 20 ps} 720 750 0 0 0.2 0.2 {}
