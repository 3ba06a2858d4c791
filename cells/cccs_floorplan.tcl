# Floorplan of the cccs, read by cacimo::generate_block; the nets come from xschem/cccs_sch.tcl

# The axis and the gap between cells are in um. Rows run from the bottom edge up. A row holds items of three kinds:
#   centre I        one instance centred on the axis (flip: its A half goes left)
#   pair P N        a per-half pair, P left of the axis and drawn as N mirrored
#   bias I ...      bias instances from left to right, centred as a group
# Pins default to the channel above the row for spines and below it for the
# resistors' ends and the rings; `pins` turns a port of an instance the other
# way (up or down), and `edge` takes a port straight out of the block. `wide`
# gives a net tracks of several pitches, with as many vias at each end.
#
# The Rmos current must not cross wire between the follower's source, where
# the loop holds the input voltage, and Rmos. So Rmos sits right over the
# follower pair, both meet on a wide track in the channel between them, and
# M2 takes the current from there on its own branch. The follower's sources
# sit below the bias strip, so that node X (their drains, M1's drains and the
# gates of M2 and M3) stays short: its capacitance turns the phase of the third
# harmonic at 2.4 MHz (doc/thd.md).
set cells(cccs) {
    primitive block
    schematic xschem/cccs_sch.tcl
    axis 0
    gap 2
    rows {
        {centre xrin}
        {centre xsf flip}
        {centre xrmos}
        {pair xm23p xm23n}
        {centre xrbody}
        {centre xpsi flip}
        {centre xrdi flip}
        {bias xnvb}
        {bias xnbp xnref xnvcn xsgf}
        {bias xpref xnvcp xpvcp}
        {bias xpvb xsgs xrref xrvb xrsg}
        {bias xpvcn xrvcn xrvcp}
        {bias xpsg}
        {centre xpso flip}
        {centre xrdo flip}
        {pair xcnp xcnn}
        {pair xcpp xcpn}
    }
    halves {iinp iinn xp xn vop von sip sin ncp ncn sop son pcp pcn ioutp ioutn}
    wide {vop 3 von 3}
    pins {
        xrin {a1 up a2 up b1 up b2 up}
        xsf {ga down gb down}
        xrmos {a down b down}
        xm23p {da down}
        xm23n {da down}
    }
    edge {
        xrin {a1 bottom b1 bottom}
        xcpp {d top}
        xcpn {d top}
    }
    sides {vctrl left ibias left}
}
