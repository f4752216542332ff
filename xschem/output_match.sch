v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
output_match    choke and L-section to rf_out
------------------------------------------------------------} -40 -200 0 0 0.4 0.4 {}
C {ipin.sym} 0 200 0 0 {name=p1 lab=out}
C {opin.sym} 880 200 0 0 {name=p2 lab=rf_out}
C {iopin.sym} 0 0 2 0 {name=p3 lab=vdd_pa}
C {iopin.sym} 0 400 2 0 {name=p4 lab=vss}
N 0 0 40 0 {lab=vdd_pa}
C {devices/vdd.sym} 40 0 0 0 {name=l1 lab=vdd_pa global=false}
N 0 400 40 400 {lab=vss}
C {devices/gnd.sym} 40 400 0 0 {name=l2 lab=vss global=false}
C {devices/vdd.sym} 200 30 0 0 {name=l3 lab=vdd_pa global=false}
C {devices/res.sym} 200 60 2 0 {name=R1 value=3.99 m=1}
T {choke loss, Q = 10} 240 50 0 0 0.2 0.2 {layer=8}
N 200 90 200 120 {lab=n1}
C {devices/lab_wire.sym} 200 105 3 0 {name=l4 sig_type=std_logic lab=n1}
C {devices/ind.sym} 200 150 2 0 {name=L1 value=2.6n m=1}
T {off-core choke, resonates
the drain at 2.44 GHz} 240 130 0 0 0.2 0.2 {layer=8}
N 0 200 200 200 {lab=out}
N 200 180 200 200 {lab=out}
N 200 200 320 200 {lab=out}
N 320 200 410 200 {lab=out}
C {devices/capa.sym} 320 230 0 0 {name=Cw1 value=60f m=1}
C {devices/gnd.sym} 320 260 0 0 {name=l5 lab=vss global=false}
T {wire load estimate} 290 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 200 3 0 {name=C1 W=36.3 L=36.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {2.64 pF series arm,
50 to 28 ohm} 400 50 0 0 0.2 0.2 {layer=8}
N 470 200 560 200 {lab=rf_out}
N 560 200 680 200 {lab=rf_out}
N 680 200 880 200 {lab=rf_out}
C {devices/capa.sym} 560 230 0 0 {name=Cw2 value=20f m=1}
C {devices/gnd.sym} 560 260 0 0 {name=l6 lab=vss global=false}
T {wire load estimate} 530 300 0 0 0.2 0.2 {layer=8}
C {devices/ind.sym} 680 230 0 0 {name=L2 value=3.9n m=1}
T {off-core shunt arm,
also the DC path of rf_out} 740 215 0 0 0.2 0.2 {layer=8}
N 680 260 680 290 {lab=n2}
C {devices/lab_wire.sym} 680 275 3 0 {name=l7 sig_type=std_logic lab=n2}
C {devices/res.sym} 680 320 0 0 {name=R2 value=5.98 m=1}
T {shunt coil loss, Q = 10} 740 310 0 0 0.2 0.2 {layer=8}
C {devices/gnd.sym} 680 350 0 0 {name=l8 lab=vss global=false}
