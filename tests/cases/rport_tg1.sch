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
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNr L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNr_0 lab=RBL}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNr_1 lab=RE}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNr_2 lab=Q}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNr_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 100 0 0 {name=MPr L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MPr_0 lab=Q}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MPr_1 lab=REB}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MPr_2 lab=RBL}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MPr_3 lab=VPB}
