v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_kind=decap
knit_drives="X4: wn=0.42 wp=0.55; X6: wn=0.84 wp=1.1; X9: wn=1.26 wp=1.665"
}
V {}
S {}
E {}
C {devices/iopin.sym} 500 -300 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -260 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -220 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=MP1 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l_MP1_0 lab=VPWR}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_MP1_1 lab=VGND}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l_MP1_2 lab=VPWR}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l_MP1_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MN1_0 lab=VGND}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MN1_1 lab=VPWR}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MN1_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MN1_3 lab=VNB}
