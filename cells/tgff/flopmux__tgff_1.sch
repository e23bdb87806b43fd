v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=D}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=Q}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN0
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l_MN0_0 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} -20 200 2 0 {name=l_MN0_1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 230 0 0 {name=l_MN0_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 20 200 0 0 {name=l_MN0_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MP0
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l_MP0_0 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 180 200 2 0 {name=l_MP0_1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 230 0 0 {name=l_MP0_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 200 0 0 {name=l_MP0_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN1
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l_MN1_0 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 380 200 2 0 {name=l_MN1_1 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l_MN1_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 420 200 0 0 {name=l_MN1_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 200 0 0 {name=MP1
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
C {devices/lab_pin.sym} 620 170 0 0 {name=l_MP1_0 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 580 200 2 0 {name=l_MP1_1 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l_MP1_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 620 200 0 0 {name=l_MP1_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 820 170 0 0 {name=l_MN2_0 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 200 2 0 {name=l_MN2_1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 230 0 0 {name=l_MN2_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 200 0 0 {name=l_MN2_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 200 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1020 170 0 0 {name=l_MP2_0 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 200 2 0 {name=l_MP2_1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l_MP2_2 sig_type=std_logic lab=VPWR}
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
C {devices/lab_pin.sym} 1220 170 0 0 {name=l_MN3_0 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1180 200 2 0 {name=l_MN3_1 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l_MN3_2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l_MN3_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 200 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1420 170 0 0 {name=l_MP3_0 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l_MP3_1 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l_MP3_2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l_MP3_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1620 170 0 0 {name=l_MN4_0 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1580 200 2 0 {name=l_MN4_1 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l_MN4_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l_MN4_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 200 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1820 170 0 0 {name=l_MP4_0 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l_MP4_1 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l_MP4_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l_MP4_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN5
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
C {devices/lab_pin.sym} 2020 170 0 0 {name=l_MN5_0 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1980 200 2 0 {name=l_MN5_1 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l_MN5_2 sig_type=std_logic lab=f1n}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l_MN5_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MN6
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
C {devices/lab_pin.sym} 2220 170 0 0 {name=l_MN6_0 sig_type=std_logic lab=f1n}
C {devices/lab_pin.sym} 2180 200 2 0 {name=l_MN6_1 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l_MN6_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l_MN6_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 500 0 0 {name=MP5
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l_MP5_0 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 500 2 0 {name=l_MP5_1 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 20 530 0 0 {name=l_MP5_2 sig_type=std_logic lab=f1p}
C {devices/lab_pin.sym} 20 500 0 0 {name=l_MP5_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 500 0 0 {name=MP6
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
C {devices/lab_pin.sym} 220 470 0 0 {name=l_MP6_0 sig_type=std_logic lab=f1p}
C {devices/lab_pin.sym} 180 500 2 0 {name=l_MP6_1 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 220 530 0 0 {name=l_MP6_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 500 0 0 {name=l_MP6_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN7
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
C {devices/lab_pin.sym} 420 470 0 0 {name=l_MN7_0 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 380 500 2 0 {name=l_MN7_1 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 420 530 0 0 {name=l_MN7_2 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 420 500 0 0 {name=l_MN7_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 500 0 0 {name=MP7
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
C {devices/lab_pin.sym} 620 470 0 0 {name=l_MP7_0 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 580 500 2 0 {name=l_MP7_1 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 620 530 0 0 {name=l_MP7_2 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 620 500 0 0 {name=l_MP7_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MN8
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
C {devices/lab_pin.sym} 820 470 0 0 {name=l_MN8_0 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 780 500 2 0 {name=l_MN8_1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 530 0 0 {name=l_MN8_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_MN8_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 500 0 0 {name=MP8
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
C {devices/lab_pin.sym} 1020 470 0 0 {name=l_MP8_0 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 980 500 2 0 {name=l_MP8_1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l_MP8_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l_MP8_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MN9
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
C {devices/lab_pin.sym} 1220 470 0 0 {name=l_MN9_0 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1180 500 2 0 {name=l_MN9_1 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l_MN9_2 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l_MN9_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MN10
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
C {devices/lab_pin.sym} 1420 470 0 0 {name=l_MN10_0 sig_type=std_logic lab=f2n}
C {devices/lab_pin.sym} 1380 500 2 0 {name=l_MN10_1 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l_MN10_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l_MN10_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 500 0 0 {name=MP9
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
C {devices/lab_pin.sym} 1620 470 0 0 {name=l_MP9_0 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1580 500 2 0 {name=l_MP9_1 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l_MP9_2 sig_type=std_logic lab=f2p}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l_MP9_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 500 0 0 {name=MP10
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
C {devices/lab_pin.sym} 1820 470 0 0 {name=l_MP10_0 sig_type=std_logic lab=f2p}
C {devices/lab_pin.sym} 1780 500 2 0 {name=l_MP10_1 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l_MP10_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l_MP10_3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MN11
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
C {devices/lab_pin.sym} 2020 470 0 0 {name=l_MN11_0 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1980 500 2 0 {name=l_MN11_1 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l_MN11_2 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l_MN11_3 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 500 0 0 {name=MP11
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
C {devices/lab_pin.sym} 2220 470 0 0 {name=l_MP11_0 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2180 500 2 0 {name=l_MP11_1 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l_MP11_2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l_MP11_3 sig_type=std_logic lab=VPB}
