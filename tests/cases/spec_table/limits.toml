kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "leak"
figure = "leakage.i_ua"
max = 2
unit = "uA"
about = "retention current"

[[spec]]
name = "margin"
figure = "snm.snm_mv"
min = 70
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "energy"
figure = "leakage.e_pj"
max = 1.5
unit = "pJ"

[[spec]]
name = "trimmed"
figure = "trim.bit_errors"
max = 0
unit = "bits"

[[spec]]
name = "p_fail"
figure = "model.p_fail_bit"
max = 1e-6
stretch = true
