v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1640 -560 560 -560 {lab=VDD}
N -1640 0 560 0 {lab=VSS}
C {devices/iopin.sym} -1640 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1640 0 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -460 -480 0 0 {name=M3
L=1
W=140
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -460 -360 0 0 {name=M5
L=0.6
W=70
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -460 -240 0 0 {name=M7
L=2
W=60
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -460 -120 0 0 {name=M9
L=4
W=64
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -260 0 0 {name=M1
L=0.5
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -440 -560 -440 -510 {lab=VDD}
N -440 -450 -440 -420 {lab=x1}
N -440 -420 -440 -390 {lab=x1}
N -440 -330 -440 -300 {lab=VOUTN}
N -440 -300 -440 -270 {lab=VOUTN}
N -440 -210 -440 -180 {lab=y1}
N -440 -180 -440 -150 {lab=y1}
N -440 -90 -440 0 {lab=VSS}
N -160 -290 -160 -420 {lab=x1}
N -160 -420 -440 -420 {lab=x1}
C {devices/lab_pin.sym} -160 -420 0 1 {name=l3 sig_type=std_logic lab=x1}
N -440 -180 -410 -180 {lab=y1}
C {devices/lab_pin.sym} -410 -180 0 1 {name=l4 sig_type=std_logic lab=y1}
N -440 -300 -520 -300 {lab=VOUTN}
C {devices/opin.sym} -520 -300 0 1 {name=p5 lab=VOUTN}
N -480 -480 -500 -480 {lab=vbp}
C {devices/lab_pin.sym} -500 -480 0 0 {name=l6 sig_type=std_logic lab=vbp}
N -480 -360 -500 -360 {lab=vbpc}
C {devices/lab_pin.sym} -500 -360 0 0 {name=l7 sig_type=std_logic lab=vbpc}
N -480 -240 -500 -240 {lab=vbnc}
C {devices/lab_pin.sym} -500 -240 0 0 {name=l8 sig_type=std_logic lab=vbnc}
N -480 -120 -500 -120 {lab=VCMFB}
C {devices/ipin.sym} -500 -120 0 0 {name=p9 lab=VCMFB}
N -200 -260 -220 -260 {lab=VINP}
C {devices/ipin.sym} -220 -260 0 0 {name=p10 lab=VINP}
N -440 -480 -360 -480 {lab=VDD}
C {devices/lab_pin.sym} -360 -480 0 1 {name=l11 sig_type=std_logic lab=VDD}
N -440 -360 -360 -360 {lab=VDD}
C {devices/lab_pin.sym} -360 -360 0 1 {name=l12 sig_type=std_logic lab=VDD}
N -440 -240 -360 -240 {lab=VSS}
C {devices/lab_pin.sym} -360 -240 0 1 {name=l13 sig_type=std_logic lab=VSS}
N -440 -120 -360 -120 {lab=VSS}
C {devices/lab_pin.sym} -360 -120 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -160 -260 -80 -260 {lab=VSS}
C {devices/lab_pin.sym} -80 -260 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -160 -230 -160 -180 {lab=tail}
N -160 -180 0 -180 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 460 -480 0 1 {name=M4
L=1
W=140
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -360 0 1 {name=M6
L=0.6
W=70
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -240 0 1 {name=M8
L=2
W=60
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 1 {name=M10
L=4
W=64
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -260 0 1 {name=M2
L=0.5
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 440 -560 440 -510 {lab=VDD}
N 440 -450 440 -420 {lab=x2}
N 440 -420 440 -390 {lab=x2}
N 440 -330 440 -300 {lab=VOUTP}
N 440 -300 440 -270 {lab=VOUTP}
N 440 -210 440 -180 {lab=y2}
N 440 -180 440 -150 {lab=y2}
N 440 -90 440 0 {lab=VSS}
N 160 -290 160 -420 {lab=x2}
N 160 -420 440 -420 {lab=x2}
C {devices/lab_pin.sym} 160 -420 0 0 {name=l16 sig_type=std_logic lab=x2}
N 440 -180 410 -180 {lab=y2}
C {devices/lab_pin.sym} 410 -180 0 0 {name=l17 sig_type=std_logic lab=y2}
N 440 -300 520 -300 {lab=VOUTP}
C {devices/opin.sym} 520 -300 0 0 {name=p18 lab=VOUTP}
N 480 -480 500 -480 {lab=vbp}
C {devices/lab_pin.sym} 500 -480 0 1 {name=l19 sig_type=std_logic lab=vbp}
N 480 -360 500 -360 {lab=vbpc}
C {devices/lab_pin.sym} 500 -360 0 1 {name=l20 sig_type=std_logic lab=vbpc}
N 480 -240 500 -240 {lab=vbnc}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l21 sig_type=std_logic lab=vbnc}
N 480 -120 500 -120 {lab=VCMFB}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l22 sig_type=std_logic lab=VCMFB}
N 200 -260 220 -260 {lab=VINN}
C {devices/ipin.sym} 220 -260 0 1 {name=p23 lab=VINN}
N 440 -480 360 -480 {lab=VDD}
C {devices/lab_pin.sym} 360 -480 0 0 {name=l24 sig_type=std_logic lab=VDD}
N 440 -360 360 -360 {lab=VDD}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 440 -240 360 -240 {lab=VSS}
C {devices/lab_pin.sym} 360 -240 0 0 {name=l26 sig_type=std_logic lab=VSS}
N 440 -120 360 -120 {lab=VSS}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 160 -260 80 -260 {lab=VSS}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 160 -230 160 -180 {lab=tail}
N 160 -180 0 -180 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 -100 0 0 {name=MTAIL
L=1
W=54
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 0 -180 0 -130 {lab=tail}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l29 sig_type=std_logic lab=tail}
N 0 -70 0 0 {lab=VSS}
N -40 -100 -60 -100 {lab=IBIAS}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
N 0 -100 80 -100 {lab=VSS}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1560 -120 0 0 {name=MB1
L=1
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -1540 -150 -1540 -200 {lab=IBIAS}
N -1540 -200 -1540 -300 {lab=IBIAS}
N -1580 -120 -1600 -120 {lab=IBIAS}
N -1600 -120 -1600 -200 {lab=IBIAS}
N -1600 -200 -1540 -200 {lab=IBIAS}
N -1600 -300 -1540 -300 {lab=IBIAS}
C {devices/ipin.sym} -1600 -300 0 0 {name=p32 lab=IBIAS}
N -1540 -90 -1540 0 {lab=VSS}
N -1540 -120 -1460 -120 {lab=VSS}
C {devices/lab_pin.sym} -1460 -120 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -120 0 0 {name=MB2
L=1
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -480 0 0 {name=MB3
L=1
W=42
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -1280 -560 -1280 -510 {lab=VDD}
N -1280 -90 -1280 0 {lab=VSS}
N -1280 -120 -1200 -120 {lab=VSS}
C {devices/lab_pin.sym} -1200 -120 0 1 {name=l34 sig_type=std_logic lab=VSS}
N -1280 -480 -1200 -480 {lab=VDD}
C {devices/lab_pin.sym} -1200 -480 0 1 {name=l35 sig_type=std_logic lab=VDD}
N -1320 -480 -1340 -480 {lab=vbp}
N -1340 -480 -1340 -400 {lab=vbp}
N -1340 -400 -1280 -400 {lab=vbp}
N -1280 -450 -1280 -400 {lab=vbp}
N -1280 -400 -1280 -300 {lab=vbp}
N -1280 -300 -1280 -150 {lab=vbp}
N -1280 -300 -1250 -300 {lab=vbp}
C {devices/lab_pin.sym} -1250 -300 0 1 {name=l36 sig_type=std_logic lab=vbp}
N -1320 -120 -1340 -120 {lab=IBIAS}
C {devices/lab_pin.sym} -1340 -120 0 0 {name=l37 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -120 0 0 {name=MB4
L=1
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -480 0 0 {name=MB5
L=4
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -1020 -560 -1020 -510 {lab=VDD}
N -1020 -90 -1020 0 {lab=VSS}
N -1020 -120 -940 -120 {lab=VSS}
C {devices/lab_pin.sym} -940 -120 0 1 {name=l38 sig_type=std_logic lab=VSS}
N -1020 -480 -940 -480 {lab=VDD}
C {devices/lab_pin.sym} -940 -480 0 1 {name=l39 sig_type=std_logic lab=VDD}
N -1060 -480 -1080 -480 {lab=vbpc}
N -1080 -480 -1080 -400 {lab=vbpc}
N -1080 -400 -1020 -400 {lab=vbpc}
N -1020 -450 -1020 -400 {lab=vbpc}
N -1020 -400 -1020 -300 {lab=vbpc}
N -1020 -300 -1020 -150 {lab=vbpc}
N -1020 -300 -990 -300 {lab=vbpc}
C {devices/lab_pin.sym} -990 -300 0 1 {name=l40 sig_type=std_logic lab=vbpc}
N -1060 -120 -1080 -120 {lab=IBIAS}
C {devices/lab_pin.sym} -1080 -120 0 0 {name=l41 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -780 -120 0 0 {name=MB7
L=2
W=3
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -780 -480 0 0 {name=MB6
L=1
W=42
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -760 -560 -760 -510 {lab=VDD}
N -760 -90 -760 0 {lab=VSS}
N -760 -120 -680 -120 {lab=VSS}
C {devices/lab_pin.sym} -680 -120 0 1 {name=l42 sig_type=std_logic lab=VSS}
N -760 -480 -680 -480 {lab=VDD}
C {devices/lab_pin.sym} -680 -480 0 1 {name=l43 sig_type=std_logic lab=VDD}
N -800 -120 -820 -120 {lab=vbnc}
N -820 -120 -820 -200 {lab=vbnc}
N -820 -200 -760 -200 {lab=vbnc}
N -760 -450 -760 -300 {lab=vbnc}
N -760 -300 -760 -200 {lab=vbnc}
N -760 -200 -760 -150 {lab=vbnc}
N -760 -300 -730 -300 {lab=vbnc}
C {devices/lab_pin.sym} -730 -300 0 1 {name=l44 sig_type=std_logic lab=vbnc}
N -800 -480 -820 -480 {lab=vbp}
C {devices/lab_pin.sym} -820 -480 0 0 {name=l45 sig_type=std_logic lab=vbp}
T {ota: fully differential folded-cascode OTA (sky130A, 1.8 V devices)} -1640 -720 0 0 0.6 0.6 {}
T {bias branch} -1560 -640 0 0 0.4 0.4 {}
T {core: input pair M1/M2, tail MTAIL, PMOS sources M3/M4, PMOS cascodes M5/M6,
NMOS cascodes M7/M8, CMFB sinks M9/M10} -480 -660 0 0 0.3 0.3 {}
T {W is the total width of all fingers; sizes as in designs/scia/sizing.json, written by celvo size} -1640 60 0 0 0.3 0.3 {}
