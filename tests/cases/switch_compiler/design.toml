# Made-up switches for tests/test_switch_compiler.py, one of each device.

[switches.n_dummy]
device = "nfet_01v8"
w_um = 2.0
nf = 2
l_um = 0.15
dummy = true

[switches.p_lone]
device = "pfet_01v8"
w_um = 3.0
nf = 1
l_um = 0.15
dummy = false

[switches.tg_four]
device = "tg"
w_um = 10.0
nf = 4
l_um = 0.15
dummy = true
