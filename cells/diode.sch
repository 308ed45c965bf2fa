v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_kind=diode
knit_drives="X2: a=0.2688 p=2.12"
}
V {}
S {}
E {}
C {devices/ipin.sym} 500 -340 0 0 {name=p_DIODE lab=DIODE}
C {devices/iopin.sym} 500 -300 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -260 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -220 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5 area=a*1e12 perim=p*1e6 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_D1_0 lab=VNB}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_D1_1 lab=DIODE}
