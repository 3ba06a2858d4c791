v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA
W="tcleval([cacimo_w cccs_m23 A])"
L="tcleval([dict get $::cells(cccs_m23) l])"
nf=1
mult="tcleval([cacimo_mult cccs_m23])"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB
W="tcleval([cacimo_w cccs_m23 B])"
L="tcleval([dict get $::cells(cccs_m23) l])"
nf=1
mult="tcleval([cacimo_mult cccs_m23])"
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p_da_20 lab=da}
C {devices/iopin.sym} 220 -30 0 0 {name=p_db_220 lab=db}
C {devices/iopin.sym} -20 0 0 0 {name=p_g_-20 lab=g}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_g_180 lab=g}
C {devices/iopin.sym} 20 30 0 0 {name=p_s_20 lab=s}
C {devices/lab_pin.sym} 220 30 0 0 {name=l_s_220 lab=s}
C {devices/iopin.sym} 20 0 0 0 {name=p_vss_20 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_vss_220 lab=vss}
