#!/usr/bin/env tclsh
# Square-law and small-signal parameters of single kit devices, and the current
# ratios of the width compensation, for the hand sizing, written to sizing/params.txt

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here study runner.tcl]

namespace eval study {
    variable build [file join $::root build sizing params]
    variable tag params
    variable jobs 2

    # Bias points the hand sizing assumes: reference and branch current, Rmos common mode
    variable ibias 10e-6
    variable ib 40e-6
    variable vcm 0.43
    variable vnc 0.2
    variable vdeg 0.3

    # M2 and M3: eight fingers of m_finger/2 um, as sizing/size.tcl draws them
    variable m_finger 2.4
}

# One deck a corner: each device alone, driven by ideal sources
proc study::deck {corner} {
    variable corners
    variable ibias
    variable ib
    variable vcm
    variable vdeg
    variable m_finger
    set m_width [expr {8 * $m_finger}]
    set rdeg [expr {$vdeg / $ib}]
    set spec [dict get $corners $corner]
    set vdd [dict get $spec vdd]
    set ports [list \
        "* single devices for the hand sizing at $corner" \
        ".include corner.spice" \
        "" \
        "* Rmos: nfet_01v8_lvt 10/2 with its body at the common mode" \
        "vgr gr 0 $vdd" \
        "vra ra 0 [expr {$vcm + 0.0005}]" \
        "vrb rb 0 [expr {$vcm - 0.0005}]" \
        "vrw rw 0 $vcm" \
        "xr ra gr rb rw sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1" \
        "" \
        "* follower: native 32 fingers of 5/0.9 at the branch current, source at the common mode" \
        "vfd fd 0 0.72" \
        "if fs 0 $ib" \
        "vfs fsm fs 0" \
        "vfg fg 0 0.5" \
        "xf fd fg fsm 0 sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 m=32" \
        "" \
        "* shunt device: nfet_01v8 $m_width/2 as a diode at the branch current" \
        "im 0 md $ib" \
        "vmd md mg 0" \
        "xm mg mg 0 0 sky130_fd_pr__nfet_01v8 W=$m_width L=2 nf=1" \
        "vm2 m2d 0 $vcm" \
        "xm2 m2d mg 0 0 sky130_fd_pr__nfet_01v8 W=$m_width L=2 nf=1" \
        "vm3 m3d 0 $study::vnc" \
        "xm3 m3d mg 0 0 sky130_fd_pr__nfet_01v8 W=$m_width L=2 nf=1" \
        "" \
        "* M2 and M3 for the width compensation, 8 fingers of $m_finger/2 as size.tcl draws" \
        "* them, on a diode of the same fingers, whose gate sits where X does" \
        "in 0 nd $ib" \
        "vnd nd ng 0" \
        "xn ng ng 0 0 sky130_fd_pr__nfet_01v8 W=$m_finger L=2 nf=1 mult=8 m=8" \
        "vn2 n2d 0 $vcm" \
        "xn2 n2d ng 0 0 sky130_fd_pr__nfet_01v8 W=$m_finger L=2 nf=1 mult=8 m=8" \
        "vn3 n3d 0 $study::vnc" \
        "xn3 n3d ng 0 0 sky130_fd_pr__nfet_01v8 W=$m_finger L=2 nf=1 mult=8 m=8" \
        "" \
        "* source: pfet_01v8_lvt 80/1 as a diode at the branch current" \
        "vps ps 0 $vdd" \
        "ip pd 0 $ib" \
        "xp pd pd ps ps sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=1" \
        "" \
        "* the follower's and the output's degenerated sources, 24 fingers of 5/1 as" \
        "* size.tcl draws them, on one reference diode. The follower's source drains" \
        "* into X, the gate of M2's diode. The output's source drains into the PMOS" \
        "* cascode, whose gate is the cascode bias diode's and whose drain is at the" \
        "* input level. The bias diode is fed by a mirror of the reference current," \
        "* as in the block, because that mirror's drain sits low and its current" \
        "* short of the branch current lowers the output source's drain." \
        "ipr pr 0 $ib" \
        "rpr ps spr $rdeg" \
        "xpr pr pr spr ps sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 mult=24 m=24" \
        "rpf ps spf $rdeg" \
        "xpf pf pr spf ps sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 mult=24 m=24" \
        "epf pf 0 ng 0 1" \
        "inr 0 nr $ibias" \
        "xnr nr nr 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1" \
        "xnb pb nr 0 0 sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 mult=[expr {round($ib / $ibias)}] m=[expr {round($ib / $ibias)}]" \
        "rpb ps spb $rdeg" \
        "xpb pb pb spb ps sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 mult=2 m=2" \
        "rpo ps spo $rdeg" \
        "xpo po pr spo ps sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 mult=24 m=24" \
        "xpc pc pb po ps sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 mult=16 m=16" \
        "epc pc 0 fg 0 1" \
        "" \
        "* res_high_po 1.41 and 0.69 um wide, two lengths each" \
        "vh1 h1 0 0.1" \
        "xh1 h1 0 0 sky130_fd_pr__res_high_po W=1.41 L=10" \
        "vh2 h2 0 0.1" \
        "xh2 h2 0 0 sky130_fd_pr__res_high_po W=1.41 L=20" \
        "vx1 x1 0 0.1" \
        "xx1 x1 0 0 sky130_fd_pr__res_high_po W=0.69 L=40" \
        "vx2 x2 0 0.1" \
        "xx2 x2 0 0 sky130_fd_pr__res_high_po W=0.69 L=80" \
        "" \
        ".control" \
        "set numdgt=8" \
        "op" \
        "let g_full = i(vrb) / 0.001" \
        "set full = \"\$&g_full\"" \
        "alter vgr dc = [expr {$vdd - 0.3}]" \
        "op" \
        "let g_less = i(vrb) / 0.001" \
        "let rmos_kp = (\$full - g_less) / 0.3 * 2 / 10" \
        "let rmos_vth = $vdd - $vcm - \$full / (rmos_kp * 10 / 2)" \
        "print rmos_kp rmos_vth" \
        "" \
        "* follower gate set so that its source sits at the common mode" \
        "repeat 30" \
        "  op" \
        "  let fvs = v(fs)" \
        "  let err = fvs - $vcm" \
        "  alter vfg dc = v(fg) - err" \
        "end" \
        "op" \
        "let f_vgs = v(fg) - v(fs)" \
        "let f_gm = @m.xf.msky130_fd_pr__nfet_03v3_nvt\[gm\]" \
        "let f_gmb = @m.xf.msky130_fd_pr__nfet_03v3_nvt\[gmbs\]" \
        "let f_eta = f_gmb / f_gm" \
        "let f_cgg = @m.xf.msky130_fd_pr__nfet_03v3_nvt\[cgg\]" \
        "let f_gds = @m.xf.msky130_fd_pr__nfet_03v3_nvt\[gds\]" \
        "print f_vgs f_gm f_eta f_cgg f_gds" \
        "" \
        "let m_vgs = v(mg)" \
        "let m_gm = @m.xm2.msky130_fd_pr__nfet_01v8\[gm\]" \
        "let m_lambda = @m.xm.msky130_fd_pr__nfet_01v8\[gds\] / $ib" \
        "let m_vdsat = @m.xm.msky130_fd_pr__nfet_01v8\[vdsat\]" \
        "let m_cgg = @m.xm.msky130_fd_pr__nfet_01v8\[cgg\]" \
        "let m_track = @m.xm3.msky130_fd_pr__nfet_01v8\[gm\] / @m.xm2.msky130_fd_pr__nfet_01v8\[gm\]" \
        "let m_ratio = i(vn2) / i(vn3)" \
        "print m_vgs m_gm m_lambda m_vdsat m_cgg m_track m_ratio" \
        "" \
        "let p_vsg = $vdd - v(pd)" \
        "let p_gm = @m.xp.msky130_fd_pr__pfet_01v8_lvt\[gm\]" \
        "let p_veff = $ib / p_gm" \
        "let p_ratio = @m.xpf.msky130_fd_pr__pfet_01v8_lvt\[id\] / @m.xpo.msky130_fd_pr__pfet_01v8_lvt\[id\]" \
        "let p_vsd_follower = v(spf) - v(pf)" \
        "let p_vsd_output = v(spo) - v(po)" \
        "print p_vsg p_gm p_veff p_ratio p_vsd_follower p_vsd_output" \
        "" \
        "let rh_sheet = (0.1 / -i(vh2) - 0.1 / -i(vh1)) / 10 * 1.41" \
        "let rh_end = 0.1 / -i(vh1) - rh_sheet * 10 / 1.41" \
        "let rb_sheet = (0.1 / -i(vx2) - 0.1 / -i(vx1)) / 40 * 0.69" \
        "let rb_end = 0.1 / -i(vx1) - rb_sheet * 40 / 0.69" \
        "print rh_sheet rh_end rb_sheet rb_end" \
        ".endc" \
        ".end"]
    return [join $ports \n]\n
}

set names {rmos_kp rmos_vth f_vgs f_gm f_eta f_cgg f_gds m_vgs m_gm m_lambda m_vdsat m_cgg m_track m_ratio p_vsg p_gm p_veff p_ratio p_vsd_follower p_vsd_output rh_sheet rh_end rb_sheet rb_end}
set used {tt ss ff}
set runs {}
foreach corner $used {
    lappend runs [dict create name params_$corner corner $corner deck [study::deck $corner] expect $names]
}
file delete -force $study::build
study::run_all $runs

set lines [list \
    "# Written by tclsh sizing/params.tcl on [study::today] (ngspice runs in build/sizing/params/)." \
    "# Single kit devices at [format %g [expr {$study::ib * 1e6}]] uA, a common mode of $study::vcm V and M3's drain at $study::vnc V," \
    "# and the two degenerated sources at $study::vdeg V across their resistors." \
    "# Units: A/V2, V, S, F, 1/V, ohm per square, ohm." \
    "set bias {ib [format %g $study::ib] vcm $study::vcm vnc $study::vnc vdeg $study::vdeg m_finger $study::m_finger}"]
foreach corner $used {
    set values {}
    foreach name $names {
        lappend values $name [format %.6g $study::figure(params_$corner,$name)]
    }
    lappend lines "set params($corner) {$values}"
}
study::write [file join $here params.txt] [join $lines \n]\n
puts "params: wrote sizing/params.txt"
