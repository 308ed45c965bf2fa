v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn1=0.42 wp1=0.55 wn2=0.42 wp2=0.55; X2: wn1=0.42 wp1=0.55 wn2=0.84 wp2=1.1; X4: wn1=0.84 wp1=1.1 wn2=1.68 wp2=2.2"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_A lab=A}
C {devices/opin.sym} 400 -260 0 0 {name=p_X lab=X}
C {devices/iopin.sym} 500 -220 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -100 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MP1 L=0.15 W=wp1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l_MP1_0 lab=VPWR}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_MP1_1 lab=A}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l_MP1_2 lab=n1}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l_MP1_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=wn1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MN1_0 lab=n1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MN1_1 lab=A}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MN1_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MN1_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -100 0 0 {name=MP2 L=0.15 W=wp2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l_MP2_0 lab=VPWR}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l_MP2_1 lab=n1}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l_MP2_2 lab=X}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l_MP2_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 L=0.15 W=wn2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MN2_0 lab=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MN2_1 lab=n1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MN2_2 lab=VGND}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MN2_3 lab=VNB}
