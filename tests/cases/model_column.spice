* a made-up extracted column for the model's parser tests
.subckt gomra_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL SAE VSS
X0 BL WL0 q0 VSS sg13_lv_nmos w=0.15u l=0.5u
Cw0 WL0 VSS 1.0e-15
Cw1 WL1 VSS 1.5e-15
Cw2 WL2 VSS 1.5e-15
Cw3 WL3 VSS 1.2e-15
Cw4 WL4 VSS 1.0e-15
Cw5 WL5 VSS 1.0e-15
Cw6 WL6 VSS 1.0e-15
Cw7 WL7 VSS 1.0e-15
Cw8 WL8 VSS 1.0e-15
Cw9 WL9 VSS 1.0e-15
Cw10 WL10 VSS 1.0e-15
Cw11 WL11 VSS 1.0e-15
Cw12 WL12 VSS 1.0e-15
Cw13 WL13 VSS 1.0e-15
Cw14 WL14 VSS 1.0e-15
Cw15 WL15 VSS 1.0e-15
Cw16 WL1 BL 0.2e-15
Cw17 WL2 BL 0.2e-15
Cw18 SAE VSS 2e-15
.ends
