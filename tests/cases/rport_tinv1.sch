v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn=0.42 wp=0.42"
knit_kind="tristate"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_Q lab=Q}
C {devices/ipin.sym} -400 -260 0 0 {name=p_RE lab=RE}
C {devices/ipin.sym} -400 -220 0 0 {name=p_REB lab=REB}
C {devices/opin.sym} 400 -180 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -100 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -60 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -20 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNra L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNra_0 lab=nr}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNra_1 lab=Q}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNra_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNra_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNre L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MNre_0 lab=RBL}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNre_1 lab=RE}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MNre_2 lab=nr}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MNre_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 100 0 0 {name=MPra L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_MPra_0 lab=VPWR}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MPra_1 lab=Q}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_MPra_2 lab=pr}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MPra_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=MPre L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MPre_0 lab=pr}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MPre_1 lab=REB}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MPre_2 lab=RBL}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MPre_3 lab=VPB}
