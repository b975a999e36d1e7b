.subckt gomra_ctrl A Y VDD VSS
XNAND Y A B VDD VSS nand2_mystery
.ends
