# scia design file with S3 of no width

[block]
gain = 10.0                 # C1/C3
c1_f = 2.0e-12
rate_hz = 2.0e6
phase2_s = 240e-9           # amplify phase, the settling window
output_swing_v = 0.5        # differential peak
load_f = 1.0e-12            # on each output
vcm_v = 0.9                 # output common mode
vin_cm_v = 0.9              # input common mode
# Parasitics of the drawn cells on each node, per side, for a differential signal: the summing
# node besides the ota's gate, the output besides the load, the sense capacitor and the ota's
# drains, and C1's bottom plate besides S3's channel. The tables add the devices' own. Taken from
# network_nodes on the extracted cells (signoff sim signoff/network.toml network_nodes, tt,
# commit 254dc87 with this file's switches): 66, 97 and 101 fF. The top cell's wiring comes on top.
cp_extra_f = 0.07e-12
c_out_extra_f = 0.10e-12
c_bottom_extra_f = 0.10e-12

[cmfb]
# Switched-capacitor CMFB: sense capacitors from each output to VCMFB, refresh capacitors that
# are charged to VCM and the bias each phase
cs_f = 0.2e-12
cr_f = 0.05e-12

# Figures of the drawn cells that the budget takes as measured: the mean of C1P/C3P and C1N/C3N
# against 10 from caps_scia, and S_fb's capacitance from A to B when open, which adds to C3, from
# switch_ron (signoff run signoff/scia.toml, tt, commit 254dc87). tests/test_network_gain.py holds
# both to fresh runs.
[drawn]
c1_c3_error_pct = -0.095
fb_coupling_f = 0.287e-15

[corners]
names = ["tt", "ss_hot", "ff_cold"]

# Capacitor arrays of the compiler (celvo compile caparray). Every unit is a square
# sky130_fd_pr__cap_mim_m3_1 of side unit_um, each capacitor an even count of units placed in
# point-symmetric pairs, with a ring of dummies whose plates are both on the dummy pin. The top
# plate (met4) of every unit is on its capacitor's `top` pin. `rows` lists, bottom row first, the
# one or two top pins that each active row carries. Top pins named in `left` leave the array on
# its left side, the others on its right.
[arrays.scia_caps]
unit_um = 6.92              # 100 fF a unit at the typical corner
# Each row holds one summing node, so no SUMP track runs beside a SUMN track or plate.
rows = [["SUMN"], ["SUMP"], ["SUMP"], ["SUMN"]]
dummy = "DUM"
left = ["SUMP"]

[arrays.scia_caps.caps]
C3P = { units = 2, top = "SUMP", bottom = "OUTP" }
C3N = { units = 2, top = "SUMN", bottom = "OUTN" }
C1P = { units = 20, top = "SUMP", bottom = "BOTP" }
C1N = { units = 20, top = "SUMN", bottom = "BOTN" }

# CMFB capacitors of [cmfb]: sense Cs from each output to the control node CM, refresh Cr between
# the switched nodes RT (CM side) and RB (output side). 25 fF units, so Cr is two units a side.
[arrays.cmfb_caps]
unit_um = 3.39
rows = [["CM", "RTN"], ["CM", "RTP"], ["CM", "RTP"], ["CM", "RTN"]]
dummy = "DUM"
left = ["CM"]

[arrays.cmfb_caps.caps]
CRP = { units = 2, top = "RTP", bottom = "RBP" }
CRN = { units = 2, top = "RTN", bottom = "RBN" }
CSP = { units = 8, top = "CM", bottom = "OUTP" }
CSN = { units = 8, top = "CM", bottom = "OUTN" }

# Switches of the compiler (celvo compile switch). `device` is nfet_01v8, pfet_01v8, tg or their
# low-threshold kinds nfet_01v8_lvt, pfet_01v8_lvt and tg_lvt; `w_um` is the total width of each
# half over `nf` fingers, and every finger width and length is a point of the gm/ID grid. A dummy
# is nf/2 fingers (W/2) on the B side, both its sides on B, its gate on a pin of its own (CKD, and
# CKDB for a TG). Every switch works near mid-rail, where a standard-threshold TG at 1.62 V and
# -40 C conducts nothing (doc/switches.md), so all are low-threshold TGs at their least length.
[switches.sw_in]
device = "tg_lvt"
w_um = 5.0
nf = 2
l_um = 0.35
dummy = true

# S_fb joins an ota output to its summing node, so the capacitance from A to B adds to C3 in
# phase 2. It grows with the finger length, so S_fb takes short fingers and half the input
# switch's width, which its settling allows.
[switches.sw_fb]
device = "tg_lvt"
w_um = 2.5
nf = 2
l_um = 0.35
dummy = true

# S3 joins the two C1 bottom plates, so its charge lands on both alike as a common-mode step, and
# it carries no dummy. Its on-resistance sits in series with C1 inside the amplify loop, so its
# width is the least of the grid at which it adds at most 5 % to the gain error at ss_hot
# (celvo budget, s3_w_for_settling_um).
[switches.sw_s3]
device = "tg_lvt"
w_um = 0.0
nf = 3
l_um = 0.35
dummy = false
