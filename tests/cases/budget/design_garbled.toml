# scia design file with a line that is not TOML

[block]
gain = 10.0 12              # C1/C3
c1_f = 2.0e-12
rate_hz = 2.0e6
phase2_s = 240e-9           # amplify phase, the settling window
output_swing_v = 0.5        # differential peak
load_f = 1.0e-12            # on each output
vcm_v = 0.9                 # input and output common mode
# Parasitic on each summing node besides the ota's own gate (switches, wiring, array). The ota's
# input capacitance is added from the tables.
cp_extra_f = 0.12e-12

[cmfb]
# Switched-capacitor CMFB: sense capacitors from each output to VCMFB, refresh capacitors that
# are charged to VCM and the bias each phase
cs_f = 0.2e-12
cr_f = 0.05e-12

[corners]
names = ["tt", "ss_hot", "ff_cold"]
