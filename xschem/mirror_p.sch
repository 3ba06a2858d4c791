v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA
W="tcleval([cacimo_w mirror_p A])"
L="tcleval([dict get $::cells(mirror_p) l])"
nf=1
mult="tcleval([cacimo_mult mirror_p])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB
W="tcleval([cacimo_w mirror_p B])"
L="tcleval([dict get $::cells(mirror_p) l])"
nf=1
mult="tcleval([cacimo_mult mirror_p])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 20 30 0 0 {name=p_da_20 lab=da}
C {devices/iopin.sym} 220 30 0 0 {name=p_db_220 lab=db}
C {devices/iopin.sym} -20 0 0 0 {name=p_g_-20 lab=g}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_g_180 lab=g}
C {devices/iopin.sym} 20 -30 0 0 {name=p_s_20 lab=s}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l_s_220 lab=s}
C {devices/iopin.sym} 20 0 0 0 {name=p_vdd_20 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_vdd_220 lab=vdd}
