# Write xschem/cccs.sch, the cccs from primitive cells; the sizes stay in cells/cccs.tcl.
#   tclsh xschem/cccs_sch.tcl > xschem/cccs.sch
# Every connection is a net label on a symbol pin, so the table below is the netlist.

# Ports in the order of cccs.sym, with their pin symbols
set ports {vdd iopin vss iopin iinp ipin iinn ipin ioutp opin ioutn opin vctrl ipin ibias ipin}

# Instance, cell, nets in the order of the cell's symbol pins
set instances {
    xnref  cccs_nref  {ibias ibias vss vss}
    xnbp   cccs_nmul  {vbp ibias vss vss}
    xpref  cccs_pbias {vbp vbp sref vdd}
    xrref  cccs_rdeg1 {vdd sref vss}

    xpvb   cccs_pbias {vb vbp svb vdd}
    xrvb   cccs_rdeg1 {vdd svb vss}
    xnvb   cccs_nsg   {vb vb vss vss}

    xpvcn  cccs_pbias {vcn vbp svcn vdd}
    xrvcn  cccs_rdeg1 {vdd svcn vss}
    xnvcn  cccs_ncb   {vcn vcn vss vss}

    xnvcp  cccs_nmul  {vcp ibias vss vss}
    xpvcp  cccs_pcb   {vcp vcp svcp vdd}
    xrvcp  cccs_rdeg1 {vdd svcp vss}

    xpsg   cccs_pbias {xs vbp ssg vdd}
    xrsg   cccs_rdeg1 {vdd ssg vss}
    xsgf   cccs_sgf   {xs vb sg vss}
    xsgs   cccs_sgs   {sg xs vss vss}

    xrin   cccs_rin   {iinp sg iinn sg vss}
    xsf    cccs_sf    {xp xn iinp iinn vop von vss}
    xpsi   cccs_psrc  {xp xn vbp vbp sip sin vdd}
    xrdi   cccs_rdeg  {vdd sip vdd sin vss}
    xm23p  cccs_m23   {vop ncp xp vss vss}
    xm23n  cccs_m23   {von ncn xn vss vss}
    xrmos  cccs_rmos  {vop von vctrl body vdd}
    xrbody cccs_rbody {vop body von body vss}

    xpso   cccs_psrc  {pcp pcn vbp vbp sop son vdd}
    xrdo   cccs_rdeg  {vdd sop vdd son vss}
    xcnp   cccs_ncas  {ioutp vcn ncp vss}
    xcnn   cccs_ncas  {ioutn vcn ncn vss}
    xcpp   cccs_pcas  {ioutp vcp pcp vdd}
    xcpn   cccs_pcas  {ioutn vcp pcn vdd}
}

set lines {{v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}}

set y -200
foreach {port symbol} $ports {
    lappend lines "C {devices/$symbol.sym} -400 $y 0 0 {name=p_$port lab=$port}"
    incr y 40
}

# Instances in columns of eight; each pin gets a label one grid step to its left
set label 0
set index 0
foreach {name cell nets} $instances {
    set x [expr {($index / 8) * 400}]
    set top [expr {($index % 8) * 220}]
    lappend lines "C {$cell.sym} $x $top 0 0 {name=$name}"
    set pin_y [expr {$top + 20}]
    foreach net $nets {
        lappend lines "C {devices/lab_pin.sym} [expr {$x - 60}] $pin_y 0 0 {name=l[incr label] lab=$net}"
        incr pin_y 20
    }
    incr index
}
puts [join $lines \n]
