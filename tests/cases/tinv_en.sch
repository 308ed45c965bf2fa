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
C {devices/ipin.sym} -400 -300 0 0 {name=p_A lab=A}
C {devices/ipin.sym} -400 -260 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} 400 -220 0 0 {name=p_Y lab=Y}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -100 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -60 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNe L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNe_0 lab=ENB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNe_1 lab=EN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNe_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNe_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 100 0 0 {name=MPe L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MPe_0 lab=VPWR}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MPe_1 lab=EN}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MPe_2 lab=ENB}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MPe_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNta L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_MNta_0 lab=nt}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MNta_1 lab=A}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_MNta_2 lab=VGND}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MNta_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNte L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MNte_0 lab=Y}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MNte_1 lab=EN}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MNte_2 lab=nt}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MNte_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 100 0 0 {name=MPta L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l_MPta_0 lab=VPWR}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_MPta_1 lab=A}
C {devices/lab_pin.sym} 820 130 0 0 {name=l_MPta_2 lab=pt}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MPta_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 100 0 0 {name=MPte L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l_MPte_0 lab=pt}
C {devices/lab_pin.sym} 980 100 0 0 {name=l_MPte_1 lab=ENB}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l_MPte_2 lab=Y}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l_MPte_3 lab=VPB}
