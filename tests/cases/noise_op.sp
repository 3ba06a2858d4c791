cccs operating point for the hand estimate of the noise, gain trimmed
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
iin iinn iinp 0
voutp ioutp 0 0.55
voutn ioutn 0 0.55

.include benches/hold.inc
.include benches/trim.inc

.control
op
let m1_gm = @m.xdut.xsf.xma.msky130_fd_pr__nfet_03v3_nvt[gm]
let m1_gmbs = @m.xdut.xsf.xma.msky130_fd_pr__nfet_03v3_nvt[gmbs]
let m1_gds = @m.xdut.xsf.xma.msky130_fd_pr__nfet_03v3_nvt[gds]
let m1_id = @m.xdut.xsf.xma.msky130_fd_pr__nfet_03v3_nvt[id]
let m2_gm = @m.xdut.xm23p.xma.msky130_fd_pr__nfet_01v8[gm]
let m2_id = @m.xdut.xm23p.xma.msky130_fd_pr__nfet_01v8[id]
let m3_gm = @m.xdut.xm23p.xmb.msky130_fd_pr__nfet_01v8[gm]
let m3_id = @m.xdut.xm23p.xmb.msky130_fd_pr__nfet_01v8[id]
let rmos_gds = @m.xdut.xrmos.xm0.msky130_fd_pr__nfet_01v8_lvt[gds]
let source_in_gm = @m.xdut.xpsi.xma.msky130_fd_pr__pfet_01v8_lvt[gm]
let source_in_id = @m.xdut.xpsi.xma.msky130_fd_pr__pfet_01v8_lvt[id]
let source_out_gm = @m.xdut.xpso.xma.msky130_fd_pr__pfet_01v8_lvt[gm]
let source_out_id = @m.xdut.xpso.xma.msky130_fd_pr__pfet_01v8_lvt[id]
let rin = @r.xdut.xrin.xra0.rbody[resistance] + @r.xdut.xrin.xra0.rhead[resistance]
let rdeg = @r.xdut.xrdi.xra0.rbody[resistance] + @r.xdut.xrdi.xra0.rhead[resistance]
let rbody = 4 * (@r.xdut.xrbody.xra0.rbody[resistance] + @r.xdut.xrbody.xra0.rhead[resistance])
echo "m1_gm = $&m1_gm"
echo "m1_gmbs = $&m1_gmbs"
echo "m1_gds = $&m1_gds"
echo "m1_id = $&m1_id"
echo "m2_gm = $&m2_gm"
echo "m2_id = $&m2_id"
echo "m3_gm = $&m3_gm"
echo "m3_id = $&m3_id"
echo "rmos_gds = $&rmos_gds"
echo "source_in_gm = $&source_in_gm"
echo "source_in_id = $&source_in_id"
echo "source_out_gm = $&source_out_gm"
echo "source_out_id = $&source_out_id"
echo "rin = $&rin"
echo "rdeg = $&rdeg"
echo "rbody = $&rbody"
.endc
.end
