v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA
W="tcleval([cacimo_w cccs_psrc A])"
L="tcleval([dict get $::cells(cccs_psrc) l])"
nf=1
mult="tcleval([cacimo_mult cccs_psrc])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB
W="tcleval([cacimo_w cccs_psrc A])"
L="tcleval([dict get $::cells(cccs_psrc) l])"
nf=1
mult="tcleval([cacimo_mult cccs_psrc])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 20 30 0 0 {name=p_da_20 lab=da}
C {devices/iopin.sym} 220 30 0 0 {name=p_db_220 lab=db}
C {devices/iopin.sym} -20 0 0 0 {name=p_ga_-20 lab=ga}
C {devices/iopin.sym} 180 0 0 0 {name=p_gb_180 lab=gb}
C {devices/iopin.sym} 20 -30 0 0 {name=p_sa_20 lab=sa}
C {devices/iopin.sym} 220 -30 0 0 {name=p_sb_220 lab=sb}
C {devices/iopin.sym} 20 0 0 0 {name=p_vdd_20 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_vdd_220 lab=vdd}
