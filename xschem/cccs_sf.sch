v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MA
W="tcleval([cacimo_w cccs_sf A])"
L="tcleval([dict get $::cells(cccs_sf) l])"
nf=1
mult="tcleval([cacimo_mult cccs_sf])"
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 0 0 0 {name=MB
W="tcleval([cacimo_w cccs_sf A])"
L="tcleval([dict get $::cells(cccs_sf) l])"
nf=1
mult="tcleval([cacimo_mult cccs_sf])"
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p_da_20 lab=da}
C {devices/iopin.sym} 220 -30 0 0 {name=p_db_220 lab=db}
C {devices/iopin.sym} -20 0 0 0 {name=p_ga_-20 lab=ga}
C {devices/iopin.sym} 180 0 0 0 {name=p_gb_180 lab=gb}
C {devices/iopin.sym} 20 30 0 0 {name=p_sa_20 lab=sa}
C {devices/iopin.sym} 220 30 0 0 {name=p_sb_220 lab=sb}
C {devices/iopin.sym} 20 0 0 0 {name=p_vss_20 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_vss_220 lab=vss}
