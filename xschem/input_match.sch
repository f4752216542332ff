v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
input_match    50 ohm to driver gate step-up
------------------------------------------------------------} -40 -220 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=rf_in}
C {opin.sym} 760 0 0 0 {name=p2 lab=g}
C {iopin.sym} 0 160 2 0 {name=p3 lab=vss}
N 0 0 50 0 {lab=rf_in}
C {devices/ind.sym} 80 0 3 0 {name=L1 value=5.65n m=1}
T {off-core coil, series arm
of the L-match} 30 -80 0 0 0.2 0.2 {layer=8}
N 110 0 170 0 {lab=n1}
C {lab_wire.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/res.sym} 200 0 3 0 {name=R1 value=8.66 m=1}
T {coil loss, Q = 10
at 2.44 GHz} 170 -80 0 0 0.2 0.2 {layer=8}
N 230 0 320 0 {lab=g}
N 320 0 480 0 {lab=g}
N 480 0 640 0 {lab=g}
N 640 0 760 0 {lab=g}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 30 0 0 {name=C1 W=14.8 L=14.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} 320 60 0 0 {name=l2 lab=vss global=false}
T {0.44 pF, shunt arm
with the array input} 280 90 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 30 0 0 {name=R2 L=2.25 mult=1 model=res_high_po_5p73 spiceprefix=X}
N 460 30 460 60 {lab=vss}
N 460 60 480 60 {lab=vss}
C {devices/gnd.sym} 480 60 0 0 {name=l3 lab=vss global=false}
T {200 ohm, sets the real part
and damps below band} 440 90 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 640 30 0 0 {name=Cw1 value=15f m=1}
C {devices/gnd.sym} 640 60 0 0 {name=l4 lab=vss global=false}
T {wire load estimate} 600 90 0 0 0.2 0.2 {layer=8}
N 0 160 40 160 {lab=vss}
C {devices/gnd.sym} 40 160 0 0 {name=l5 lab=vss global=false}
