v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
output_match    choke, 2f0 trap and low-pass section
------------------------------------------------------------} -40 -200 0 0 0.4 0.4 {}
C {ipin.sym} 0 200 0 0 {name=p1 lab=out}
C {opin.sym} 1240 200 0 0 {name=p2 lab=rf_out}
C {iopin.sym} 0 0 2 0 {name=p3 lab=vdd_pa}
C {iopin.sym} 0 460 2 0 {name=p4 lab=vss}
N 0 0 40 0 {lab=vdd_pa}
C {devices/vdd.sym} 40 0 0 0 {name=l1 lab=vdd_pa global=false}
N 0 460 40 460 {lab=vss}
C {devices/gnd.sym} 40 460 0 0 {name=l2 lab=vss global=false}
C {devices/vdd.sym} 200 30 0 0 {name=l3 lab=vdd_pa global=false}
C {devices/res.sym} 200 60 2 0 {name=R1 value=3.99 m=1}
T {choke loss, Q = 10} 240 50 0 0 0.2 0.2 {layer=8}
N 200 90 200 120 {lab=n1}
C {devices/lab_wire.sym} 200 105 3 0 {name=l4 sig_type=std_logic lab=n1}
C {devices/ind.sym} 200 150 2 0 {name=L1 value=2.6n m=1}
T {off-core choke, resonates the drain
with the trap's 1.7 pF at 2.44 GHz} 240 130 0 0 0.2 0.2 {layer=8}
N 0 200 200 200 {lab=out}
N 200 180 200 200 {lab=out}
N 200 200 320 200 {lab=out}
N 320 200 420 200 {lab=out}
N 420 200 510 200 {lab=out}
C {devices/ind.sym} 320 230 0 0 {name=L3 value=0.87n m=1}
N 320 260 320 290 {lab=n3}
C {devices/lab_wire.sym} 320 275 3 0 {name=l5 sig_type=std_logic lab=n3}
C {devices/res.sym} 320 320 0 0 {name=R3 value=2.67 m=1}
N 320 350 320 380 {lab=n4}
C {devices/lab_wire.sym} 320 365 3 0 {name=l6 sig_type=std_logic lab=n4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 410 0 0 {name=C2 W=25.1 L=25.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} 320 440 0 0 {name=l7 lab=vss global=false}
T {2f0 trap at the drain, 4.8 GHz.
A small coil keeps the trap's
impedance low when the MIM
corners detune it. Coil Q = 10
taken at 4.88 GHz} 100 280 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 420 230 0 0 {name=Cw1 value=60f m=1}
C {devices/gnd.sym} 420 260 0 0 {name=l8 lab=vss global=false}
T {wire load estimate} 390 300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 200 3 0 {name=C1 W=28.7 L=28.7 MF=6 model=cap_mim_m3_1 spiceprefix=X}
T {10 pF DC block, six 28.7 um
plates, -4.9 ohm at 2.44 GHz so
its corners barely move the match} 470 40 0 0 0.2 0.2 {layer=8}
N 570 200 650 200 {lab=n5}
C {devices/lab_wire.sym} 610 200 0 0 {name=l9 sig_type=std_logic lab=n5}
C {devices/ind.sym} 680 200 3 0 {name=L4 value=2.9n m=1}
N 710 200 770 200 {lab=n6}
C {devices/lab_wire.sym} 740 200 0 0 {name=l10 sig_type=std_logic lab=n6}
C {devices/res.sym} 800 200 3 0 {name=R4 value=4.45 m=1}
T {off-core series coil,
low-pass to 3f0, Q = 10} 660 260 0 0 0.2 0.2 {layer=8}
N 830 200 900 200 {lab=rf_out}
N 900 200 1000 200 {lab=rf_out}
N 1000 200 1100 200 {lab=rf_out}
N 1100 200 1240 200 {lab=rf_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 230 0 0 {name=C3 W=22.2 L=22.2 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} 900 260 0 0 {name=l11 lab=vss global=false}
T {2.0 pF shunt MIM,
50 to 28 ohm} 860 300 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1000 230 0 0 {name=Cw2 value=20f m=1}
C {devices/gnd.sym} 1000 260 0 0 {name=l12 lab=vss global=false}
T {wire load estimate} 970 360 0 0 0.2 0.2 {layer=8}
C {devices/ind.sym} 1100 230 0 0 {name=L2 value=8.8n m=1}
N 1100 260 1100 290 {lab=n2}
C {devices/lab_wire.sym} 1100 275 3 0 {name=l13 sig_type=std_logic lab=n2}
C {devices/res.sym} 1100 320 0 0 {name=R2 value=13.49 m=1}
C {devices/gnd.sym} 1100 350 0 0 {name=l14 lab=vss global=false}
T {off-core shunt coil, DC path
of rf_out, its loss holds mu
at 0.1 GHz} 1140 240 0 0 0.2 0.2 {layer=8}
N 40 0 120 0 {lab=vdd_pa}
N 120 0 120 30 {lab=vdd_pa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 60 0 0 {name=C4 W=40 L=40 MF=6 model=cap_mim_m3_1 spiceprefix=X}
N 120 90 120 110 {lab=n7}
C {sky130_fd_pr/res_generic_m1.sym} 120 140 0 0 {name=R5 W=1 L=24 model=res_generic_m1 mult=1}
C {devices/gnd.sym} 120 170 0 0 {name=l15 lab=vss global=false}
T {19 pF supply decoupling to the
power ground, with 3 ohm of
metal1 that damps its resonance
with the package's 1 nH bond} -230 40 0 0 0.2 0.2 {layer=8}
