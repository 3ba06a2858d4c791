# Kit mismatch coefficients, shared by the hand sizing and the offset study

# sigma of Vth in V um, divided by sqrt(W L) (models_global.spice); the native
# device's delvto scales its constant by 1.37
set mismatch_avt {
    nfet_01v8 3.356e-3
    nfet_01v8_lvt 5.456e-3
    pfet_01v8_lvt 10.89e-3
    nfet_03v3_nvt 8.22e-3
}

# res_high_po: relative sigma of the body per sqrt(W L), and of each head per
# sqrt(W + 0.1558), the head's width in the kit model
set mismatch_body 0.0206
set mismatch_head 0.063

# Sigma in ohm of BARS res_high_po bars of W x L um in series, OHM in all,
# with END for the two heads of each bar
proc resistor_sigma {w l ohm end {bars 1}} {
    global mismatch_body mismatch_head
    expr {sqrt($bars) * hypot($mismatch_body / sqrt($w * $l) * ($ohm / $bars - $end),
        sqrt(2) * $mismatch_head / sqrt($w + 0.1558) * $end / 2)}
}
