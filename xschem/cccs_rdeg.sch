v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA0
W="tcleval([dict get $::cells(cccs_rdeg) w])"
L="tcleval([dict get $::cells(cccs_rdeg) l])"
mult=1
model=res_high_po
spiceprefix=X
}
C {devices/iopin.sym} 0 -30 0 0 {name=p_a1_0 lab=a1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_A_1_0 lab=A_1}
C {devices/iopin.sym} -20 0 0 0 {name=p_vss_-20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RA1
W="tcleval([dict get $::cells(cccs_rdeg) w])"
L="tcleval([dict get $::cells(cccs_rdeg) l])"
mult=1
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 0 50 0 0 {name=l_A_1_0 lab=A_1}
C {devices/iopin.sym} 0 110 0 0 {name=p_a2_0 lab=a2}
C {devices/lab_pin.sym} -20 80 0 0 {name=l_vss_-20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RB0
W="tcleval([dict get $::cells(cccs_rdeg) w])"
L="tcleval([dict get $::cells(cccs_rdeg) l])"
mult=1
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l_b1_200 lab=b1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l_B_1_200 lab=B_1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_vss_180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 80 0 0 {name=RB1
W="tcleval([dict get $::cells(cccs_rdeg) w])"
L="tcleval([dict get $::cells(cccs_rdeg) l])"
mult=1
model=res_high_po
spiceprefix=X
}
C {devices/lab_pin.sym} 200 50 0 0 {name=l_B_1_200 lab=B_1}
C {devices/lab_pin.sym} 200 110 0 0 {name=l_b2_200 lab=b2}
C {devices/lab_pin.sym} 180 80 0 0 {name=l_vss_180 lab=vss}
C {devices/iopin.sym} 180 -30 0 0 {name=p_b1_180 lab=b1}
C {devices/iopin.sym} 180 110 0 0 {name=p_b2_180 lab=b2}
