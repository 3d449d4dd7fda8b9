# a parameter set cut short
cell = "ugm_latbit_1"
[write
