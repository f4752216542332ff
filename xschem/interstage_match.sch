v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
interstage_match    driver load and power stage gate feed
------------------------------------------------------------} -40 -220 0 0 0.4 0.4 {}
C {ipin.sym} 0 300 0 0 {name=p1 lab=d}
C {opin.sym} 1200 300 0 0 {name=p2 lab=p}
C {iopin.sym} 0 0 2 0 {name=p3 lab=vdd_drv}
C {ipin.sym} 0 440 0 0 {name=p4 lab=vb_ps}
C {iopin.sym} 0 520 2 0 {name=p5 lab=vss}
N 0 0 40 0 {lab=vdd_drv}
C {devices/vdd.sym} 40 0 0 0 {name=l1 lab=vdd_drv global=false}
N 0 520 40 520 {lab=vss}
C {devices/gnd.sym} 40 520 0 0 {name=l2 lab=vss global=false}
N 200 20 380 20 {lab=vdd_drv}
N 380 20 560 20 {lab=vdd_drv}
C {devices/vdd.sym} 380 20 0 0 {name=l3 lab=vdd_drv global=false}
N 200 20 200 40 {lab=vdd_drv}
C {devices/res.sym} 200 70 2 1 {name=R1 value=4.75 m=1}
T {coil loss, Q = 10
at 2.44 GHz} 280 50 0 0 0.2 0.2 {layer=8}
N 200 100 200 130 {lab=n1}
C {devices/lab_wire.sym} 200 115 3 0 {name=l4 sig_type=std_logic lab=n1}
C {devices/ind.sym} 200 160 2 1 {name=L1 value=3.1n m=1}
T {off-core driver load coil,
tuned with the power stage gate} 280 150 0 0 0.2 0.2 {layer=8}
N 200 190 200 300 {lab=d}
N 560 20 560 130 {lab=vdd_drv}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 160 2 1 {name=R2 L=1.2 mult=1 model=res_high_po_5p73 spiceprefix=X}
N 540 160 520 160 {lab=vss}
N 520 160 520 180 {lab=vss}
C {devices/gnd.sym} 520 180 0 0 {name=l5 lab=vss global=false}
T {140 ohm damping, flattens
the steps and holds mu} 680 150 0 0 0.2 0.2 {layer=8}
N 560 190 560 300 {lab=d}
N 0 300 200 300 {lab=d}
N 200 300 560 300 {lab=d}
N 560 300 680 300 {lab=d}
N 680 300 770 300 {lab=d}
C {devices/capa.sym} 680 330 0 0 {name=Cw1 value=30f m=1}
C {devices/gnd.sym} 680 360 0 0 {name=l6 lab=vss global=false}
T {wire load estimate} 650 390 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 1 0 {name=C1 W=40 L=40 MF=2 model=cap_mim_m3_1 spiceprefix=X}
T {6.4 pF, about 3x
the power stage input} 760 410 0 0 0.2 0.2 {layer=8}
N 830 300 940 300 {lab=p}
N 940 300 1080 300 {lab=p}
N 1080 300 1200 300 {lab=p}
C {devices/capa.sym} 940 330 0 0 {name=Cw2 value=40f m=1}
C {devices/gnd.sym} 940 360 0 0 {name=l7 lab=vss global=false}
T {wire load estimate} 910 390 0 0 0.2 0.2 {layer=8}
N 1080 300 1080 330 {lab=p}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 360 2 1 {name=R3 L=7.5 mult=1 model=res_high_po_1p41 spiceprefix=X}
N 1060 360 1040 360 {lab=vss}
N 1040 360 1040 380 {lab=vss}
C {devices/gnd.sym} 1040 380 0 0 {name=l8 lab=vss global=false}
T {2 kohm gate feed} 1210 350 0 0 0.2 0.2 {layer=8}
N 1080 390 1080 430 {lab=vb_ps}
N 1040 430 1080 430 {lab=vb_ps}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l9 sig_type=std_logic lab=vb_ps}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 460 0 0 {name=C2 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} 1080 490 0 0 {name=l10 lab=vss global=false}
T {2 pF, keeps RF off
the power replica} 1210 450 0 0 0.2 0.2 {layer=8}
N 120 20 200 20 {lab=vdd_drv}
N 120 20 120 30 {lab=vdd_drv}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 60 0 0 {name=C3 W=40 L=40 MF=16 model=cap_mim_m3_1 spiceprefix=X}
N 120 90 120 110 {lab=n2}
C {sky130_fd_pr/res_generic_m1.sym} 120 140 0 0 {name=R4 W=2 L=16 model=res_generic_m1 mult=1}
C {devices/gnd.sym} 120 170 0 0 {name=l11 lab=vss global=false}
T {52 pF supply decoupling to the
driver's own ground, in series
with 1 ohm of metal1 that damps
its resonance with the package's
1 nH supply bond (0.7 GHz)} -230 40 0 0 0.2 0.2 {layer=8}
