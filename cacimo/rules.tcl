# sky130 layout rules used by the generators, in nm
# Names follow the periphery rules of the SKY130 design rule manual, as quoted in
# the sky130A Magic tech file.

namespace eval cacimo {
    variable grid 5

    variable rules [dict create \
        diff.width           {150  difftap.1} \
        diff.space           {270  difftap.3} \
        mvdiff.space         {300  difftap.15a} \
        mvdiff.tap.space     {370  difftap.15b} \
        nwell.pdiff.enc      {180  difftap.8} \
        nwell.ntap.enc       {180  difftap.10} \
        nwell.width          {840  nwell.1} \
        nwell.dnwell.enc     {400  nwell.5} \
        dnwell.nwell.enc     {1030 nwell.6} \
        ptap.nwell.space     {130  difftap.11} \
        poly.width           {150  poly.1a} \
        poly.space           {210  poly.2} \
        poly.diff.space      {75   poly.4} \
        poly.tap.space       {55   poly.5} \
        poly.sd.ext          {250  poly.7} \
        poly.endcap          {130  poly.8} \
        licon.size           {170  licon.1} \
        licon.space          {170  licon.2} \
        licon.diff.enc       {40   licon.5a} \
        licon.diff.enc1      {60   licon.5c} \
        licon.tap.enc1       {120  licon.7} \
        licon.poly.enc       {50   licon.8} \
        licon.poly.enc1      {80   licon.8a} \
        licon.gate.space     {55   licon.11} \
        pcon.diff.space      {190  licon.14} \
        li.width             {170  li.1} \
        li.space             {170  li.3} \
        li.licon.enc1        {80   li.5} \
        mcon.size            {170  ct.1} \
        met1.width           {140  m1.1} \
        met1.space           {140  m1.2} \
        met1.mcon.enc        {30   m1.4} \
        met1.mcon.enc1       {60   m1.5} \
        via1.size            {150  via.1a} \
        via1.met1.enc        {55   via.4a} \
        via1.met1.enc1       {85   via.5a} \
        met2.width           {140  m2.1} \
        met2.space           {140  m2.2} \
        via1.met2.enc1       {85   m2.5} \
        via2.size            {200  via2.1a} \
        via2.met2.enc        {40   via2.4} \
        via2.met2.enc1       {85   via2.5} \
        met3.width           {300  m3.1} \
        met3.space           {300  m3.2} \
        via2.met3.enc        {65   m3.4} \
        met3.area            {240000 m3.6} \
        tap.reach            {15000 LU.2} \
        xpc.rpo.ext          {2160 licon.1c} \
    ]

    # Device table: model range in nm, Magic layer types and the well it sits in
    variable devices [dict create \
        nfet_01v8 {
            polarity n lmin 150 lmax 20000 wmin 420 wmax 100000
            diff ndiff gate nfet contact ndc tap psubdiff tapcontact psc well {}
        } \
        nfet_01v8_lvt {
            polarity n lmin 150 lmax 20000 wmin 420 wmax 100000
            diff ndiff gate nfetlvt contact ndc tap psubdiff tapcontact psc well {}
        } \
        nfet_03v3_nvt {
            polarity n lmin 500 lmax 908 wmin 420 wmax 100000
            diff mvndiff gate nnfet contact mvndc tap mvpsubdiff tapcontact mvpsc well {}
        } \
        pfet_01v8_lvt {
            polarity p lmin 350 lmax 20000 wmin 420 wmax 100000
            diff pdiff gate pfetlvt contact pdc tap nsubdiff tapcontact nsc well nwell
        } \
    ]

    # Resistor table: the widths the kit draws and the shortest model length, in
    # nm. Magic extracts L as the body drawn plus `ends`, 80 nm into each head.
    variable resistors [dict create \
        res_high_po {
            widths {350 690 1410 2850 5730} lmin 500 ends 160
            body xhrpoly head xpc tap psubdiff tapcontact psc well {}
        } \
    ]
}

proc cacimo::rule {name} {
    variable rules
    lindex [dict get $rules $name] 0
}

proc cacimo::device {name} {
    variable devices
    dict get $devices $name
}
