v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M
W="tcleval([cacimo_w cccs_ncas A])"
L="tcleval([dict get $::cells(cccs_ncas) l])"
nf=1
mult="tcleval([cacimo_mult cccs_ncas])"
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p_d_20 lab=d}
C {devices/iopin.sym} -20 0 0 0 {name=p_g_-20 lab=g}
C {devices/iopin.sym} 20 30 0 0 {name=p_s_20 lab=s}
C {devices/iopin.sym} 20 0 0 0 {name=p_vss_20 lab=vss}
