* Hand-written case for flopmux.clocknets (tests/test_release1.py). Expected by hand:
*   clock nets: CLK, ckb (inverter of CLK), ck (inverter of ckb), h (NAND of ckb and ck) and its stack node
*   n8, hb (inverter of h)
*   not clock nets: g (NAND of CLK and D), x (clocked inverter of D), Q, Q2 (a port, although an inverter
*   of CLK drives it)
*   clock-connected transistors: 2 (inv CLK) + 2 (inv ckb) + 2 (NAND CLK/D, the CLK gates) + 2 (clocked
*   inverter, ck / ckb gates) + 4 (NAND ckb/ck) + 2 (inv h) + 1 (nfet gated by hb) + 2 (inv CLK -> Q2) = 17
*   of 23
.subckt clock_tree D CLK Q Q2 VGND VNB VPB VPWR
XN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN3 g CLK n3 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN4 n3 D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP3 g CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XP4 g D VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN5 Q g VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP5 Q g VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN6 x ck n6 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN7 n6 D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP6 x ckb p6 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XP7 p6 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN8 h ckb n8 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN9 n8 ck VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP8 h ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XP9 h ck VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN10 hb h VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP10 hb h VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XN11 x hb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XN12 Q2 CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP12 Q2 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
.ends
