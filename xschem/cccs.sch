v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p_iinp lab=iinp}
C {devices/ipin.sym} -400 -80 0 0 {name=p_iinn lab=iinn}
C {devices/opin.sym} -400 -40 0 0 {name=p_ioutp lab=ioutp}
C {devices/opin.sym} -400 0 0 0 {name=p_ioutn lab=ioutn}
C {devices/ipin.sym} -400 40 0 0 {name=p_vctrl lab=vctrl}
C {devices/ipin.sym} -400 80 0 0 {name=p_ibias lab=ibias}
C {cccs_nref.sym} 0 0 0 0 {name=xnref}
C {devices/lab_pin.sym} -60 20 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -60 40 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -60 60 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -60 80 0 0 {name=l4 lab=vss}
C {cccs_nmul.sym} 0 220 0 0 {name=xnbp}
C {devices/lab_pin.sym} -60 240 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} -60 260 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -60 280 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -60 300 0 0 {name=l8 lab=vss}
C {cccs_pbias.sym} 0 440 0 0 {name=xpref}
C {devices/lab_pin.sym} -60 460 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} -60 480 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} -60 500 0 0 {name=l11 lab=sref}
C {devices/lab_pin.sym} -60 520 0 0 {name=l12 lab=vdd}
C {cccs_rdeg1.sym} 0 660 0 0 {name=xrref}
C {devices/lab_pin.sym} -60 680 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -60 700 0 0 {name=l14 lab=sref}
C {devices/lab_pin.sym} -60 720 0 0 {name=l15 lab=vss}
C {cccs_pbias.sym} 0 880 0 0 {name=xpvb}
C {devices/lab_pin.sym} -60 900 0 0 {name=l16 lab=vb}
C {devices/lab_pin.sym} -60 920 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} -60 940 0 0 {name=l18 lab=svb}
C {devices/lab_pin.sym} -60 960 0 0 {name=l19 lab=vdd}
C {cccs_rdeg1.sym} 0 1100 0 0 {name=xrvb}
C {devices/lab_pin.sym} -60 1120 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -60 1140 0 0 {name=l21 lab=svb}
C {devices/lab_pin.sym} -60 1160 0 0 {name=l22 lab=vss}
C {cccs_nsg.sym} 0 1320 0 0 {name=xnvb}
C {devices/lab_pin.sym} -60 1340 0 0 {name=l23 lab=vb}
C {devices/lab_pin.sym} -60 1360 0 0 {name=l24 lab=vb}
C {devices/lab_pin.sym} -60 1380 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -60 1400 0 0 {name=l26 lab=vss}
C {cccs_pbias.sym} 0 1540 0 0 {name=xpvcn}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l27 lab=vcn}
C {devices/lab_pin.sym} -60 1580 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} -60 1600 0 0 {name=l29 lab=svcn}
C {devices/lab_pin.sym} -60 1620 0 0 {name=l30 lab=vdd}
C {cccs_rdeg1.sym} 400 0 0 0 {name=xrvcn}
C {devices/lab_pin.sym} 340 20 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 340 40 0 0 {name=l32 lab=svcn}
C {devices/lab_pin.sym} 340 60 0 0 {name=l33 lab=vss}
C {cccs_ncb.sym} 400 220 0 0 {name=xnvcn}
C {devices/lab_pin.sym} 340 240 0 0 {name=l34 lab=vcn}
C {devices/lab_pin.sym} 340 260 0 0 {name=l35 lab=vcn}
C {devices/lab_pin.sym} 340 280 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 340 300 0 0 {name=l37 lab=vss}
C {cccs_nmul.sym} 400 440 0 0 {name=xnvcp}
C {devices/lab_pin.sym} 340 460 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 340 480 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 340 500 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 340 520 0 0 {name=l41 lab=vss}
C {cccs_pcb.sym} 400 660 0 0 {name=xpvcp}
C {devices/lab_pin.sym} 340 680 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 340 700 0 0 {name=l43 lab=vcp}
C {devices/lab_pin.sym} 340 720 0 0 {name=l44 lab=svcp}
C {devices/lab_pin.sym} 340 740 0 0 {name=l45 lab=vdd}
C {cccs_rdeg1.sym} 400 880 0 0 {name=xrvcp}
C {devices/lab_pin.sym} 340 900 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 340 920 0 0 {name=l47 lab=svcp}
C {devices/lab_pin.sym} 340 940 0 0 {name=l48 lab=vss}
C {cccs_pbias.sym} 400 1100 0 0 {name=xpsg}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l49 lab=xs}
C {devices/lab_pin.sym} 340 1140 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 340 1160 0 0 {name=l51 lab=ssg}
C {devices/lab_pin.sym} 340 1180 0 0 {name=l52 lab=vdd}
C {cccs_rdeg1.sym} 400 1320 0 0 {name=xrsg}
C {devices/lab_pin.sym} 340 1340 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 340 1360 0 0 {name=l54 lab=ssg}
C {devices/lab_pin.sym} 340 1380 0 0 {name=l55 lab=vss}
C {cccs_sgf.sym} 400 1540 0 0 {name=xsgf}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l56 lab=xs}
C {devices/lab_pin.sym} 340 1580 0 0 {name=l57 lab=vb}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l58 lab=sg}
C {devices/lab_pin.sym} 340 1620 0 0 {name=l59 lab=vss}
C {cccs_sgs.sym} 800 0 0 0 {name=xsgs}
C {devices/lab_pin.sym} 740 20 0 0 {name=l60 lab=sg}
C {devices/lab_pin.sym} 740 40 0 0 {name=l61 lab=xs}
C {devices/lab_pin.sym} 740 60 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 740 80 0 0 {name=l63 lab=vss}
C {cccs_rin.sym} 800 220 0 0 {name=xrin}
C {devices/lab_pin.sym} 740 240 0 0 {name=l64 lab=iinp}
C {devices/lab_pin.sym} 740 260 0 0 {name=l65 lab=sg}
C {devices/lab_pin.sym} 740 280 0 0 {name=l66 lab=iinn}
C {devices/lab_pin.sym} 740 300 0 0 {name=l67 lab=sg}
C {devices/lab_pin.sym} 740 320 0 0 {name=l68 lab=vss}
C {cccs_sf.sym} 800 440 0 0 {name=xsf}
C {devices/lab_pin.sym} 740 460 0 0 {name=l69 lab=xp}
C {devices/lab_pin.sym} 740 480 0 0 {name=l70 lab=xn}
C {devices/lab_pin.sym} 740 500 0 0 {name=l71 lab=iinp}
C {devices/lab_pin.sym} 740 520 0 0 {name=l72 lab=iinn}
C {devices/lab_pin.sym} 740 540 0 0 {name=l73 lab=vop}
C {devices/lab_pin.sym} 740 560 0 0 {name=l74 lab=von}
C {devices/lab_pin.sym} 740 580 0 0 {name=l75 lab=vss}
C {cccs_psrc.sym} 800 660 0 0 {name=xpsi}
C {devices/lab_pin.sym} 740 680 0 0 {name=l76 lab=xp}
C {devices/lab_pin.sym} 740 700 0 0 {name=l77 lab=xn}
C {devices/lab_pin.sym} 740 720 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 740 740 0 0 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 740 760 0 0 {name=l80 lab=sip}
C {devices/lab_pin.sym} 740 780 0 0 {name=l81 lab=sin}
C {devices/lab_pin.sym} 740 800 0 0 {name=l82 lab=vdd}
C {cccs_rdeg.sym} 800 880 0 0 {name=xrdi}
C {devices/lab_pin.sym} 740 900 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 740 920 0 0 {name=l84 lab=sip}
C {devices/lab_pin.sym} 740 940 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 740 960 0 0 {name=l86 lab=sin}
C {devices/lab_pin.sym} 740 980 0 0 {name=l87 lab=vss}
C {cccs_m23.sym} 800 1100 0 0 {name=xm23p}
C {devices/lab_pin.sym} 740 1120 0 0 {name=l88 lab=vop}
C {devices/lab_pin.sym} 740 1140 0 0 {name=l89 lab=ncp}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l90 lab=xp}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l92 lab=vss}
C {cccs_m23.sym} 800 1320 0 0 {name=xm23n}
C {devices/lab_pin.sym} 740 1340 0 0 {name=l93 lab=von}
C {devices/lab_pin.sym} 740 1360 0 0 {name=l94 lab=ncn}
C {devices/lab_pin.sym} 740 1380 0 0 {name=l95 lab=xn}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 740 1420 0 0 {name=l97 lab=vss}
C {cccs_rmos.sym} 800 1540 0 0 {name=xrmos}
C {devices/lab_pin.sym} 740 1560 0 0 {name=l98 lab=vop}
C {devices/lab_pin.sym} 740 1580 0 0 {name=l99 lab=von}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l100 lab=vctrl}
C {devices/lab_pin.sym} 740 1620 0 0 {name=l101 lab=body}
C {devices/lab_pin.sym} 740 1640 0 0 {name=l102 lab=vdd}
C {cccs_rbody.sym} 1200 0 0 0 {name=xrbody}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l103 lab=vop}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l104 lab=body}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l105 lab=von}
C {devices/lab_pin.sym} 1140 80 0 0 {name=l106 lab=body}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l107 lab=vss}
C {cccs_psrc.sym} 1200 220 0 0 {name=xpso}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l108 lab=pcp}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l109 lab=pcn}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l112 lab=sop}
C {devices/lab_pin.sym} 1140 340 0 0 {name=l113 lab=son}
C {devices/lab_pin.sym} 1140 360 0 0 {name=l114 lab=vdd}
C {cccs_rdeg.sym} 1200 440 0 0 {name=xrdo}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l116 lab=sop}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l118 lab=son}
C {devices/lab_pin.sym} 1140 540 0 0 {name=l119 lab=vss}
C {cccs_ncas.sym} 1200 660 0 0 {name=xcnp}
C {devices/lab_pin.sym} 1140 680 0 0 {name=l120 lab=ioutp}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l121 lab=vcn}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l122 lab=ncp}
C {devices/lab_pin.sym} 1140 740 0 0 {name=l123 lab=vss}
C {cccs_ncas.sym} 1200 880 0 0 {name=xcnn}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l124 lab=ioutn}
C {devices/lab_pin.sym} 1140 920 0 0 {name=l125 lab=vcn}
C {devices/lab_pin.sym} 1140 940 0 0 {name=l126 lab=ncn}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l127 lab=vss}
C {cccs_pcas.sym} 1200 1100 0 0 {name=xcpp}
C {devices/lab_pin.sym} 1140 1120 0 0 {name=l128 lab=ioutp}
C {devices/lab_pin.sym} 1140 1140 0 0 {name=l129 lab=vcp}
C {devices/lab_pin.sym} 1140 1160 0 0 {name=l130 lab=pcp}
C {devices/lab_pin.sym} 1140 1180 0 0 {name=l131 lab=vdd}
C {cccs_pcas.sym} 1200 1320 0 0 {name=xcpn}
C {devices/lab_pin.sym} 1140 1340 0 0 {name=l132 lab=ioutn}
C {devices/lab_pin.sym} 1140 1360 0 0 {name=l133 lab=vcp}
C {devices/lab_pin.sym} 1140 1380 0 0 {name=l134 lab=pcn}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l135 lab=vdd}
