v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=C0}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=C1}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=C2}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=C3}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=S0}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=S1}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=Y}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=VNB}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=VPB}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l_MN1_0 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 200 2 0 {name=l_MN1_1 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MN1_2 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_MN1_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l_MP1_0 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 200 2 0 {name=l_MP1_1 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 220 230 0 0 {name=l_MP1_2 sig_type=std_logic lab=C0}
C {devices/lab_pin.sym} 220 200 0 0 {name=l_MP1_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l_MN2_0 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 400 2 0 {name=l_MN2_1 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_MN2_2 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_MN2_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 400 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_MP2_0 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 180 400 2 0 {name=l_MP2_1 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MP2_2 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MP2_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN3
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l_MN3_0 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 600 2 0 {name=l_MN3_1 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_MN3_2 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l_MN3_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 600 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 0 {name=l_MP3_0 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 600 2 0 {name=l_MP3_1 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 220 630 0 0 {name=l_MP3_2 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l_MP3_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN4
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 770 0 0 {name=l_MN4_0 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 800 2 0 {name=l_MN4_1 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l_MN4_2 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 20 800 0 0 {name=l_MN4_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 800 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 0 {name=l_MP4_0 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 800 2 0 {name=l_MP4_1 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 220 830 0 0 {name=l_MP4_2 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 220 800 0 0 {name=l_MP4_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN5
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 970 0 0 {name=l_MN5_0 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 1000 2 0 {name=l_MN5_1 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l_MN5_2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l_MN5_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1000 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 0 {name=l_MP5_0 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 180 1000 2 0 {name=l_MP5_1 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l_MP5_2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l_MP5_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN6
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 1170 0 0 {name=l_MN6_0 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} -20 1200 2 0 {name=l_MN6_1 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l_MN6_2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l_MN6_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1200 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l_MP6_0 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 180 1200 2 0 {name=l_MP6_1 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l_MP6_2 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l_MP6_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN7
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 1370 0 0 {name=l_MN7_0 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} -20 1400 2 0 {name=l_MN7_1 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l_MN7_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l_MN7_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1400 0 0 {name=MP7
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l_MP7_0 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 180 1400 2 0 {name=l_MP7_1 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l_MP7_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l_MP7_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN8
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 1570 0 0 {name=l_MN8_0 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} -20 1600 2 0 {name=l_MN8_1 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l_MN8_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l_MN8_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1600 0 0 {name=MP8
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l_MP8_0 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 180 1600 2 0 {name=l_MP8_1 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l_MP8_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l_MP8_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN9
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 20 1770 0 0 {name=l_MN9_0 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} -20 1800 2 0 {name=l_MN9_1 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l_MN9_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l_MN9_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1800 0 0 {name=MP9
L=0.15
W=0.64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l_MP9_0 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 180 1800 2 0 {name=l_MP9_1 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l_MP9_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l_MP9_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MN10
L=0.15
W=0.65
nf=1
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
C {devices/lab_pin.sym} 20 1970 0 0 {name=l_MN10_0 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 2000 2 0 {name=l_MN10_1 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l_MN10_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l_MN10_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 2000 0 0 {name=MP10
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l_MP10_0 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 2000 2 0 {name=l_MP10_1 sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l_MP10_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l_MP10_3 sig_type=std_logic lab=VPB}
