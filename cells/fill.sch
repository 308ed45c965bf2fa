v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_kind=fill
knit_drives="X1: ; X2: ; X4: "
}
V {}
S {}
E {}
C {devices/iopin.sym} 500 -300 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -260 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -220 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VNB lab=VNB}
