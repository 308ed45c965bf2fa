v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn=0.42 wp=0.42"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_WL lab=WL}
C {devices/opin.sym} 400 -260 0 0 {name=p_BL lab=BL}
C {devices/iopin.sym} 500 -220 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -100 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MN1_0 lab=BL}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MN1_1 lab=WL}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MN1_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MN1_3 lab=VNB}
