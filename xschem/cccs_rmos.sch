v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 0 0 0 {name=p_vdd_100 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M0
W="tcleval([cacimo_w cccs_rmos A])"
L="tcleval([dict get $::cells(cccs_rmos) l])"
nf=1
mult="tcleval([cacimo_mult cccs_rmos])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p_a_20 lab=a}
C {devices/iopin.sym} -20 0 0 0 {name=p_g_-20 lab=g}
C {devices/iopin.sym} 20 30 0 0 {name=p_b_20 lab=b}
C {devices/iopin.sym} 20 0 0 0 {name=p_body_20 lab=body}
