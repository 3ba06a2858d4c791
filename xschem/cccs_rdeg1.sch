v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA0
W="tcleval([dict get $::cells(cccs_rdeg1) w])"
L="tcleval([dict get $::cells(cccs_rdeg1) l])"
mult=1
model=res_high_po
spiceprefix=X
}
C {devices/iopin.sym} 0 -30 0 0 {name=p_a_0 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_A_1_0 lab=A_1}
C {devices/iopin.sym} -20 0 0 0 {name=p_vss_-20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RA1
W="tcleval([dict get $::cells(cccs_rdeg1) w])"
L="tcleval([dict get $::cells(cccs_rdeg1) l])"
mult=1
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 0 50 0 0 {name=l_A_1_0 lab=A_1}
C {devices/iopin.sym} 0 110 0 0 {name=p_b_0 lab=b}
C {devices/lab_pin.sym} -20 80 0 0 {name=l_vss_-20 lab=vss}
