v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_kind=tap
knit_drives="X1: ; X2: ; X4: "
}
V {}
S {}
E {}
C {devices/iopin.sym} 500 -300 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -260 0 0 {name=p_VGND lab=VGND}
