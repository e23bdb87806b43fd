v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=A
C {sky130_fd_pr/nfet_01v8.sym
