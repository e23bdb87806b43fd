v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=A}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=Z}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l_MN0_0 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 200 2 0 {name=l_MN0_1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MN0_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_MN0_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MP0
L=0.15
W=0.62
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l_MP0_0 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 180 200 2 0 {name=l_MP0_1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 230 0 0 {name=l_MP0_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 200 0 0 {name=l_MP0_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN1
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l_MN1_0 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 200 2 0 {name=l_MN1_1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l_MN1_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 200 0 0 {name=l_MN1_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 620 170 0 0 {name=l_MN2_0 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 580 200 2 0 {name=l_MN2_1 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MN2_2 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 620 200 0 0 {name=l_MN2_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 200 0 0 {name=MP1
L=0.15
W=0.62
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
C {devices/lab_pin.sym} 820 170 0 0 {name=l_MP1_0 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 780 200 2 0 {name=l_MP1_1 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l_MP1_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 820 200 0 0 {name=l_MP1_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 200 0 0 {name=MP2
L=0.15
W=0.62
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
C {devices/lab_pin.sym} 1020 170 0 0 {name=l_MP2_0 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 980 200 2 0 {name=l_MP2_1 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_MP2_2 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MP2_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1220 170 0 0 {name=l_MN3_0 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1180 200 2 0 {name=l_MN3_1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MN3_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l_MN3_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 200 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1420 170 0 0 {name=l_MP3_0 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l_MP3_1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l_MP3_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l_MP3_3 sig_type=std_logic lab=VPB}
